* no devices
.subckt empty A B
Cw0 A B 1e-15
.ends empty
