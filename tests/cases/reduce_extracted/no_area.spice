.subckt cell avdd vss in out
X0 out in vss vss sg13_hv_nmos w=2u l=1u
.ends
