* a cell with a diode
.subckt snaptherm_ptat avdd vss vptat
X1 c1 b1 vss vss npn13g2 nx=1
D2 vss vptat dantenna
.ends
