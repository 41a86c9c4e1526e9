.subckt deskew_input in vdd vss

* a deskew's input split, each leg loaded by the gates and wire that follow it
* the split's weak cross-coupled pair is taken as its gate capacitance (0.12 ff a
* leg), because as a latch in eight copies it left the delay bench's operating
* point without a solution at ss_m20c_rlo
Np b in vdd vdd pmos_lvt l=21n nfin=2
Nn b in vss vss nmos_lvt l=21n nfin=2
Ntn a vdd in vss nmos_lvt l=21n nfin=2
Ntp a vss in vdd pmos_lvt l=21n nfin=2
Ca a vss {0.62f*cscale}
Cb b vss {0.62f*cscale}
.ends deskew_input

.subckt strobe_fanout strobe far vdd vss

* wire across the byte, two sections of 10 ff
Rw1 strobe w1 {24*rscale}
Cw1 w1 vss {10f*wscale*cscale}
Rw2 w1 far {24*rscale}
Cw2 far vss {10f*wscale*cscale}

* the seven other bits' deskew inputs
Xin1 w1 vdd vss deskew_input
Xin2 w1 vdd vss deskew_input
Xin3 w1 vdd vss deskew_input
Xin4 w1 vdd vss deskew_input
Xin5 w1 vdd vss deskew_input
Xin6 w1 vdd vss deskew_input
Xin7 w1 vdd vss deskew_input
.ends strobe_fanout
