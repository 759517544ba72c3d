.subckt snaptherm_level_up test_force force_hv force_hv_n avdd dvdd vss

* INPUT INVERTER
* sees dvdd only, core devices
XMI1 test_force_b test_force dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* sees dvdd only, core devices
XMI2 test_force_b test_force vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* LATCH
* drain swings to avdd, so the rated 0.6 um; wide to beat the pull-ups at 1.08 V
XMN1 set_n test_force vss vss sg13_hv_nmos w=13.4u l=0.6u ng=2 as=4.02p ad=4.02p ps=27.4u pd=27.4u
* drain swings to avdd, so the rated 0.6 um; wide to beat the pull-ups at 1.08 V
XMN2 reset_n test_force_b vss vss sg13_hv_nmos w=13.4u l=0.6u ng=2 as=4.02p ad=4.02p ps=27.4u pd=27.4u
* weak cross-coupled pull-up, gate sees avdd
XMP1 set_n reset_n avdd avdd sg13_hv_pmos w=0.5u l=2u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* weak cross-coupled pull-up, gate sees avdd
XMP2 reset_n set_n avdd avdd sg13_hv_pmos w=0.5u l=2u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* holds set_n at avdd while avdd ramps
XCS avdd set_n cap_cmim w=8u l=8u

* DVDD DETECTOR AND KEEPER
* Without dvdd both input devices are off and the latch could power up in force mode.
* The keeper then holds reset_n low, so force_hv stays low.
* off without dvdd; wide enough to beat XMD2 at 1.08 V of dvdd, 3.6 V of avdd, ss and -40 C
XMD1 dvdd_absent dvdd vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* long and narrow, under 1 uA when dvdd is present
XMD2 dvdd_absent vss avdd avdd sg13_hv_pmos w=0.3u l=40u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
* lifts dvdd_absent with the avdd ramp
XCD avdd dvdd_absent cap_cmim w=8u l=8u
* keeper, stronger than the weak pull-up, gate sees avdd
XMK reset_n dvdd_absent vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* OUTPUT DRIVERS
* 100 fF load, gate sees avdd
XMO1 force_hv set_n avdd avdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* 100 fF load, gate sees avdd
XMO2 force_hv set_n vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* 100 fF load, gate sees avdd
XMO3 force_hv_n reset_n avdd avdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* 100 fF load, gate sees avdd
XMO4 force_hv_n reset_n vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
.ends
