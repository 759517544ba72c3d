.subckt cell avdd vss in out
C0 in out 2.5f
