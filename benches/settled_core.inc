* SETTLED START OF THE OSCILLATOR CORE AND LEVEL SHIFTERS
* Starting guesses as described in benches/settled_start.inc; the latch
* starts charging. The including deck sets supply and start_force.
.ic v(xsensor.xosc.q)=2.7 v(xsensor.xosc.qb)=0 v(xsensor.xosc.ramp)=0.8 v(xsensor.xosc.top)=0.8
.include benches/settled_level_up.inc
.nodeset v(xsensor.xosc.nb2)=1.69 v(xsensor.xosc.nb1)=0.755 v(xsensor.xosc.dummy)=0.67 v(xsensor.xosc.sink)=0.632 v(xsensor.xosc.chg)=2.72 v(xsensor.xosc.dis)=0 v(xsensor.xosc.reset)=0 v(xsensor.xosc.set)=0 v(xsensor.xosc.xnorq_mid)=2.71 v(xsensor.xosc.xnorqb_mid)=2.72 v(xsensor.osc_hv)=2.72
.nodeset v(xsensor.xosc.xcmph_a1)=0.16 v(xsensor.xosc.xcmph_b1)=1.01 v(xsensor.xosc.xcmph_t2)=1.70 v(xsensor.xosc.xcmph_d2)=1.21 v(xsensor.xosc.xcmph_o2)=0 v(xsensor.xosc.xcmph_o3)=2.72
.nodeset v(xsensor.xosc.xcmpl_a1)=0.20 v(xsensor.xosc.xcmpl_b1)=0.97 v(xsensor.xosc.xcmpl_t2)=1.72 v(xsensor.xosc.xcmpl_d2)=1.21 v(xsensor.xosc.xcmpl_o2)=0 v(xsensor.xosc.xcmpl_o3)=2.72
.nodeset v(xsensor.xlevel_down.osc_b)=0 v(xsensor.xlevel_down.node_a)={dvdd} v(xsensor.xlevel_down.node_b)=0 v(osc)={dvdd}
