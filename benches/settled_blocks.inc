* SETTLED START OF THE BANDGAP, V-TO-I CONVERTER AND REGULATOR
* Starting guesses near -20 C, as described in benches/settled_start.inc. The
* including deck sets supply, start_force and start_vin.
.nodeset v(xsensor.xbandgap.xptat.c1)=0.986 v(xsensor.xbandgap.xptat.b1)=0.7776 v(xsensor.xbandgap.xptat.c2)=1.312 v(xsensor.xbandgap.xptat.vb)=1.54
.nodeset v(xsensor.xbandgap.xptat.c3)=0.9926 v(xsensor.xbandgap.xptat.b3)=0.8237 v(xsensor.xbandgap.xptat.e3)=0.09252 v(xsensor.xbandgap.xptat.c4)=1.312
.nodeset v(xsensor.xbandgap.vcas)=2.393 v(xsensor.xbandgap.pb)={supply-1.283} v(xsensor.xbandgap.pa)={supply-0.945} v(xsensor.xbandgap.xptat.s3)={supply-0.301}
.nodeset v(xsensor.xbandgap.xptat.s1)={supply-0.302} v(xsensor.xbandgap.xptat.sn)={supply-0.303} v(xsensor.xbandgap.xptat.sb)={supply-0.301} v(xsensor.xbandgap.xrefs.sh)={supply-0.302}
.nodeset v(xsensor.xbandgap.xptat.sp)={supply-0.303} v(xsensor.xbandgap.xrefs.sl)={supply-0.302}
.nodeset v(xsensor.xbandgap.vgn)=0.8241 v(xsensor.xbandgap.xptat.nc)=1.028 v(xsensor.xbandgap.xptat.nq)=0.7621 v(xsensor.vh)=1.044
.nodeset v(xsensor.xbandgap.xrefs.nh)=0.7775 v(xsensor.vptat)=0.8384 v(xsensor.xbandgap.xrefs.tl)=1.008 v(xsensor.xbandgap.xrefs.nl)=0.7696
.nodeset v(xsensor.vl)=0.5728 v(xsensor.xbandgap.xrefs.xo)=0.9939 v(xsensor.ibias_op)={supply-0.945} v(xsensor.xbandgap.xrefs.xc)=0.9896
.nodeset v(xsensor.ibias_cmp)=1.725 v(xsensor.xbandgap.xptat.st)=0.0005347
.nodeset v(xsensor.xvi.vin)={start_vin} v(xsensor.xvi.vfb)={start_vin} v(xsensor.xvi.tail)={supply-1.423+0.23*start_force} v(xsensor.follower_gate)={1.744+0.189*start_force} v(xsensor.xvi.opout_c)={1.744+0.189*start_force} v(xsensor.xvi.nbias)=0.9104 v(xsensor.xvi.vcasc)={supply-1.288-0.026*start_force} v(xsensor.xvi.n1)=0.9132 v(xsensor.xvi.out1)=0.9093 v(xsensor.xvi.fdrain)={supply-0.924}
.nodeset v(xsensor.xvi.cs1)={supply-0.366-0.028*start_force} v(xsensor.xvi.cs2)={supply-0.366-0.028*start_force} v(xsensor.xvi.cs3)={supply-0.365-0.028*start_force} v(xsensor.xvi.cs4)={supply-0.365-0.028*start_force} v(xsensor.ich)=0.891 v(xsensor.idis)=0.814 v(xsensor.icmp_h)={1.753+0.166*start_force} v(xsensor.icmp_l)={1.538+0.054*start_force} v(xsensor.force_hv_n)={supply*(1-start_force)} v(xsensor.force_hv)={supply*start_force}
.nodeset v(xsensor.xreg.vref)=1.044 v(xsensor.xreg.nbias)=0.8023 v(xsensor.xreg.tail)=0.269 v(xsensor.xreg.d1)={supply-1.180} v(xsensor.xreg.fb)=1.044 v(xsensor.xreg.gate)={supply-0.809} v(xsensor.vreg)=2.722
