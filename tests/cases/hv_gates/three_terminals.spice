.subckt stage a y ground
XMN y a ground sg13_hv_nmos w=1u l=0.6u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends
Xdut pin pout 0 stage
