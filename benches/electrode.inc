* dry electrode model
.subckt electrode SOURCE PAD
rbody SOURCE PAD 1g
cbody SOURCE PAD 1n
.ends electrode

* electrode source, swept or held at vpad
.param vpad=0.5
vel el 0 dc {vpad}
