.subckt strobe_fanout strobe far vdd vss

* wire across the byte, two sections of 10 ff
Rw1 strobe w1 {24*rscale}
Cw1 w1 vss {10f*wscale*cscale}
Rw2 w1 far {24*rscale}
Cw2 far vss {10f*wscale*cscale}

* the seven other bits' deskew input splits, each leg loaded by the gates and wire
* that follow it in the deskew
Nl1p l1b w1 vdd vdd pmos_lvt l=21n nfin=2
Nl1n l1b w1 vss vss nmos_lvt l=21n nfin=2
Nl1tn l1a vdd w1 vss nmos_lvt l=21n nfin=2
Nl1tp l1a vss w1 vdd pmos_lvt l=21n nfin=2
Nl1xap l1b l1a vdd vdd pmos_lvt l=21n nfin=1
Nl1xan l1b l1a vss vss nmos_lvt l=21n nfin=1
Nl1xbp l1a l1b vdd vdd pmos_lvt l=21n nfin=1
Nl1xbn l1a l1b vss vss nmos_lvt l=21n nfin=1
Cl1a l1a vss {0.5f*cscale}
Cl1b l1b vss {0.5f*cscale}
Nl2p l2b w1 vdd vdd pmos_lvt l=21n nfin=2
Nl2n l2b w1 vss vss nmos_lvt l=21n nfin=2
Nl2tn l2a vdd w1 vss nmos_lvt l=21n nfin=2
Nl2tp l2a vss w1 vdd pmos_lvt l=21n nfin=2
Nl2xap l2b l2a vdd vdd pmos_lvt l=21n nfin=1
Nl2xan l2b l2a vss vss nmos_lvt l=21n nfin=1
Nl2xbp l2a l2b vdd vdd pmos_lvt l=21n nfin=1
Nl2xbn l2a l2b vss vss nmos_lvt l=21n nfin=1
Cl2a l2a vss {0.5f*cscale}
Cl2b l2b vss {0.5f*cscale}
Nl3p l3b w1 vdd vdd pmos_lvt l=21n nfin=2
Nl3n l3b w1 vss vss nmos_lvt l=21n nfin=2
Nl3tn l3a vdd w1 vss nmos_lvt l=21n nfin=2
Nl3tp l3a vss w1 vdd pmos_lvt l=21n nfin=2
Nl3xap l3b l3a vdd vdd pmos_lvt l=21n nfin=1
Nl3xan l3b l3a vss vss nmos_lvt l=21n nfin=1
Nl3xbp l3a l3b vdd vdd pmos_lvt l=21n nfin=1
Nl3xbn l3a l3b vss vss nmos_lvt l=21n nfin=1
Cl3a l3a vss {0.5f*cscale}
Cl3b l3b vss {0.5f*cscale}
Nl4p l4b w1 vdd vdd pmos_lvt l=21n nfin=2
Nl4n l4b w1 vss vss nmos_lvt l=21n nfin=2
Nl4tn l4a vdd w1 vss nmos_lvt l=21n nfin=2
Nl4tp l4a vss w1 vdd pmos_lvt l=21n nfin=2
Nl4xap l4b l4a vdd vdd pmos_lvt l=21n nfin=1
Nl4xan l4b l4a vss vss nmos_lvt l=21n nfin=1
Nl4xbp l4a l4b vdd vdd pmos_lvt l=21n nfin=1
Nl4xbn l4a l4b vss vss nmos_lvt l=21n nfin=1
Cl4a l4a vss {0.5f*cscale}
Cl4b l4b vss {0.5f*cscale}
Nl5p l5b w1 vdd vdd pmos_lvt l=21n nfin=2
Nl5n l5b w1 vss vss nmos_lvt l=21n nfin=2
Nl5tn l5a vdd w1 vss nmos_lvt l=21n nfin=2
Nl5tp l5a vss w1 vdd pmos_lvt l=21n nfin=2
Nl5xap l5b l5a vdd vdd pmos_lvt l=21n nfin=1
Nl5xan l5b l5a vss vss nmos_lvt l=21n nfin=1
Nl5xbp l5a l5b vdd vdd pmos_lvt l=21n nfin=1
Nl5xbn l5a l5b vss vss nmos_lvt l=21n nfin=1
Cl5a l5a vss {0.5f*cscale}
Cl5b l5b vss {0.5f*cscale}
Nl6p l6b w1 vdd vdd pmos_lvt l=21n nfin=2
Nl6n l6b w1 vss vss nmos_lvt l=21n nfin=2
Nl6tn l6a vdd w1 vss nmos_lvt l=21n nfin=2
Nl6tp l6a vss w1 vdd pmos_lvt l=21n nfin=2
Nl6xap l6b l6a vdd vdd pmos_lvt l=21n nfin=1
Nl6xan l6b l6a vss vss nmos_lvt l=21n nfin=1
Nl6xbp l6a l6b vdd vdd pmos_lvt l=21n nfin=1
Nl6xbn l6a l6b vss vss nmos_lvt l=21n nfin=1
Cl6a l6a vss {0.5f*cscale}
Cl6b l6b vss {0.5f*cscale}
Nl7p l7b w1 vdd vdd pmos_lvt l=21n nfin=2
Nl7n l7b w1 vss vss nmos_lvt l=21n nfin=2
Nl7tn l7a vdd w1 vss nmos_lvt l=21n nfin=2
Nl7tp l7a vss w1 vdd pmos_lvt l=21n nfin=2
Nl7xap l7b l7a vdd vdd pmos_lvt l=21n nfin=1
Nl7xan l7b l7a vss vss nmos_lvt l=21n nfin=1
Nl7xbp l7a l7b vdd vdd pmos_lvt l=21n nfin=1
Nl7xbn l7a l7b vss vss nmos_lvt l=21n nfin=1
Cl7a l7a vss {0.5f*cscale}
Cl7b l7b vss {0.5f*cscale}
.ends strobe_fanout
