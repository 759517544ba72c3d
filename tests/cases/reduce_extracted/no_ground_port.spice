.subckt cell avdd gnd in out
C0 in out 2.5f
.ends
