* cell, extracted by Magic
.subckt cell avdd vss in out
X0 out in vss vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X1 vss in out vss sg13_hv_nmos ad=3p pd=8u as=4p ps=10u w=2u l=1u pre_layout=0
X2 out in vss vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=2u pre_layout=0
X3 vss vss vss vss npn13g2 nx=1
X4 out vss vss rppd l=2u w=1u b=0
C0 in out 2.5f
C1 out vss 1f
C2 avdd in 0.3f
C3 in 0 0.1f
.ends
