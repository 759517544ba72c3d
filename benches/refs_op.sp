thresholds alone, biased as by the PTAT core

* SUPPLY
Vdd avdd 0 {vdd}

* PTAT REFERENCE
* 10 uA at 27 C, scaled by absolute temperature as the core's delta-VBE
* current is. The core's self-biased cascode mirror is copied device for device.
BREF pb 0 i = 10u * (temper + 273.15) / 300.15
XMP3 s3 pa avdd avdd sg13_hv_pmos w=32u l=4u ng=2 as=9.6p ad=9.6p ps=64.6u pd=64.6u
XMPC3 pa pb s3 avdd sg13_hv_pmos w=16u l=1u ng=2 as=4.8p ad=4.8p ps=32.6u pd=32.6u
XRSB pa pb 0 rppd w=1u l=155u b=0

* NMOS REFERENCE AND CASCODE BIAS
BNREF avdd vgn i = 5u * (temper + 273.15) / 300.15
XMNR vgn vgn 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
VCAS cas 0 2.4
RCAS cas vcas 100k

* BLOCK
XREFS avdd 0 pa pb vgn vcas vh vl ibias_op ibias_cmp snaptherm_refs

* LOADS
* comparator inputs, and the PMOS diodes of the V-to-I converter and the
* oscillator sensed by zero-volt sources
Cvh vh 0 50f
Cvl vl 0 50f
XDOP dop dop avdd avdd sg13_hv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
Vop dop ibias_op 0
XDCMP dcmp dcmp avdd avdd sg13_hv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
Vcmp dcmp ibias_cmp 0

.control
* OPERATING POINT AT THE CORNER TEMPERATURE
op
let vh = v(vh)
let vl = v(vl)
let vsh = v(xrefs.sh)
let vsl = v(xrefs.sl)
let vnh = v(xrefs.nh)
let vnl = v(xrefs.nl)
let vxo = v(xrefs.xo)
let vxc = v(xrefs.xc)
let ibias_op_ua = i(vop) * 1e6
let ibias_cmp_ua = i(vcmp) * 1e6
let iavdd_ua = -i(vdd) * 1e6
echo "vh = $&vh"
echo "vl = $&vl"
echo "vsh = $&vsh"
echo "vsl = $&vsl"
echo "vnh = $&vnh"
echo "vnl = $&vnl"
echo "vxo = $&vxo"
echo "vxc = $&vxc"
echo "ibias_op_ua = $&ibias_op_ua"
echo "ibias_cmp_ua = $&ibias_cmp_ua"
echo "iavdd_ua = $&iavdd_ua"
destroy all

* TEMPERATURE SWEEP
dc temp -40 125 5
let vh_span_mv = (vecmax(v(vh)) - vecmin(v(vh))) * 1e3
let vl_slope_uvk = (v(vl)[length(v(vl)) - 1] - v(vl)[0]) / 165 * 1e6
echo "vh_span_mv = $&vh_span_mv"
echo "vl_slope_uvk = $&vl_slope_uvk"
.endc
.end
