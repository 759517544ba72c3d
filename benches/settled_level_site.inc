* SETTLED START OF THE SITE SELECT
* Local input selected. The including deck sets supply and dvdd.
.nodeset v(xsensor.xlevel_site.test_force_b)={dvdd} v(xsensor.xlevel_site.set_n)={supply} v(xsensor.xlevel_site.reset_n)=0 v(xsensor.xlevel_site.dvdd_absent)=0.08 v(xsensor.site_hv)=0 v(xsensor.site_hv_n)={supply}
