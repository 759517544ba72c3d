* two cells, extracted
.subckt other a b
X0 a b rppd w=1u l=2u b=0
.ends
.subckt snaptherm_ptat avdd vss vptat
X1 c1 b1 vss vss npn13g2 nx=1 selft=0
X2 vptat g avdd avdd sg13_hv_pmos w=2e-06 l=1u ng=1
X3 vptat vss vss rppd l=21.05u w=1u b=0
X4 vptat vss cap_cmim w=10u l=10u
C5 vptat vss 1f
R6 vptat vss 1e15
.ends
