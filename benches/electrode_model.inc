* dry electrode model
.subckt electrode SOURCE PAD
rbody SOURCE PAD 1g
cbody SOURCE PAD 1n
.ends electrode

* electrode source level
.param vpad=0.5
