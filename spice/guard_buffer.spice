* guard buffer

.subckt guard_buffer IN GUARD IB VDD VSS
XOta IN GUARD GUARD IB VDD VSS guard_ota
.ends guard_buffer
