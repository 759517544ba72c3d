bandgap operating point and temperature sweep

* SUPPLY AND BLOCK
Vdd avdd 0 pwl(0 0 1u {vdd})
.include circuits/snaptherm_bandgap.spice
XBG avdd 0 out_ptat out_h out_l bias_op bias_cmp snaptherm_bandgap

* LOADS
* vptat through one transmission gate into a MOS gate
XTN out_ptat avdd vin 0 sg13_hv_nmos w=1u l=0.6u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XTP out_ptat 0 vin avdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XGATE 0 vin 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
Cvh out_h 0 50f
Cvl out_l 0 50f
* PMOS diodes of the V-to-I converter and the oscillator, sensed by zero-volt sources
XDOP dop dop avdd avdd sg13_hv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
Vop dop bias_op 0
XDCMP dcmp dcmp avdd avdd sg13_hv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
Vcmp dcmp bias_cmp 0

.save v(out_ptat) v(out_h) v(out_l) i(vdd) i(vop) i(vcmp)
.save v(xbg.xptat.c1) v(xbg.xptat.b1) v(xbg.xptat.c2) v(xbg.xptat.c3) v(xbg.xptat.e3) v(xbg.xptat.b3) v(xbg.xptat.c4) v(xbg.xrefs.nh) v(xbg.xrefs.nl) v(xbg.xptat.nq)
* A 20 ns step lost the time step during the core's turn-on in one mismatch
* sample at ss, 3.6 V and -15 C. At 10 ns every sample runs through.
.tran 10n 21u

.control
* OPERATING POINT AT THE CORNER TEMPERATURE
* Results are read from a linearized record (10 ns points) rather than
* with meas, which would print every intermediate value.
run
linearize v(out_ptat) v(out_h) v(out_l) i(vdd) i(vop) i(vcmp) v(xbg.xptat.c1) v(xbg.xptat.b1) v(xbg.xptat.c2) v(xbg.xptat.c3) v(xbg.xptat.e3) v(xbg.xptat.b3) v(xbg.xptat.c4) v(xbg.xrefs.nh) v(xbg.xrefs.nl) v(xbg.xptat.nq)
let last = length(time) - 1
let first = last - 500
let vptat = v(out_ptat)[last]
let vh = v(out_h)[last]
let vl = v(out_l)[last]
* an aborted run reports impossible output levels
if time[last] < 20.8e-6
  let vptat = -1
  let vh = -1
  let vl = -1
end
let ibias_op_ua = mean(i(vop)[first,last])*1e6
let ibias_cmp_ua = mean(i(vcmp)[first,last])*1e6
let iavdd_ua = -mean(i(vdd)[first,last])*1e6

* collector and VCE of every npn
let vc1 = v(xbg.xptat.c1)[last]
let vb1 = v(xbg.xptat.b1)[last]
let vc2 = v(xbg.xptat.c2)[last]
let vc3 = v(xbg.xptat.c3)[last]
let ve3 = v(xbg.xptat.e3)[last]
let vb3 = v(xbg.xptat.b3)[last]
let vc4 = v(xbg.xptat.c4)[last]
let vch = v(xbg.xrefs.nh)[last]
let vcl = v(xbg.xrefs.nl)[last]
let vcq = v(xbg.xptat.nq)[last]
let vce = vector(7)
let vce[0] = vc1
let vce[1] = vc2 - vb1
let vce[2] = vc3 - ve3
let vce[3] = vc4 - vb3
let vce[4] = vch
let vce[5] = vcl
let vce[6] = vcq
let vcoll = vector(4)
let vcoll[0] = vc1
let vcoll[1] = vc2
let vcoll[2] = vc3
let vcoll[3] = vc4
let vce_min = vecmin(vce)
let vce_max = vecmax(vce)
let vc_max = vecmax(vcoll)

echo "vptat = $&vptat"
echo "vh = $&vh"
echo "vl = $&vl"
echo "ibias_op_ua = $&ibias_op_ua"
echo "ibias_cmp_ua = $&ibias_cmp_ua"
echo "iavdd_ua = $&iavdd_ua"
echo "vce_min = $&vce_min"
echo "vce_max = $&vce_max"
echo "vc_max = $&vc_max"
destroy all

* TEMPERATURE SWEEP
* Every point is a fresh transient from a ramped supply, so each one starts
* the same way the part does.
set hlist = ( )
set llist = ( )
set plist = ( )
foreach t -40 -15 10 27 50 75 100 125
  option temp=$t
  run
  let last = length(time) - 1
  let sh = v(out_h)[last]
  let sl = v(out_l)[last]
  let sp = v(out_ptat)[last]
  if time[last] < 20.8e-6
    let sh = -1
    let sl = -1
    let sp = -1
  end
  set hlist = ( $hlist "$&sh" )
  set llist = ( $llist "$&sl" )
  set plist = ( $plist "$&sp" )
  destroy all
end

let hs = vector(8)
let ls = vector(8)
let ps = vector(8)
let k = 0
foreach v $hlist
  let hs[k] = $v
  let k = k + 1
end
let k = 0
foreach v $llist
  let ls[k] = $v
  let k = k + 1
end
let k = 0
foreach v $plist
  let ps[k] = $v
  let k = k + 1
end
let vh_span_mv = (vecmax(hs) - vecmin(hs))*1e3
let vl_slope_uvk = (ls[7] - ls[0])/165*1e6
let vptat_ratio = ps[7]/ps[0]
echo "vh_span_mv = $&vh_span_mv"
echo "vl_slope_uvk = $&vl_slope_uvk"
echo "vptat_ratio = $&vptat_ratio"
.endc
.end
