* BIAS
.subckt snaptherm_osc_bias avdd pbias
XMPB pbias pbias avdd avdd sg13_hv_pmos w=10u l=1u ng=1 as=3p ad=3p ps=20.6u pd=20.6u $ mirror reference, 20 uA at Vov near 0.25 V
.ends

* INVERTER ON AVDD
.subckt snaptherm_osc_inv a y avdd vss
XMN y a vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ rated length, gate sees avdd
XMP y a avdd avdd sg13_hv_pmos w=2.5u l=0.5u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ rated length, balances the NMOS
.ends

* NOR2 ON AVDD
.subckt snaptherm_osc_nor a b y avdd vss
XMNA y a vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ rated length, gate sees avdd
XMNB y b vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ rated length, gate sees avdd
XMPA mid a avdd avdd sg13_hv_pmos w=5u l=0.5u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ rated length, doubled for the series stack
XMPB y b mid avdd sg13_hv_pmos w=5u l=0.5u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ rated length, doubled for the series stack
.ends

* COMPARATOR
* out rises when inp goes above inn
.subckt snaptherm_osc_comparator inp inn tail pbias out avdd vss
* first stage, tail from icmp
XM1 a1 inn tail tail sg13_hv_pmos w=20u l=0.5u ng=4 as=6p ad=6p ps=42u pd=42u $ input pair in its own well to avoid body effect, wide for gm at 50 uA
XM2 b1 inp tail tail sg13_hv_pmos w=20u l=0.5u ng=4 as=6p ad=6p ps=42u pd=42u $ input pair, matched to XM1
XR1 a1 vss vss rppd w=0.5u l=23u b=0 $ load, 0.7 V common mode at 50 uA keeps the second pair saturated
XR2 b1 vss vss rppd w=0.5u l=23u b=0 $ load, matched to XR1

* second stage, tail from ibias
XM3T t2 pbias avdd avdd sg13_hv_pmos w=20u l=1u ng=2 as=6p ad=6p ps=41u pd=41u $ mirror, twice the 20 uA reference
XM3 d2 a1 t2 avdd sg13_hv_pmos w=5u l=0.5u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ second pair, small for a light first-stage load, body effect lifts t2 for headroom
XM4 o2 b1 t2 avdd sg13_hv_pmos w=5u l=0.5u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ second pair, matched to XM3
XM5 d2 d2 vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ mirror load, 20 uA, low enough gate voltage to keep the pair saturated
XM6 o2 d2 vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ mirror load, matched to XM5

* gain stage to full swing
XM7 o3 o2 vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ twice XM5, so it trips at the balanced 40 uA
XM8 o3 pbias avdd avdd sg13_hv_pmos w=20u l=1u ng=2 as=6p ad=6p ps=41u pd=41u $ mirror load, 40 uA

XINV o3 out avdd vss snaptherm_osc_inv
.ends

* OSCILLATOR CORE
.subckt snaptherm_osc avdd vss vh vl ich idis icmp_h icmp_l ibias_cmp osc_hv
XBIAS avdd ibias_cmp snaptherm_osc_bias

* ramp capacitor
* The series resistor steps the ramp by 2 I Rs at each turn, taking 4 Rs C off the period and cancelling the fixed part of the loop delay.
XRS ramp top vss rppd w=2u l=7u b=0 $ about 940 Ohm, cancels about 9 ns of loop delay
XCR top vss cap_cmim w=40.1u l=40.1u $ 2.42 pF, centres 19 MHz at tt with the comparator delay

* dummy node held near mid ramp
XMDB nb2 ibias_cmp avdd avdd sg13_hv_pmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ mirror, 10 uA into the bias stack
XMD1 nb2 nb2 nb1 vss sg13_hv_nmos w=10u l=1u ng=1 as=3p ad=3p ps=20.6u pd=20.6u $ copies the follower's gate-source voltage
XMD2 nb1 nb1 vss vss sg13_hv_nmos w=10u l=1u ng=1 as=3p ad=3p ps=20.6u pd=20.6u $ copies the dummy diode's gate-source voltage
XMDF avdd nb2 dummy vss sg13_hv_nmos w=20u l=1u ng=2 as=6p ad=6p ps=41u pd=41u $ follower, sources up to 70 uA, 20 uA idle
XMDS dummy dummy vss vss sg13_hv_nmos w=20u l=1u ng=2 as=6p ad=6p ps=41u pd=41u $ diode, sinks up to 70 uA, 20 uA idle

* discharge mirror
XMS1 idis idis vss vss sg13_hv_nmos w=24u l=1u ng=4 as=7.2p ad=7.2p ps=50u pd=50u $ diode, Vov near 0.2 V leaves headroom at 0.55 V
XMS2 sink idis vss vss sg13_hv_nmos w=24u l=1u ng=4 as=7.2p ad=7.2p ps=50u pd=50u $ sink, matched to XMS1

* steering switches
XSW1 ich chg ramp vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ rated length, 2 V of gate drive
XSW2 ich dis dummy vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ matched to XSW1
XSW3 ramp dis sink vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ rated length, under 50 mV drop at 70 uA
XSW4 dummy chg sink vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ matched to XSW3

* comparators
XCMPH ramp vh icmp_h ibias_cmp reset avdd vss snaptherm_osc_comparator
XCMPL vl ramp icmp_l ibias_cmp set avdd vss snaptherm_osc_comparator

* latch and drivers
* The switches take inverted latch outputs, so both are briefly on at a transition and the sources never open.
XNORQ reset qb q avdd vss snaptherm_osc_nor
XNORQB set q qb avdd vss snaptherm_osc_nor
XDRVC qb chg avdd vss snaptherm_osc_inv
XDRVD q dis avdd vss snaptherm_osc_inv
XDRVO qb osc_hv avdd vss snaptherm_osc_inv
.ends
