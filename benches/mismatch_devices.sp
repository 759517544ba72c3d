device mismatch, one matched pair of each device type

* MOS PAIRS
* Each diode takes 10 uA from its own source, so the gate difference is the pair's mismatch.
Vdd avdd 0 {vdd}
In1 0 gn1 10u
XMN1 gn1 gn1 0 0 sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
In2 0 gn2 10u
XMN2 gn2 gn2 0 0 sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Ip1 gp1 0 10u
XMP1 gp1 gp1 avdd avdd sg13_hv_pmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
Ip2 gp2 0 10u
XMP2 gp2 gp2 avdd avdd sg13_hv_pmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* RESISTOR DIVIDER
Vdiv div 0 1
XRT div mid 0 rppd w=1u l=10u b=0
XRB mid 0 0 rppd w=1u l=10u b=0

* CAPACITOR PAIR
* An AC drive gives each capacitor's charge per volt through its own sense source.
Vcap cdrive 0 dc 0 ac 1
Vc1 cdrive c1 0
XC1 c1 0 cap_cmim w=10u l=10u
Vc2 cdrive c2 0
XC2 c2 0 cap_cmim w=10u l=10u

* NPN PAIR
Iq1 0 e1 10u
XQ1 e1 e1 0 0 npn13G2 Nx=1 selft=0
Iq2 0 e2 10u
XQ2 e2 e2 0 0 npn13G2 Nx=1 selft=0

.control
op
let nmos_dvgs_mv = (v(gn1) - v(gn2))*1e3
let pmos_dvgs_mv = (v(gp1) - v(gp2))*1e3
let rppd_ratio_pct = (v(mid)/(v(div) - v(mid)) - 1)*100
let npn_dvbe_mv = (v(e1) - v(e2))*1e3
echo "nmos_dvgs_mv = $&nmos_dvgs_mv"
echo "pmos_dvgs_mv = $&pmos_dvgs_mv"
echo "rppd_ratio_pct = $&rppd_ratio_pct"
echo "npn_dvbe_mv = $&npn_dvbe_mv"

ac lin 1 1meg 1meg
let cmim_ratio_pct = (mag(i(vc1))/mag(i(vc2)) - 1)*100
let cmim_ff = mag(i(vc1))/(2*pi*1e6)*1e15
echo "cmim_ratio_pct = $&cmim_ratio_pct"
echo "cmim_ff = $&cmim_ff"
.endc
.end
