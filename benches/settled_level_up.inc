* SETTLED START OF THE LEVEL-UP SHIFTER
* The including deck sets supply and start_force.
.nodeset v(xsensor.xlevel_up.test_force_b)={dvdd*(1-start_force)} v(xsensor.xlevel_up.set_n)={supply*(1-start_force)} v(xsensor.xlevel_up.reset_n)={supply*start_force} v(xsensor.xlevel_up.dvdd_absent)=0.08
