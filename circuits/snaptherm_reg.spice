.subckt snaptherm_reg avdd vss vh ibias_op vreg sense

* REFERENCE FILTER
* vh is also the upper comparator's threshold, so the amplifier takes it
* through a low-pass to keep its own kick off that node.
XRF vh vref vss rppd w=1u l=384u b=0 $ 100 kOhm
XCF vref vss cap_cmim w=26u l=26u $ 1 pF, 1.6 MHz corner

* BIAS
XMB1 nbias ibias_op avdd avdd sg13_hv_pmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=36.6u pd=36.6u $ copy of the V-to-I bias diode, 10 uA
XMB2 nbias nbias vss vss sg13_hv_nmos w=10u l=2u ng=1 as=3p ad=3p ps=20.6u pd=20.6u $ reference for the tail
XMT tail nbias vss vss sg13_hv_nmos w=10u l=2u ng=1 as=3p ad=3p ps=20.6u pd=20.6u $ 10 uA tail

* ERROR AMPLIFIER
* NMOS inputs with a PMOS load on avdd, so the output can lift the pass gate
* to within a VSG of avdd and follows avdd as it moves.
XM1 d1 fb tail vss sg13_hv_nmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=36.6u pd=36.6u $ feedback on the diode side keeps the loop negative, wide for tail headroom at ss, -40 C
XM2 gate vref tail vss sg13_hv_nmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=36.6u pd=36.6u $ matched to XM1
XM3 d1 d1 avdd avdd sg13_hv_pmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ mirror load, long for matching
XM4 gate d1 avdd avdd sg13_hv_pmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ matched to XM3

* PASS DEVICE AND COMPENSATION
XMP vreg gate avdd avdd sg13_hv_pmos w=120u l=0.5u ng=12 as=36p ad=36p ps=247.2u pd=247.2u $ rated length, gate sees avdd, wide enough to hold the line change under 2 mV at 400 uA and 3.0 V with vh 3 sigma high
XCC gate vreg cap_cmim w=41u l=41u $ 2.5 pF Miller capacitor, splits the gate and output poles
XCO vreg vss cap_cmim w=115u l=115u $ 20 pF, output pole and the core's switching charge

* FEEDBACK DIVIDER
* sense is wired to vreg at the core's supply pin.
XRT sense fb vss rppd w=1u l=640u b=0 $ 166 kOhm
XRB fb vss vss rppd w=1u l=400u b=0 $ 104 kOhm, vreg = 2.6 vh
.ends
