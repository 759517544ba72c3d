.subckt snaptherm_level_down osc_hv osc dvdd vss

* HV INPUT INVERTER
* gate sees avdd, rated length
XMH1 osc_b osc_hv vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* gate sees avdd, wide because its drive is only dvdd
XMH2 osc_b osc_hv dvdd dvdd sg13_hv_pmos w=6u l=0.5u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u

* CORE BUFFER
* restores edges from the HV stage
XMA1 node_a osc_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* restores edges from the HV stage
XMA2 node_a osc_b dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* fan-out of two
XMB1 node_b node_a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* fan-out of two
XMB2 node_b node_a dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* drives 20 fF
XMC1 osc node_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* drives 20 fF
XMC2 osc node_b dvdd dvdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
.ends
