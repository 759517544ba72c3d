* npn units, extracted by Magic
.subckt cell avdd vss in out
X0 out in vss vss npn13g2 nx=1
X1 out in vss vss npn13G2 Nx=1 selft=1
X2 vss vss vss vss npn13g2 nx=1
.ends
