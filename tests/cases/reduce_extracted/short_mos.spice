.subckt cell avdd vss in out
X0 out in vss sg13_hv_nmos w=2u l=1u ad=1p as=1p pd=1u ps=1u
.ends
