* SETTLED START
* The whole sensor's operating point does not converge at 27 C and below on
* ss, or at 0 C and below on tt, from ngspice's own guess: Newton fails and
* every stepping method folds back on the self-biased bandgap. Every node
* therefore gets a starting guess near -20 C, interpolated from solved
* operating points at tt, -40 and 27 C. Nodes that follow a supply are
* offsets from it, and the V-to-I nodes move to their force-mode values
* (1.0 V at 27 C) with start_force. Refresh the values when a block changes.
* A stale guess shows as a slow operating point (ngspice's transient
* fallback) or as a run that ends in NaN and gives no figure.
* Nodes inside the oscillator core's comparators and latch carry the names of
* its extracted netlist (xcmph_a1 for xcmph.a1), which the sign-off simulates;
* a run on the core's schematic ignores those guesses with a warning.
* The including deck sets supply (the avdd of the run), start_force (1 in
* force mode) and start_vin (the V-to-I input, vptat or the force voltage).
.ic v(xsensor.xosc.q)=2.7 v(xsensor.xosc.qb)=0 v(xsensor.xosc.ramp)=0.8 v(xsensor.xosc.top)=0.8
.nodeset v(xsensor.xbandgap.c1)=0.986 v(xsensor.xbandgap.b1)=0.7776 v(xsensor.xbandgap.c2)=1.312 v(xsensor.xbandgap.vb)=1.54 v(xsensor.xbandgap.c3)=0.9926 v(xsensor.xbandgap.b3)=0.8237 v(xsensor.xbandgap.e3)=0.09252 v(xsensor.xbandgap.c4)=1.312
.nodeset v(xsensor.xbandgap.vcas)=2.393 v(xsensor.xbandgap.pb)={supply-1.283} v(xsensor.xbandgap.pa)={supply-0.945} v(xsensor.xbandgap.s3)={supply-0.301} v(xsensor.xbandgap.s1)={supply-0.302} v(xsensor.xbandgap.sn)={supply-0.303} v(xsensor.xbandgap.sb)={supply-0.301} v(xsensor.xbandgap.sh)={supply-0.302} v(xsensor.xbandgap.sp)={supply-0.303} v(xsensor.xbandgap.sl)={supply-0.302}
.nodeset v(xsensor.xbandgap.vgn)=0.8241 v(xsensor.xbandgap.nc)=1.028 v(xsensor.xbandgap.nq)=0.7621 v(xsensor.vh)=1.044 v(xsensor.xbandgap.nh)=0.7775 v(xsensor.vptat)=0.8384 v(xsensor.xbandgap.tl)=1.008 v(xsensor.xbandgap.nl)=0.7696 v(xsensor.vl)=0.5728 v(xsensor.xbandgap.xo)=0.9939 v(xsensor.ibias_op)={supply-0.945} v(xsensor.xbandgap.xc)=0.9896 v(xsensor.ibias_cmp)=1.725 v(xsensor.xbandgap.st)=0.0005347
.nodeset v(xsensor.xvi.vin)={start_vin} v(xsensor.xvi.vfb)={start_vin} v(xsensor.xvi.tail)={supply-1.423+0.23*start_force} v(xsensor.follower_gate)={1.744+0.189*start_force} v(xsensor.xvi.opout_c)={1.744+0.189*start_force} v(xsensor.xvi.nbias)=0.9104 v(xsensor.xvi.vcasc)={supply-1.288-0.026*start_force} v(xsensor.xvi.n1)=0.9132 v(xsensor.xvi.out1)=0.9093 v(xsensor.xvi.fdrain)={supply-0.924}
.nodeset v(xsensor.xvi.cs1)={supply-0.366-0.028*start_force} v(xsensor.xvi.cs2)={supply-0.366-0.028*start_force} v(xsensor.xvi.cs3)={supply-0.365-0.028*start_force} v(xsensor.xvi.cs4)={supply-0.365-0.028*start_force} v(xsensor.ich)=0.891 v(xsensor.idis)=0.814 v(xsensor.icmp_h)={1.753+0.166*start_force} v(xsensor.icmp_l)={1.538+0.054*start_force} v(xsensor.force_hv_n)={supply*(1-start_force)} v(xsensor.force_hv)={supply*start_force}
.nodeset v(xsensor.xlevel_up.test_force_b)={dvdd*(1-start_force)} v(xsensor.xlevel_up.set_n)={supply*(1-start_force)} v(xsensor.xlevel_up.reset_n)={supply*start_force} v(xsensor.xlevel_up.dvdd_absent)=0.08
.nodeset v(xsensor.xreg.vref)=1.044 v(xsensor.xreg.nbias)=0.8023 v(xsensor.xreg.tail)=0.269 v(xsensor.xreg.d1)={supply-1.180} v(xsensor.xreg.fb)=1.044 v(xsensor.xreg.gate)={supply-0.980} v(xsensor.vreg)=2.722
.nodeset v(xsensor.xosc.nb2)=1.69 v(xsensor.xosc.nb1)=0.755 v(xsensor.xosc.dummy)=0.67 v(xsensor.xosc.sink)=0.632 v(xsensor.xosc.chg)=2.72 v(xsensor.xosc.dis)=0 v(xsensor.xosc.reset)=0 v(xsensor.xosc.set)=0 v(xsensor.xosc.xnorq_mid)=2.71 v(xsensor.xosc.xnorqb_mid)=2.72 v(xsensor.osc_hv)=2.72
.nodeset v(xsensor.xosc.xcmph_a1)=0.16 v(xsensor.xosc.xcmph_b1)=1.01 v(xsensor.xosc.xcmph_t2)=1.70 v(xsensor.xosc.xcmph_d2)=1.21 v(xsensor.xosc.xcmph_o2)=0 v(xsensor.xosc.xcmph_o3)=2.72
.nodeset v(xsensor.xosc.xcmpl_a1)=0.20 v(xsensor.xosc.xcmpl_b1)=0.97 v(xsensor.xosc.xcmpl_t2)=1.72 v(xsensor.xosc.xcmpl_d2)=1.21 v(xsensor.xosc.xcmpl_o2)=0 v(xsensor.xosc.xcmpl_o3)=2.72
.nodeset v(xsensor.xlevel_down.osc_b)=0 v(xsensor.xlevel_down.node_a)={dvdd} v(xsensor.xlevel_down.node_b)=0 v(osc)={dvdd}
