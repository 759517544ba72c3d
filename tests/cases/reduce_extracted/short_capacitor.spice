.subckt cell avdd vss in out
C0 in out
.ends
