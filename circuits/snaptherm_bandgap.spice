* The decks include this file. The PTAT core and the thresholds are drawn as
* two cells, so that the core can be placed again at a second site.
.subckt snaptherm_bandgap avdd vss vptat vh vl ibias_op ibias_cmp
Xptat avdd vss vss vptat pa pb vgn vcas snaptherm_ptat
Xrefs avdd vss pa pb vgn vcas vh vl ibias_op ibias_cmp snaptherm_refs
.ends
