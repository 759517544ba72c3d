.subckt snaptherm_ptat avdd vss rp_return vptat pa pb vgn vcas

* STACKED DELTA-VBE CORE
* 2 n VT ln 8 across R1 sets I = 10 uA. vb is the loop's high-impedance node.
* Each pair is built from repeated unit devices, 4 : 32, so that the unit
* VBE mismatch averages out of delta-VBE.
XQ1_01 c1 b1 vss vss npn13G2 Nx=1 selft=0 $ four units at 2.5 uA each, 10 uA
XQ1_02 c1 b1 vss vss npn13G2 Nx=1 selft=0
XQ1_03 c1 b1 vss vss npn13G2 Nx=1 selft=0
XQ1_04 c1 b1 vss vss npn13G2 Nx=1 selft=0
XQ2_01 c2 vb b1 vss npn13G2 Nx=1 selft=0 $ four units, 5 uA from the emitter sink
XQ2_02 c2 vb b1 vss npn13G2 Nx=1 selft=0
XQ2_03 c2 vb b1 vss npn13G2 Nx=1 selft=0
XQ2_04 c2 vb b1 vss npn13G2 Nx=1 selft=0
XQ3_01 c3 b3 e3 vss npn13G2 Nx=1 selft=0 $ 32 units, eight times the area of Q1
XQ3_02 c3 b3 e3 vss npn13G2 Nx=1 selft=0
XQ3_03 c3 b3 e3 vss npn13G2 Nx=1 selft=0
XQ3_04 c3 b3 e3 vss npn13G2 Nx=1 selft=0
XQ3_05 c3 b3 e3 vss npn13G2 Nx=1 selft=0
XQ3_06 c3 b3 e3 vss npn13G2 Nx=1 selft=0
XQ3_07 c3 b3 e3 vss npn13G2 Nx=1 selft=0
XQ3_08 c3 b3 e3 vss npn13G2 Nx=1 selft=0
XQ3_09 c3 b3 e3 vss npn13G2 Nx=1 selft=0
XQ3_10 c3 b3 e3 vss npn13G2 Nx=1 selft=0
XQ3_11 c3 b3 e3 vss npn13G2 Nx=1 selft=0
XQ3_12 c3 b3 e3 vss npn13G2 Nx=1 selft=0
XQ3_13 c3 b3 e3 vss npn13G2 Nx=1 selft=0
XQ3_14 c3 b3 e3 vss npn13G2 Nx=1 selft=0
XQ3_15 c3 b3 e3 vss npn13G2 Nx=1 selft=0
XQ3_16 c3 b3 e3 vss npn13G2 Nx=1 selft=0
XQ3_17 c3 b3 e3 vss npn13G2 Nx=1 selft=0
XQ3_18 c3 b3 e3 vss npn13G2 Nx=1 selft=0
XQ3_19 c3 b3 e3 vss npn13G2 Nx=1 selft=0
XQ3_20 c3 b3 e3 vss npn13G2 Nx=1 selft=0
XQ3_21 c3 b3 e3 vss npn13G2 Nx=1 selft=0
XQ3_22 c3 b3 e3 vss npn13G2 Nx=1 selft=0
XQ3_23 c3 b3 e3 vss npn13G2 Nx=1 selft=0
XQ3_24 c3 b3 e3 vss npn13G2 Nx=1 selft=0
XQ3_25 c3 b3 e3 vss npn13G2 Nx=1 selft=0
XQ3_26 c3 b3 e3 vss npn13G2 Nx=1 selft=0
XQ3_27 c3 b3 e3 vss npn13G2 Nx=1 selft=0
XQ3_28 c3 b3 e3 vss npn13G2 Nx=1 selft=0
XQ3_29 c3 b3 e3 vss npn13G2 Nx=1 selft=0
XQ3_30 c3 b3 e3 vss npn13G2 Nx=1 selft=0
XQ3_31 c3 b3 e3 vss npn13G2 Nx=1 selft=0
XQ3_32 c3 b3 e3 vss npn13G2 Nx=1 selft=0
XQ4_01 c4 vb b3 vss npn13G2 Nx=1 selft=0 $ 32 units, 5 uA from the emitter sink
XQ4_02 c4 vb b3 vss npn13G2 Nx=1 selft=0
XQ4_03 c4 vb b3 vss npn13G2 Nx=1 selft=0
XQ4_04 c4 vb b3 vss npn13G2 Nx=1 selft=0
XQ4_05 c4 vb b3 vss npn13G2 Nx=1 selft=0
XQ4_06 c4 vb b3 vss npn13G2 Nx=1 selft=0
XQ4_07 c4 vb b3 vss npn13G2 Nx=1 selft=0
XQ4_08 c4 vb b3 vss npn13G2 Nx=1 selft=0
XQ4_09 c4 vb b3 vss npn13G2 Nx=1 selft=0
XQ4_10 c4 vb b3 vss npn13G2 Nx=1 selft=0
XQ4_11 c4 vb b3 vss npn13G2 Nx=1 selft=0
XQ4_12 c4 vb b3 vss npn13G2 Nx=1 selft=0
XQ4_13 c4 vb b3 vss npn13G2 Nx=1 selft=0
XQ4_14 c4 vb b3 vss npn13G2 Nx=1 selft=0
XQ4_15 c4 vb b3 vss npn13G2 Nx=1 selft=0
XQ4_16 c4 vb b3 vss npn13G2 Nx=1 selft=0
XQ4_17 c4 vb b3 vss npn13G2 Nx=1 selft=0
XQ4_18 c4 vb b3 vss npn13G2 Nx=1 selft=0
XQ4_19 c4 vb b3 vss npn13G2 Nx=1 selft=0
XQ4_20 c4 vb b3 vss npn13G2 Nx=1 selft=0
XQ4_21 c4 vb b3 vss npn13G2 Nx=1 selft=0
XQ4_22 c4 vb b3 vss npn13G2 Nx=1 selft=0
XQ4_23 c4 vb b3 vss npn13G2 Nx=1 selft=0
XQ4_24 c4 vb b3 vss npn13G2 Nx=1 selft=0
XQ4_25 c4 vb b3 vss npn13G2 Nx=1 selft=0
XQ4_26 c4 vb b3 vss npn13G2 Nx=1 selft=0
XQ4_27 c4 vb b3 vss npn13G2 Nx=1 selft=0
XQ4_28 c4 vb b3 vss npn13G2 Nx=1 selft=0
XQ4_29 c4 vb b3 vss npn13G2 Nx=1 selft=0
XQ4_30 c4 vb b3 vss npn13G2 Nx=1 selft=0
XQ4_31 c4 vb b3 vss npn13G2 Nx=1 selft=0
XQ4_32 c4 vb b3 vss npn13G2 Nx=1 selft=0
XR1A e3 e3m vss rppd w=1u l=21.05u b=0 $ two segments, 10.95 kOhm, interleaved with R_P
XR1B e3m vss vss rppd w=1u l=21.05u b=0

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
* XCV holds vcas back at start-up until the core's bases have risen. With the
* core off, each cascode lets its collector up to vcas less one threshold
* while the bases still sit near vss, and a fast supply ramp would then take
* VCE past BVCEO.
XMPB sb pa avdd avdd sg13_hv_pmos w=16u l=4u ng=1 as=4.8p ad=4.8p ps=32.6u pd=32.6u $ one 5 uA unit
XMPCB vcas pb sb avdd sg13_hv_pmos w=8u l=1u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ cascode
XMNH vcas vcas nc vss sg13_hv_nmos w=1u l=3u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ replica, narrow so top collectors sit above vh
XRC nc nq vss rppd w=1u l=244u b=0 $ twice R_H at half the current
XQC nq nq vss vss npn13G2 Nx=1 selft=0 $ VBE of the replica
XCV vcas vss cap_cmim w=46u l=50u $ 3.5 pF, charged by the 5 uA branch in about 1.5 us

