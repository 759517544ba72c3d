core supply regulator: loop gain, line regulation and output level

* KLU, which the configuration sets, refuses this deck's starting guesses
* (a .nodeset needs a matrix element that KLU cannot create).
.option sparse

.param iload=250u supply={vdd}

* SUPPLY
Vavdd avdd 0 {supply}

* BANDGAP
* vh and the bias sink come from the bandgap itself, so the regulator sees
* vh through its output resistance and with the sample's mismatch.
.include circuits/snaptherm_bandgap.spice
Xbandgap avdd 0 vptat vh vl ibias_op ibias_cmp snaptherm_bandgap

* The bandgap is self-biased and also has a zero-current operating point,
* so every node gets the settled guess of benches/settled_start.inc.
.nodeset v(xbandgap.xptat.c1)=0.986 v(xbandgap.xptat.b1)=0.7776 v(xbandgap.xptat.c2)=1.312 v(xbandgap.xptat.vb)=1.54
.nodeset v(xbandgap.xptat.c3)=0.9926 v(xbandgap.xptat.b3)=0.8237 v(xbandgap.xptat.e3)=0.09252 v(xbandgap.xptat.c4)=1.312
.nodeset v(xbandgap.vcas)=2.393 v(xbandgap.pb)={supply-1.283} v(xbandgap.pa)={supply-0.945} v(xbandgap.xptat.s3)={supply-0.301}
.nodeset v(xbandgap.xptat.s1)={supply-0.302} v(xbandgap.xptat.sn)={supply-0.303} v(xbandgap.xptat.sb)={supply-0.301} v(xbandgap.xrefs.sh)={supply-0.302}
.nodeset v(xbandgap.xptat.sp)={supply-0.303} v(xbandgap.xrefs.sl)={supply-0.302}
.nodeset v(xbandgap.vgn)=0.8241 v(xbandgap.xptat.nc)=1.028 v(xbandgap.xptat.nq)=0.7621 v(vh)=1.044
.nodeset v(xbandgap.xrefs.nh)=0.7775 v(vptat)=0.8384 v(xbandgap.xrefs.tl)=1.008 v(xbandgap.xrefs.nl)=0.7696
.nodeset v(vl)=0.5728 v(xbandgap.xrefs.xo)=0.9939 v(ibias_op)={supply-0.945} v(xbandgap.xrefs.xc)=0.9896
.nodeset v(ibias_cmp)=1.725 v(xbandgap.xptat.st)=0.0005347
.nodeset v(xreg.vref)=1.044 v(xreg.nbias)=0.8023 v(xreg.tail)=0.269 v(xreg.d1)={supply-1.180} v(xreg.fb)=1.044 v(xreg.gate)={supply-0.980} v(vreg)=2.722 v(sense)=2.722

* BANDGAP LOADS
* vptat through one transmission gate into a MOS gate
XTN vptat avdd vin 0 sg13_hv_nmos w=1u l=0.6u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XTP vptat 0 vin avdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XGATE 0 vin 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
Cvh vh 0 50f
Cvl vl 0 50f
* V-to-I bias diode on the 10 uA sink, comparator bias diode on the 20 uA one
XMB0 ibias_op ibias_op avdd avdd sg13_hv_pmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=36.6u pd=36.6u
XMCB ibias_cmp ibias_cmp avdd avdd sg13_hv_pmos w=10u l=1u ng=1 as=3p ad=3p ps=20.6u pd=20.6u

XREG avdd 0 vh ibias_op vreg sense snaptherm_reg

