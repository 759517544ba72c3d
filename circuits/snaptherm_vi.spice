.subckt snaptherm_vi avdd vss vptat vptat_site force force_hv force_hv_n site_hv site_hv_n ibias_op opout fgate ich idis icmp_h icmp_l

* SITE SELECT
* gate swings to avdd, rated length, no DC current to carry
XMSL1 vsel site_hv_n vptat vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* gate swings to avdd, rated length, twice the NMOS width for the low PMOS drive
XMSL2 vsel site_hv vptat avdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* same as the local gate
XMSR1 vsel site_hv vptat_site vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* same as the local gate
XMSR2 vsel site_hv_n vptat_site avdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* FORCE SELECT
* gate swings to avdd, rated length, no DC current to carry
XMSV1 vin force_hv_n vsel vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* gate swings to avdd, rated length, twice the NMOS width for the low PMOS drive
XMSV2 vin force_hv vsel avdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* same as the vsel gate
XMSF1 vin force_hv force vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* same as the vsel gate
XMSF2 vin force_hv_n force avdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* BIAS
* diode for the 10 uA bandgap sink, low overdrive for headroom
XMB0 ibias_op ibias_op avdd avdd sg13_hv_pmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=36.6u pd=36.6u
* 2x tail current
XMB1 tail ibias_op avdd avdd sg13_hv_pmos w=32u l=2u ng=4 as=9.6p ad=9.6p ps=72.6u pd=72.6u
* 3x second stage current
XMB2 opout ibias_op avdd avdd sg13_hv_pmos w=48u l=2u ng=6 as=14.4p ad=14.4p ps=108.6u pd=108.6u
* 0.5x feed of the cascode bias
XMB3 nbias ibias_op avdd avdd sg13_hv_pmos w=8u l=2u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
* NMOS diode for the cascode bias sink
XMB4 nbias nbias vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* mirror of the diode, sinks 5 uA
XMB5 vcasc nbias vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* weak diode, overdrive sets the mirror drain-source voltage near 0.35 V
XMB6 vcasc vcasc avdd avdd sg13_hv_pmos w=1.5u l=2u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u

* OP-AMP FIRST STAGE
* input pair in moderate inversion, bulk to tail for common-mode headroom
XM1 n1 vfb tail tail sg13_hv_pmos w=20u l=1u ng=2 as=6p ad=6p ps=44.6u pd=44.6u
* matches XM1
XM2 out1 vin tail tail sg13_hv_pmos w=20u l=1u ng=2 as=6p ad=6p ps=44.6u pd=44.6u
* load mirror, long for matching
XM3 n1 n1 vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* matches XM3
XM4 out1 n1 vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* OP-AMP SECOND STAGE
* 3x the load density for zero systematic offset
XM5 opout out1 vss vss sg13_hv_nmos w=12u l=2u ng=2 as=3.6p ad=3.6p ps=26.6u pd=26.6u
* Miller capacitor, 1 pF for a 10 MHz crossover
XCC opout_c out1 cap_cmim w=26u l=26u
* nulling resistor, 5.2 kOhm, about 1.5/gm2 so the zero sits in the left half plane
XRZ opout opout_c vss rppd w=1u l=20u b=0

* FOLLOWER AND RESISTOR
* W/L 75, gate near 2.5 V at 1.4 V input, ss -40 C
XMF fdrain fgate vfb vss sg13_hv_nmos w=45u l=0.6u ng=4 as=13.5p ad=13.5p ps=92.4u pd=92.4u
* 20.0 kOhm, w=2u, in the six segments that are drawn
XR1A vfb r1 vss rppd w=2u l=25.75u b=0
XR1B r1 r2 vss rppd w=2u l=25.75u b=0
XR1C r2 r3 vss rppd w=2u l=25.75u b=0
XR1D r3 r4 vss rppd w=2u l=25.75u b=0
XR1E r4 r5 vss rppd w=2u l=25.75u b=0
XR1F r5 vss vss rppd w=2u l=25.75u b=0

* MIRRORS
* follower load diode, unit size, about 0.15 V overdrive at 50 uA
XMD fdrain fdrain avdd avdd sg13_hv_pmos w=40u l=1u ng=4 as=12p ad=12p ps=82.4u pd=82.4u
* ich, 1x unit
XMO1 cs1 fdrain avdd avdd sg13_hv_pmos w=40u l=1u ng=4 as=12p ad=12p ps=82.4u pd=82.4u
* cascode, same size as the mirror device
XMC1 ich vcasc cs1 cs1 sg13_hv_pmos w=40u l=1u ng=4 as=12p ad=12p ps=82.4u pd=82.4u
* idis, 1x unit
XMO2 cs2 fdrain avdd avdd sg13_hv_pmos w=40u l=1u ng=4 as=12p ad=12p ps=82.4u pd=82.4u
* cascode, same size as the mirror device
XMC2 idis vcasc cs2 cs2 sg13_hv_pmos w=40u l=1u ng=4 as=12p ad=12p ps=82.4u pd=82.4u
* icmp_h, 2x unit
XMO3 cs3 fdrain avdd avdd sg13_hv_pmos w=80u l=1u ng=8 as=24p ad=24p ps=164.8u pd=164.8u
* cascode, same size as the mirror device
XMC3 icmp_h vcasc cs3 cs3 sg13_hv_pmos w=80u l=1u ng=8 as=24p ad=24p ps=164.8u pd=164.8u
* icmp_l, 2x unit
XMO4 cs4 fdrain avdd avdd sg13_hv_pmos w=80u l=1u ng=8 as=24p ad=24p ps=164.8u pd=164.8u
* cascode, same size as the mirror device
XMC4 icmp_l vcasc cs4 cs4 sg13_hv_pmos w=80u l=1u ng=8 as=24p ad=24p ps=164.8u pd=164.8u
.ends
