.subckt inverter a y supply ground
XMN y a ground ground sg13_hv_nmos w=1u l=0.6u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMP y a supply supply sg13_hv_pmos w=2.5u
+ l=0.5u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ rated length
.ends

.subckt buffer in out supply ground
* two stages
Xfirst in mid supply ground inverter
Xsecond mid out supply ground inverter
XMS out in ground ground sg13_hv_nmos w=10u l=0.45u ng=2 as=3p ad=3p ps=20.6u pd=20.6u
XC supply mid cap_cmim w=8u l=8u
XML mid in supply supply sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends

Vsupply avdd 0 3.6
Xdut pin pout avdd 0 buffer