* LOOP INJECTION
* The loop stays closed at the sense pin, and the loop gain is taken from a
* voltage and a current injection there (Middlebrook's double injection).
Vinject sense vreg dc 0 ac 0
Iinject 0 vreg dc 0 ac 0

* CORE LOAD
* The core draws its supply through current-source loads, about 200 uA.
Iload vreg 0 {iload}
Cload vreg 0 2p

.control
* A failed measure keeps the -1 and -999 defaults, so the row fails instead of reusing a value.
* Where Newton's method fails (ss at -40 C with mismatch), ngspice falls back
* on a 10 us transient with the supplies on from the start, which settles
* because the loop stays closed. A supply ramp would not serve, since the
* ideal load pulls vreg far below ground while avdd rises. Every operating
* point must show a started bandgap (vh above 0.9 V) and a loop in regulation
* (fb within 20 mV of vref). Each ac run solves the same circuit as the op
* before it.
set vh_list = ( )
set error_list = ( )

* LOOP GAIN AT 100 AND 400 UA
set pm_list = ( )
foreach load 100u 400u
  alterparam iload=$load
  reset
  op
  let vh_now = v(vh)
  let error_now = abs(v(xreg.fb) - v(xreg.vref))
  set vh_list = ( $vh_list "$&vh_now" )
  set error_list = ( $error_list "$&error_now" )

  alter @vinject[acmag] = 1
  alter @iinject[acmag] = 0
  ac dec 40 1k 1g
  let voltage_ratio = -v(vreg)/v(sense)
  set voltage_plot = $curplot
  alter @vinject[acmag] = 0
  alter @iinject[acmag] = 1
  ac dec 40 1k 1g
  let current_ratio = (1 + i(vinject))/i(vinject)
  let voltage_ratio = {$voltage_plot}.voltage_ratio
  let loop_gain = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)

  let mag = db(loop_gain)
  let phase = 180/pi*cph(loop_gain)
  let ugf = -1
  let phase_ugf = -999
  meas ac ugf when mag=0 fall=1
  meas ac phase_ugf find phase at=ugf
  let pm = 180 + phase_ugf
  let ugf_mhz = ugf/1e6
  echo "pm_$load = $&pm"
  echo "ugf_mhz_$load = $&ugf_mhz"
  set pm_list = ( $pm_list "$&pm" )
end

* LINE REGULATION
* From 3.3 V to either end of the supply range, whatever the corner's own
* supply, at 250 uA and at the 400 uA end of the load.
set vreg_list = ( )
set line_list = ( )
foreach load 250u 400u
  alterparam iload=$load
  foreach point 3.3 3.0 3.6
    alterparam supply=$point
    reset
    op
    let vh_now = v(vh)
    let error_now = abs(v(xreg.fb) - v(xreg.vref))
    set vh_list = ( $vh_list "$&vh_now" )
    set error_list = ( $error_list "$&error_now" )
    if $point = 3.3
      set nominal_plot = $curplot
      let vreg_now = v(vreg)
      set vreg_list = ( $vreg_list "$&vreg_now" )
    else
      let change_mv = 1e3*abs(v(vreg) - {$nominal_plot}.vreg)
      set line_list = ( $line_list "$&change_mv" )
    end
  end
end

* SUMMARY
let phase_margin_deg = 999
foreach value $pm_list
  if $value < phase_margin_deg
    let phase_margin_deg = $value
  end
end
let vh_min = 999
foreach value $vh_list
  if $value < vh_min
    let vh_min = $value
  end
end
let error_max = 0
foreach value $error_list
  if $value > error_max
    let error_max = $value
  end
end
let vregs = vector(2)
let k = 0
foreach value $vreg_list
  let vregs[k] = $value
  let k = k + 1
end
let lines = vector(4)
let k = 0
foreach value $line_list
  let lines[k] = $value
  let k = k + 1
end
let vreg_v = vregs[0]
let line_mv = lines[0]
if lines[1] > line_mv
  let line_mv = lines[1]
end
let line_low_400_mv = lines[2]
let line_high_400_mv = lines[3]

* An operating point that failed either check gives impossible figures.
if vh_min < 0.9 | error_max > 0.02
  echo "reg_loop: not started or not in regulation, vh down to $&vh_min V, fb off vref by up to $&error_max V"
  let phase_margin_deg = -999
  let vreg_v = -1
  let line_mv = 999
  let line_low_400_mv = 999
  let line_high_400_mv = 999
end
echo "phase_margin_deg = $&phase_margin_deg"
echo "vreg_v = $&vreg_v"
echo "line_mv = $&line_mv"
echo "line_low_400_mv = $&line_low_400_mv"
echo "line_high_400_mv = $&line_high_400_mv"
.endc
.end
