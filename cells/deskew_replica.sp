.subckt deskew_replica in out vdd vss

* the clkb path of a deskew held at code 63, for the divider clear and the ring.
* out rises a code 63 delay after in falls, as the deskew's clkb does, and falls
* after in rises. the clk chain is left out

* at code 63 the three bottom-plate capacitors are held at vss by their switches,
* so they sit on the bank node as one capacitor. the three pass-gated capacitors
* share one plate behind one pass gate with the fins of all three, which keeps the
* charge of their channels and junctions. the bank capacitor is 0.37 fF rather
* than the 0.40 fF of the bottom plates, and ib carries 0.18 fF for the clk chain's
* first gates. with these two values both edges match the deskew's code 63 delays
* within 0.4 ps at every corner

* input split
Nsp ib in vdd vdd pmos_lvt l=21n nfin=2 $ the deskew's inverting leg, the same load on in
Nsn ib in vss vss nmos_lvt l=21n nfin=2 $ the deskew's inverting leg, the same load on in
Ntn ia vdd in vss nmos_lvt l=21n nfin=2 $ always on, matches the inverting leg
Ntp ia vss in vdd pmos_lvt l=21n nfin=2 $ always on, matches the inverting leg
Nyap ib ia vdd vdd pmos_lvt l=21n nfin=1 $ weak, pulls the two legs' crossings together
Nyan ib ia vss vss nmos_lvt l=21n nfin=1 $ weak, pulls the two legs' crossings together
Nybp ia ib vdd vdd pmos_lvt l=21n nfin=1 $ weak, pulls the two legs' crossings together
Nybn ia ib vss vss nmos_lvt l=21n nfin=1 $ weak, pulls the two legs' crossings together
Cib ib vss {0.18f*cscale}

* pulse stretch
* xb rises with the falling input and falls four gate delays after the rising
* one, which leaves every bank enough time for its slow timed fall
Ndb0p db0 ia vdd vdd pmos_lvt l=21n nfin=1 $ delay only
Ndb0n db0 ia vss vss nmos_lvt l=21n nfin=1 $ delay only
Ndb1p db1 db0 vdd vdd pmos_lvt l=21n nfin=1 $ delay only
Ndb1n db1 db0 vss vss nmos_lvt l=21n nfin=1 $ delay only
Ndb2p db2 db1 vdd vdd pmos_lvt l=21n nfin=1 $ delay only
Ndb2n db2 db1 vss vss nmos_lvt l=21n nfin=1 $ delay only
Ndb3p db3 db2 vdd vdd pmos_lvt l=21n nfin=1 $ delay only
Ndb3n db3 db2 vss vss nmos_lvt l=21n nfin=1 $ delay only
Nxbp1 xb ia vdd vdd pmos_slvt l=21n nfin=2 $ timed edge, slvt for a short insertion delay
Nxbp2 xb db3 vdd vdd pmos_lvt l=21n nfin=1 $ untimed, holds the pulse while the delay catches up
Nxbn1 xb ia xbs vss nmos_lvt l=21n nfin=2 $ ends the pulse
Nxbn2 xbs db3 vss vss nmos_lvt l=21n nfin=2 $ ends the pulse

* bank 1
Nib1p bb1 xb vdd vdd pmos_slvt l=21n nfin=3 $ untimed pull-up, back at vdd within the pulse gap at ss
Nib1n bb1 xb vss vss nmos_lvt l=21n nfin=1 $ one fin, the weak drive sets the delay per fF
Cbb1 bb1 vss {0.37f*cscale}
Nsbb1n bb1_s vdd bb1 vss nmos_lvt l=21n nfin=4 $ the c3, c4 and c5 pass gates (1, 1 and 2 fins) in one, always on
Nsbb1p bb1_s vss bb1 vdd pmos_lvt l=21n nfin=4 $ the c3, c4 and c5 pass gates (1, 1 and 2 fins) in one, always on
Cbb1_s bb1_s vss {(1.2568f+0.3f*wscale)*cscale}
Nhb1p hb1 bb1 vdd vdd pmos_slvt l=21n nfin=1 $ restores the edge, slvt trips early on the slow fall
Nhb1n hb1 bb1 vss vss nmos_lvt l=21n nfin=1 $ restores the edge for the next weak driver

