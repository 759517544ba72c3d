bandgap start-up with 1 us and 1 ms supply ramps

* SUPPLY AND BLOCK
Vdd avdd 0 pwl(0 0 1u {vdd})
.include circuits/snaptherm_bandgap.spice
XBG avdd 0 out_ptat out_h out_l bias_op bias_cmp snaptherm_bandgap

* LOADS
Cptat out_ptat 0 10f
Cvh out_h 0 50f
Cvl out_l 0 50f
XDOP bias_op bias_op avdd avdd sg13_hv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XDCMP bias_cmp bias_cmp avdd avdd sg13_hv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

.save v(out_ptat) v(avdd)
.tran 10n 30u

.control
* FAST RAMP
run
linearize v(out_ptat) v(avdd)
let last = length(time) - 1
let vfast = v(out_ptat)[last]
if time[last] < 29.9e-6
  let vfast = 0
end
let vsupply = v(avdd)[last]
set supply = "$&vsupply"

* first 20 ns point at 99 % of the settled value
let k = 0
let threshold = 0.99*vfast
while v(out_ptat)[k] < threshold
  let k = k + 1
  if k >= last
    break
  end
end
let tsettle = time[k]*1e6
set startup = "$&tsettle"
set fast = "$&vfast"
destroy all

* SLOW RAMP
* A 2 us step limit gives a timestep failure at ss_cold, -40 C, while the
* supply is still too low to hold the core. 0.5 us passes everywhere.
alter @vdd[pwl] = [ 0 0 1m $supply ]
tran 1u 1.05m 0 0.2u
let last = length(time) - 1
let vslow = v(out_ptat)[last]
if time[last] < 1.049e-3
  let vslow = 0
end
let vfast = $fast
let startup_1us_us = $startup

* Both runs must settle near the fast run's final value.
let started = 0
if vfast > 0.5
  if vslow > 0.5*vfast
    let started = 1
  end
end
echo "started = $&started"
echo "startup_1us_us = $&startup_1us_us"
.endc
.end
