.subckt snaptherm_bandgap avdd vss vptat vh vl ibias_op ibias_cmp

* STACKED DELTA-VBE CORE
* 2 n VT ln 8 across R1 sets I = 10 uA. vb is the loop's high-impedance node.
XQ1 c1 b1 vss vss npn13G2 Nx=1 selft=0 $ unit device, 10 uA
XQ2 c2 vb b1 vss npn13G2 Nx=1 selft=0 $ unit device, 5 uA from its emitter sink
XQ3 c3 b3 e3 vss npn13G2 Nx=8 selft=0 $ eight units, 10 uA
XQ4 c4 vb b3 vss npn13G2 Nx=8 selft=0 $ eight units, 5 uA from its emitter sink
XR1 e3 vss vss rppd w=1u l=42.1u b=0 $ 10.95 kOhm, sets the core current

* collector cascodes
XMN1 vb vcas c1 vss sg13_hv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ low W/L drops about 1.5 V, holds c1 near 0.9 V
XMN3 pb vcas c3 vss sg13_hv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ matches XMN1
XMN2 avdd vcas c2 vss sg13_hv_nmos w=2.5u l=1u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ VGS just below the replica, c2 sits above vh
XMN4 avdd vcas c4 vss sg13_hv_nmos w=2.5u l=1u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ matches XMN2

* core PMOS mirror, self-biased cascode
XMP3 s3 pa avdd avdd sg13_hv_pmos w=32u l=4u ng=2 as=9.6p ad=9.6p ps=64.6u pd=64.6u $ two 5 uA units; 64 um2 a unit (16/4 um) for flicker noise, L for mirror accuracy
XMPC3 pa pb s3 avdd sg13_hv_pmos w=16u l=1u ng=2 as=4.8p ad=4.8p ps=32.6u pd=32.6u $ cascode, two units
XRSB pa pb vss rppd w=1u l=155u b=0 $ 40 kOhm, 0.4 V across the mirror device
XMP1 s1 pa avdd avdd sg13_hv_pmos w=32u l=4u ng=2 as=9.6p ad=9.6p ps=64.6u pd=64.6u $ two units into Q1
XMPC1 vb pb s1 avdd sg13_hv_pmos w=16u l=1u ng=2 as=4.8p ad=4.8p ps=32.6u pd=32.6u $ cascode
XCB vb vss cap_cmim w=26u l=26u $ 1 pF, dominant pole of the core loop

* NMOS MIRROR
XMPN sn pa avdd avdd sg13_hv_pmos w=16u l=4u ng=1 as=4.8p ad=4.8p ps=32.6u pd=32.6u $ one 5 uA unit
XMPCN vgn pb sn avdd sg13_hv_pmos w=8u l=1u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ cascode
XMNR vgn vgn vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ one 5 uA unit, L for mirror accuracy; at 8/4 um Newton failed at ss, -40 C
XMS2 b1 vgn vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ Q2 emitter sink, one unit
XMS4 b3 vgn vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ Q4 emitter sink, one unit

* CASCODE BIAS
* vcas sits one replica VGS above a copy of vh, about 2.3 to 2.5 V. It has a
* branch of its own because at 3.0 V and 125 C its PMOS pair runs out of
* headroom, which must not disturb vh.
XMPB sb pa avdd avdd sg13_hv_pmos w=16u l=4u ng=1 as=4.8p ad=4.8p ps=32.6u pd=32.6u $ one 5 uA unit
XMPCB vcas pb sb avdd sg13_hv_pmos w=8u l=1u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ cascode
XMNH vcas vcas nc vss sg13_hv_nmos w=1u l=3u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ replica, narrow so top collectors sit above vh
XRC nc nq vss rppd w=1u l=244u b=0 $ twice R_H at half the current
XQC nq nq vss vss npn13G2 Nx=1 selft=0 $ VBE of the replica

* VH
XMPH sh pa avdd avdd sg13_hv_pmos w=32u l=4u ng=2 as=9.6p ad=9.6p ps=64.6u pd=64.6u $ two units
XMPCH vh pb sh avdd sg13_hv_pmos w=16u l=1u ng=2 as=4.8p ad=4.8p ps=32.6u pd=32.6u $ cascode
XRH vh nh vss rppd w=1u l=122u b=0 $ R_H, sets the flat point of vh
XQH nh nh vss vss npn13G2 Nx=1 selft=0 $ VBE of vh
XCH vh vss cap_cmim w=36u l=36u $ 2 pF against comparator kickback, vh source resistance is about 35 kOhm

* VPTAT
XMPP sp pa avdd avdd sg13_hv_pmos w=32u l=4u ng=2 as=9.6p ad=9.6p ps=64.6u pd=64.6u $ two units
XMPCP vptat pb sp avdd sg13_hv_pmos w=16u l=1u ng=2 as=4.8p ad=4.8p ps=32.6u pd=32.6u $ cascode
XRP vptat vss vss rppd w=1u l=384.2u b=0 $ 100 kOhm

* VL
* vl = k (VBE + Iq Rs) with k = Ra / (Ra + Rb). The slope is set by Rs / R1;
* raise XRS to make vl rise faster (about +20 uV/K and +4 mV per kOhm), then
* restore the level at 27 C with XRA.
XMPL sl pa avdd avdd sg13_hv_pmos w=32u l=4u ng=2 as=9.6p ad=9.6p ps=64.6u pd=64.6u $ two units
XMPCL tl pb sl avdd sg13_hv_pmos w=16u l=1u ng=2 as=4.8p ad=4.8p ps=32.6u pd=32.6u $ cascode
XRS tl nl vss rppd w=1u l=160.05u b=0 $ Rs, PTAT share of vl
XQL nl nl vss vss npn13G2 Nx=1 selft=0 $ VBE of vl
XRB tl vl vss rppd w=1u l=665u b=0 $ Rb
XRA vl vss vss rppd w=1u l=860.2u b=0 $ Ra
XCL vl vss cap_cmim w=73u l=73u $ 8 pF against the lower comparator's kick, vl source resistance is about 110 kOhm

* BIAS CURRENT SINKS
XMSO xo vgn vss vss sg13_hv_nmos w=8u l=2u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ two units, 10 uA
XMCO ibias_op vcas xo vss sg13_hv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ cascode, low W/L drops xo near the reference VGS
XMSC xc vgn vss vss sg13_hv_nmos w=16u l=2u ng=4 as=4.8p ad=4.8p ps=32.6u pd=32.6u $ four units, 20 uA
XMCC ibias_cmp vcas xc vss sg13_hv_nmos w=2u l=2u ng=2 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ cascode, as XMCO at twice the current

* START-UP
* st stays high, and XMSI pulls the mirror down, while the copy of the
* reference in XMSN is below the XMSP current. Once the core runs, vcas is
* high, XMSP is nearly off and XMSN holds st at vss. XCS lifts st with a
* fast supply ramp and is the dominant pole of the start-up loop on a slow
* one, where the loop otherwise chatters until the supply can hold the core.
XMSP st vcas avdd avdd sg13_hv_pmos w=0.5u l=80u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ weak pull-up, long L keeps it under 0.1 uA
XMSN st vgn vss vss sg13_hv_nmos w=0.5u l=5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ 1/20 copy of the reference, beats XMSP once the core carries a fair share of its current
XMSI pb st vss vss sg13_hv_nmos w=0.5u l=12u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ weak injection, a few uA, so Q1 is not driven hard while the loop closes
XCS avdd st cap_cmim w=15u l=15u $ 0.34 pF
.ends