* bank 2
Nib2p bb2 hb1 vdd vdd pmos_slvt l=21n nfin=3 $ untimed pull-up, back at vdd within the pulse gap at ss
Nib2n bb2 hb1 vss vss nmos_lvt l=21n nfin=1 $ one fin, the weak drive sets the delay per fF
Cbb2 bb2 vss {0.37f*cscale}
Nsbb2n bb2_s vdd bb2 vss nmos_lvt l=21n nfin=4 $ the c3, c4 and c5 pass gates (1, 1 and 2 fins) in one, always on
Nsbb2p bb2_s vss bb2 vdd pmos_lvt l=21n nfin=4 $ the c3, c4 and c5 pass gates (1, 1 and 2 fins) in one, always on
Cbb2_s bb2_s vss {(1.2568f+0.3f*wscale)*cscale}
Nhb2p hb2 bb2 vdd vdd pmos_slvt l=21n nfin=1 $ restores the edge, slvt trips early on the slow fall
Nhb2n hb2 bb2 vss vss nmos_lvt l=21n nfin=1 $ restores the edge for the next weak driver

* bank 3
Nib3p bb3 hb2 vdd vdd pmos_slvt l=21n nfin=3 $ untimed pull-up, back at vdd within the pulse gap at ss
Nib3n bb3 hb2 vss vss nmos_lvt l=21n nfin=1 $ one fin, the weak drive sets the delay per fF
Cbb3 bb3 vss {0.37f*cscale}
Nsbb3n bb3_s vdd bb3 vss nmos_lvt l=21n nfin=4 $ the c3, c4 and c5 pass gates (1, 1 and 2 fins) in one, always on
Nsbb3p bb3_s vss bb3 vdd pmos_lvt l=21n nfin=4 $ the c3, c4 and c5 pass gates (1, 1 and 2 fins) in one, always on
Cbb3_s bb3_s vss {(1.2568f+0.3f*wscale)*cscale}

* output
Ndbp out bb3 vdd vdd pmos_slvt l=21n nfin=4 $ timed edge, the deskew's clkb driver
Ndbn out bb3 vss vss nmos_lvt l=21n nfin=4 $ the deskew's clkb driver
Nmbp dum out vdd vdd pmos_lvt l=21n nfin=6 $ the deskew's dummy load on clkb
Nmbn dum out vss vss nmos_lvt l=21n nfin=6 $ the deskew's dummy load on clkb

Cw_ia ia vss {0.15f*wscale*cscale}
Cw_ib ib vss {0.15f*wscale*cscale}
Cw_db0 db0 vss {0.15f*wscale*cscale}
Cw_db1 db1 vss {0.15f*wscale*cscale}
Cw_db2 db2 vss {0.15f*wscale*cscale}
Cw_db3 db3 vss {0.15f*wscale*cscale}
Cw_xb xb vss {0.15f*wscale*cscale}
Cw_xbs xbs vss {0.15f*wscale*cscale}
Cw_bb1 bb1 vss {0.15f*wscale*cscale}
Cw_bb1_s bb1_s vss {0.15f*wscale*cscale}
Cw_hb1 hb1 vss {0.15f*wscale*cscale}
Cw_bb2 bb2 vss {0.15f*wscale*cscale}
Cw_bb2_s bb2_s vss {0.15f*wscale*cscale}
Cw_hb2 hb2 vss {0.15f*wscale*cscale}
Cw_bb3 bb3 vss {0.15f*wscale*cscale}
Cw_bb3_s bb3_s vss {0.15f*wscale*cscale}
Cw_dum dum vss {0.15f*wscale*cscale}
Cw_out out vss {0.15f*wscale*cscale}
.ends deskew_replica
