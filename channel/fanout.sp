.subckt deskew_input in vdd vss copies=1

* a deskew's input split, each leg loaded by the gates and wire that follow it
* the split's weak cross-coupled pair is taken as its gate capacitance (0.12 ff a
* leg), because as a latch in eight copies it left the delay bench's operating
* point without a solution at ss_m20c_rlo
Np b in vdd vdd pmos_lvt l=21n nfin=2 m={copies}
Nn b in vss vss nmos_lvt l=21n nfin=2 m={copies}
Ntn a vdd in vss nmos_lvt l=21n nfin=2 m={copies}
Ntp a vss in vdd pmos_lvt l=21n nfin=2 m={copies}
Ca a vss {0.62f*cscale*copies}
Cb b vss {0.62f*cscale*copies}
.ends deskew_input

.subckt strobe_fanout strobe far vdd vss

* wire across the byte, two sections of 10 ff
Rw1 strobe w1 {24*rscale}
Cw1 w1 vss {10f*wscale*cscale}
Rw2 w1 far {24*rscale}
Cw2 far vss {10f*wscale*cscale}

* the seven other bits' deskew inputs, as one instance of seven in parallel, which
* is the same circuit at a seventh of the device evaluations
Xin w1 vdd vss deskew_input copies=7
.ends strobe_fanout
