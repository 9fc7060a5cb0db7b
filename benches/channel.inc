* channel testbench fixture
.include electrode_model.inc
.include blocks.inc
.include levels.inc
.include fixture.inc
