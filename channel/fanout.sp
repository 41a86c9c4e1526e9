.subckt strobe_fanout strobe far vdd vss

* wire across the byte, two sections of 10 ff
Rw1 strobe w1 {24*rscale}
Cw1 w1 vss {10f*wscale*cscale}
Rw2 w1 far {24*rscale}
Cw2 far vss {10f*wscale*cscale}

* the seven other bits' deskew input stages, each loaded by its bank at mid code
Nl1p l1 w1 vdd vdd pmos_slvt l=21n nfin=1
Nl1n l1 w1 vss vss nmos_lvt l=21n nfin=1
Cl1 l1 vss {1f*cscale}
Nl2p l2 w1 vdd vdd pmos_slvt l=21n nfin=1
Nl2n l2 w1 vss vss nmos_lvt l=21n nfin=1
Cl2 l2 vss {1f*cscale}
Nl3p l3 w1 vdd vdd pmos_slvt l=21n nfin=1
Nl3n l3 w1 vss vss nmos_lvt l=21n nfin=1
Cl3 l3 vss {1f*cscale}
Nl4p l4 w1 vdd vdd pmos_slvt l=21n nfin=1
Nl4n l4 w1 vss vss nmos_lvt l=21n nfin=1
Cl4 l4 vss {1f*cscale}
Nl5p l5 w1 vdd vdd pmos_slvt l=21n nfin=1
Nl5n l5 w1 vss vss nmos_lvt l=21n nfin=1
Cl5 l5 vss {1f*cscale}
Nl6p l6 w1 vdd vdd pmos_slvt l=21n nfin=1
Nl6n l6 w1 vss vss nmos_lvt l=21n nfin=1
Cl6 l6 vss {1f*cscale}
Nl7p l7 w1 vdd vdd pmos_slvt l=21n nfin=1
Nl7n l7 w1 vss vss nmos_lvt l=21n nfin=1
Cl7 l7 vss {1f*cscale}
.ends strobe_fanout
