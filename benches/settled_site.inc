* SETTLED START OF THE SECOND SITE
* The site's core starts from the local core's guesses near -20 C. The
* including deck sets supply.
.nodeset v(xsensor.xsite.c1)=0.986 v(xsensor.xsite.b1)=0.7776 v(xsensor.xsite.c2)=1.312 v(xsensor.xsite.vb)=1.54 v(xsensor.xsite.c3)=0.9926
.nodeset v(xsensor.xsite.b3)=0.8237 v(xsensor.xsite.e3)=0.09252 v(xsensor.xsite.c4)=1.312 v(xsensor.site_vcas)=2.393 v(xsensor.site_pb)={supply-1.283}
.nodeset v(xsensor.site_pa)={supply-0.945} v(xsensor.xsite.s3)={supply-0.301} v(xsensor.xsite.s1)={supply-0.302} v(xsensor.xsite.sn)={supply-0.303} v(xsensor.xsite.sb)={supply-0.301}
.nodeset v(xsensor.xsite.sp)={supply-0.303} v(xsensor.site_vgn)=0.8241 v(xsensor.xsite.nc)=1.028 v(xsensor.xsite.nq)=0.7621 v(xsensor.site_vptat)=0.8384
.nodeset v(xsensor.vptat_site)=0.8384 v(xsensor.xsite.st)=0.0005347 v(xsensor.xvi.vsel)=0.8384
