PTAT core start-up with 1 us and 1 ms supply ramps

* SUPPLY AND BLOCK
Vdd avdd 0 pwl(0 0 1u {vdd})
XPTAT avdd 0 0 vptat pa pb vgn vcas snaptherm_ptat

* LOADS
* thresholds mirror, two cascoded branches of 10 uA into resistors
XMPH sh pa avdd avdd sg13_hv_pmos w=32u l=4u ng=2 as=9.6p ad=9.6p ps=64.6u pd=64.6u
XMPCH th pb sh avdd sg13_hv_pmos w=16u l=1u ng=2 as=4.8p ad=4.8p ps=32.6u pd=32.6u
RH th 0 100k
XMPL sl pa avdd avdd sg13_hv_pmos w=32u l=4u ng=2 as=9.6p ad=9.6p ps=64.6u pd=64.6u
XMPCL tl pb sl avdd sg13_hv_pmos w=16u l=1u ng=2 as=4.8p ad=4.8p ps=32.6u pd=32.6u
RL tl 0 100k
* bias sinks and their cascodes, into PMOS diodes
XMSK xk vgn 0 0 sg13_hv_nmos w=24u l=2u ng=6 as=7.2p ad=7.2p ps=50.4u pd=50.4u
XMCK dk vcas xk 0 sg13_hv_nmos w=3u l=2u ng=3 as=0.9p ad=0.9p ps=7.8u pd=7.8u
XDK dk dk avdd avdd sg13_hv_pmos w=12u l=1u ng=3 as=3.6p ad=3.6p ps=25.8u pd=25.8u
* vptat through one transmission gate into a MOS gate
XTN vptat avdd vin 0 sg13_hv_nmos w=1u l=0.6u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XTP vptat 0 vin avdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XGATE 0 vin 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

.save v(vptat) v(avdd)
.tran 10n 30u

.control
* FAST RAMP
run
linearize v(vptat) v(avdd)
let last = length(time) - 1
let vfast = v(vptat)[last]
if time[last] < 29.9e-6
  let vfast = 0
end
let vsupply = v(avdd)[last]
set supply = "$&vsupply"

* first 10 ns point at 99 % of the settled value
let k = 0
let threshold = 0.99*vfast
while v(vptat)[k] < threshold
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
* The bandgap deck lost its time step at ss_cold and -40 C with a 2 us
* limit while the supply was too low to hold the core, so it stays at 0.2 us.
alter @vdd[pwl] = [ 0 0 1m $supply ]
tran 1u 1.05m 0 0.2u
let last = length(time) - 1
let vslow = v(vptat)[last]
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
echo "vptat_v = $&vfast"
.endc
.end
