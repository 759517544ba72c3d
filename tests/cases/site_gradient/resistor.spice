* a cell with a bare resistor
.subckt snaptherm_ptat avdd vss vptat
X1 c1 b1 vss vss npn13g2 nx=1
R2 vptat vss 10k
.ends
