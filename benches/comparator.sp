comparator delay against ramp slope, tail current scaled with the slope

* SUPPLIES AND THRESHOLDS
* The core runs from vreg, held near 2.72 V by its regulator; the tails come
* from the V-to-I converter on avdd.
.param vcore=2.72
VDD avdd 0 {vdd}
VCORE vcore 0 {vcore}
VSS vss 0 0
VVH vhs 0 1.08
VVL vls 0 0.58

* ONE SLOPE
* Both comparators as they sit in the core, each with its own bias mirror and a
* latch gate as load. The ramps cross the thresholds 0.5 V after 20 ns.
.subckt comparator_slope avdd vcore vss vhs vls params: slope=24 cramp=2.52p
VRH rh 0 pwl(0 0.58 20n 0.58 {20e-9 + 0.7/(slope*1e6)} 1.28)
VRL rl 0 pwl(0 1.08 20n 1.08 {20e-9 + 0.7/(slope*1e6)} 0.38)
RVH vhs vh 10k $ bandgap output impedance
RVL vls vl 10k $ bandgap output impedance

* tails from the V-to-I copies, 2 I for a ramp of I / C
ITAILH avdd th {2*slope*1e6*cramp}
RTAILH avdd th 1Meg
ITAILL avdd tl {2*slope*1e6*cramp}
RTAILL avdd tl 1Meg
IBIASH bh vss 20u
XBH vcore bh snaptherm_osc_bias
IBIASL bl vss 20u
XBL vcore bl snaptherm_osc_bias

XCH rh vh th bh oh vcore vss snaptherm_osc_comparator
XCL vl rl tl bl ol vcore vss snaptherm_osc_comparator
XLH oh vss qh vcore vss snaptherm_osc_nor
XLL ol vss ql vcore vss snaptherm_osc_nor
.ends

XS12 avdd vcore vss vhs vls comparator_slope slope=12
XS18 avdd vcore vss vhs vls comparator_slope slope=18
XS24 avdd vcore vss vhs vls comparator_slope slope=24
XS30 avdd vcore vss vhs vls comparator_slope slope=30
XS36 avdd vcore vss vhs vls comparator_slope slope=36

.save v(vcore)
.save v(xs12.rh) v(xs12.rl) v(xs12.oh) v(xs12.ol)
.save v(xs18.rh) v(xs18.rl) v(xs18.oh) v(xs18.ol)
.save v(xs24.rh) v(xs24.rl) v(xs24.oh) v(xs24.ol)
.save v(xs30.rh) v(xs30.rl) v(xs30.oh) v(xs30.ol)
.save v(xs36.rh) v(xs36.rl) v(xs36.oh) v(xs36.ol)
.tran 10p 80n

.control
run
let half = 0.5 * v(vcore)[0]
let slope = vector(5)
let delay = vector(5)
let k = 0

* DELAY AT EACH SLOPE
* Threshold crossing of the ramp to the output's mid-supply crossing. A failed
* measure keeps the -1 default and marks the point with -1.
foreach s 12 18 24 30 36
  let thc = -1
  let tho = -1
  let tlc = -1
  let tlo = -1
  meas tran thc when v(xs{$s}.rh)=1.08 rise=1
  meas tran tho when v(xs{$s}.oh)=$&half rise=1
  meas tran tlc when v(xs{$s}.rl)=0.58 fall=1
  meas tran tlo when v(xs{$s}.ol)=$&half rise=1
  let delay_h = (tho - thc) * 1e9
  let delay_l = (tlo - tlc) * 1e9
  if thc < 0 or tho < thc or tlc < 0 or tlo < tlc
    let delay_h = -1
    let delay_l = -1
  end
  let delay_both = 0.5 * (delay_h + delay_l)
  echo "delay_{$s}_ns = $&delay_both"
  echo "delay_h_{$s}_ns = $&delay_h"
  echo "delay_l_{$s}_ns = $&delay_l"
  let slope[k] = $s
  let delay[k] = delay_both
  let k = k + 1
end

* FIT AGAINST 1/SLOPE
let x = 1 / slope
let xm = mean(x)
let ym = mean(delay)
let delay_scaled = mean((x - xm) * (delay - ym)) / mean((x - xm) * (x - xm))
let delay_fixed_ns = ym - delay_scaled * xm
echo "delay_fixed_ns = $&delay_fixed_ns"
echo "delay_scaled = $&delay_scaled"
.endc
.end
