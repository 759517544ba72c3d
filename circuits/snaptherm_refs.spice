.subckt snaptherm_refs avdd vss pa pb vgn vcas vh vl ibias_op ibias_cmp

* VH
XMPH sh pa avdd avdd sg13_hv_pmos w=32u l=4u ng=2 as=9.6p ad=9.6p ps=64.6u pd=64.6u $ two units
XMPCH vh pb sh avdd sg13_hv_pmos w=16u l=1u ng=2 as=4.8p ad=4.8p ps=32.6u pd=32.6u $ cascode
XRH vh nh vss rppd w=1u l=122u b=0 $ R_H, sets the flat point of vh
XQH nh nh vss vss npn13G2 Nx=1 selft=0 $ VBE of vh
XCH vh vss cap_cmim w=36u l=36u $ 2 pF against comparator kickback, vh source resistance is about 35 kOhm

* VL
* vl = k (VBE + I1 Rs) - Ic (Rth + R_C), with k = Ra / (Ra + Rb), Rth = Ra || Rb and
* Ic a PTAT sink. The loop delay bows the frequency, and Ic R_C bends the window
* against it: rhigh falls by 2300 ppm/K, so Ic R_C (73 mV at 27 C) is concave and vl
* convex. The slope is set by Rs / R1. Raise XRS to make vl rise faster, then
* restore the level at 27 C with XRA. A longer XRC bends vl more.
XMPL sl pa avdd avdd sg13_hv_pmos w=32u l=4u ng=2 as=9.6p ad=9.6p ps=64.6u pd=64.6u $ two units
XMPCL tl pb sl avdd sg13_hv_pmos w=16u l=1u ng=2 as=4.8p ad=4.8p ps=32.6u pd=32.6u $ cascode
XRS tl nl vss rppd w=1u l=222u b=0 $ Rs, PTAT share of vl
XQL nl nl vss vss npn13G2 Nx=1 selft=0 $ VBE of vl
XRB tl vdiv vss rppd w=1u l=665u b=0 $ Rb
XRA vdiv vss vss rppd w=1u l=1108.8u b=0 $ Ra
XRC vdiv vl vss rhigh w=1u l=95u b=0 $ R_C, 135 kOhm, the curvature of vl
XMSL vl vgn vss vss sg13_hv_nmos w=2u l=10u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ Ic, 0.5 uA, a tenth of the reference's W/L; long so that its own VT spread stays below the reference's
XCL vl vss cap_cmim w=73u l=73u $ 8 pF against the lower comparator's kick, vl source resistance is about 240 kOhm

* BIAS CURRENT SINKS
XMSO xo vgn vss vss sg13_hv_nmos w=8u l=2u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ two units, 10 uA
XMCO ibias_op vcas xo vss sg13_hv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ cascode, low W/L drops xo near the reference VGS
XMSC xc vgn vss vss sg13_hv_nmos w=16u l=2u ng=4 as=4.8p ad=4.8p ps=32.6u pd=32.6u $ four units, 20 uA
XMCC ibias_cmp vcas xc vss sg13_hv_nmos w=2u l=2u ng=2 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ cascode, as XMCO at twice the current
.ends
