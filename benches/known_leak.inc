* known-answer leakage fixture
.include electrode.inc

* 100 Tohm from the pad to ground in place of the channel
xelectrode el eln electrode
vleak eln pad dc 0
rknown pad 0 100t

.dc vel 0.3 0.7 5m
