* dry electrode and its source
.include electrode_model.inc

* electrode source, swept or held at vpad
vel el 0 dc {vpad}