* VPTAT
* R_P returns on its own port, so that a remote copy can refer vptat to the
* macro's ground through a line that carries only this branch.
XMPP sp pa avdd avdd sg13_hv_pmos w=32u l=4u ng=2 as=9.6p ad=9.6p ps=64.6u pd=64.6u $ two units
XMPCP vptat pb sp avdd sg13_hv_pmos w=16u l=1u ng=2 as=4.8p ad=4.8p ps=32.6u pd=32.6u $ cascode
XRP01 vptat rp1 vss rppd w=1u l=21.05u b=0 $ 18 segments, the same as R1's, so vptat = 9 x 109.5 mV at 27 C
XRP02 rp1 rp2 vss rppd w=1u l=21.05u b=0
XRP03 rp2 rp3 vss rppd w=1u l=21.05u b=0
XRP04 rp3 rp4 vss rppd w=1u l=21.05u b=0
XRP05 rp4 rp5 vss rppd w=1u l=21.05u b=0
XRP06 rp5 rp6 vss rppd w=1u l=21.05u b=0
XRP07 rp6 rp7 vss rppd w=1u l=21.05u b=0
XRP08 rp7 rp8 vss rppd w=1u l=21.05u b=0
XRP09 rp8 rp9 vss rppd w=1u l=21.05u b=0
XRP10 rp9 rp10 vss rppd w=1u l=21.05u b=0
XRP11 rp10 rp11 vss rppd w=1u l=21.05u b=0
XRP12 rp11 rp12 vss rppd w=1u l=21.05u b=0
XRP13 rp12 rp13 vss rppd w=1u l=21.05u b=0
XRP14 rp13 rp14 vss rppd w=1u l=21.05u b=0
XRP15 rp14 rp15 vss rppd w=1u l=21.05u b=0
XRP16 rp15 rp16 vss rppd w=1u l=21.05u b=0
XRP17 rp16 rp17 vss rppd w=1u l=21.05u b=0
XRP18 rp17 rp_return vss rppd w=1u l=21.05u b=0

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
