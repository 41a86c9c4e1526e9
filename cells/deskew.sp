.subckt deskew in c0 c1 c2 c3 c4 c5 clk clkb vdd vss

* the three small bits switch the bottom plate, because a pass gate's own plate
* capacitance is larger than their weight; the three large bits use pass gates,
* so that no plate with a large swing floats while its bit is off

* code complements
Ncb3p cb3 c3 vdd vdd pmos_lvt l=21n nfin=1 $ static, drives the pass gates of the three stages
Ncb3n cb3 c3 vss vss nmos_lvt l=21n nfin=1 $ static, drives the pass gates of the three stages
Ncb4p cb4 c4 vdd vdd pmos_lvt l=21n nfin=1 $ static, drives the pass gates of the three stages
Ncb4n cb4 c4 vss vss nmos_lvt l=21n nfin=1 $ static, drives the pass gates of the three stages
Ncb5p cb5 c5 vdd vdd pmos_lvt l=21n nfin=1 $ static, drives the pass gates of the three stages
Ncb5n cb5 c5 vss vss nmos_lvt l=21n nfin=1 $ static, drives the pass gates of the three stages

* bank 1
Ni1p b1 in vdd vdd pmos_slvt l=21n nfin=1 $ slvt so the pull-up matches the one-fin pull-down
Ni1n b1 in vss vss nmos_lvt l=21n nfin=1 $ one fin, the weak drive sets the delay per fF
Cb1_0 b1 b1_0 {0.0919f*cscale}
Nsb1_0 b1_0 c0 vss vss nmos_lvt l=21n nfin=1 $ plate swings under 0.35 v while off
Cb1_1 b1 b1_1 {0.1441f*cscale}
Nsb1_1 b1_1 c1 vss vss nmos_lvt l=21n nfin=1 $ plate swings under 0.35 v while off
Cb1_2 b1 b1_2 {0.2368f*cscale}
Nsb1_2 b1_2 c2 vss vss nmos_lvt l=21n nfin=1 $ plate swings under 0.35 v while off
Nsb1_3n b1_3 c3 b1 vss nmos_lvt l=21n nfin=1 $ pass gate, the plate stays still while off
Nsb1_3p b1_3 cb3 b1 vdd pmos_lvt l=21n nfin=1 $ pass gate, the plate stays still while off
Cb1_3 b1_3 vss {0.055f*cscale}
Nsb1_4n b1_4 c4 b1 vss nmos_lvt l=21n nfin=1 $ pass gate, the plate stays still while off
Nsb1_4p b1_4 cb4 b1 vdd pmos_lvt l=21n nfin=1 $ pass gate, the plate stays still while off
Cb1_4 b1_4 vss {0.4148f*cscale}
Nsb1_5n b1_5 c5 b1 vss nmos_lvt l=21n nfin=2 $ two fins keep the msb's rc well under the driver's
Nsb1_5p b1_5 cb5 b1 vdd pmos_lvt l=21n nfin=2 $ two fins keep the msb's rc well under the driver's
Cb1_5 b1_5 vss {0.93f*cscale}
Nh1p h1 b1 vdd vdd pmos_lvt l=21n nfin=1 $ restores the edge for the next weak driver
Nh1n h1 b1 vss vss nmos_lvt l=21n nfin=1 $ restores the edge for the next weak driver

* bank 2
Ni2p b2 h1 vdd vdd pmos_slvt l=21n nfin=1 $ slvt so the pull-up matches the one-fin pull-down
Ni2n b2 h1 vss vss nmos_lvt l=21n nfin=1 $ one fin, the weak drive sets the delay per fF
Cb2_0 b2 b2_0 {0.0919f*cscale}
Nsb2_0 b2_0 c0 vss vss nmos_lvt l=21n nfin=1 $ plate swings under 0.35 v while off
Cb2_1 b2 b2_1 {0.1441f*cscale}
Nsb2_1 b2_1 c1 vss vss nmos_lvt l=21n nfin=1 $ plate swings under 0.35 v while off
Cb2_2 b2 b2_2 {0.2368f*cscale}
Nsb2_2 b2_2 c2 vss vss nmos_lvt l=21n nfin=1 $ plate swings under 0.35 v while off
Nsb2_3n b2_3 c3 b2 vss nmos_lvt l=21n nfin=1 $ pass gate, the plate stays still while off
Nsb2_3p b2_3 cb3 b2 vdd pmos_lvt l=21n nfin=1 $ pass gate, the plate stays still while off
Cb2_3 b2_3 vss {0.055f*cscale}
Nsb2_4n b2_4 c4 b2 vss nmos_lvt l=21n nfin=1 $ pass gate, the plate stays still while off
Nsb2_4p b2_4 cb4 b2 vdd pmos_lvt l=21n nfin=1 $ pass gate, the plate stays still while off
Cb2_4 b2_4 vss {0.4148f*cscale}
Nsb2_5n b2_5 c5 b2 vss nmos_lvt l=21n nfin=2 $ two fins keep the msb's rc well under the driver's
Nsb2_5p b2_5 cb5 b2 vdd pmos_lvt l=21n nfin=2 $ two fins keep the msb's rc well under the driver's
Cb2_5 b2_5 vss {0.93f*cscale}
Nh2p h2 b2 vdd vdd pmos_lvt l=21n nfin=1 $ restores the edge for the next weak driver
Nh2n h2 b2 vss vss nmos_lvt l=21n nfin=1 $ restores the edge for the next weak driver

* bank 3
Ni3p b3 h2 vdd vdd pmos_slvt l=21n nfin=1 $ slvt so the pull-up matches the one-fin pull-down
Ni3n b3 h2 vss vss nmos_lvt l=21n nfin=1 $ one fin, the weak drive sets the delay per fF
Cb3_0 b3 b3_0 {0.0919f*cscale}
Nsb3_0 b3_0 c0 vss vss nmos_lvt l=21n nfin=1 $ plate swings under 0.35 v while off
Cb3_1 b3 b3_1 {0.1441f*cscale}
Nsb3_1 b3_1 c1 vss vss nmos_lvt l=21n nfin=1 $ plate swings under 0.35 v while off
Cb3_2 b3 b3_2 {0.2368f*cscale}
Nsb3_2 b3_2 c2 vss vss nmos_lvt l=21n nfin=1 $ plate swings under 0.35 v while off
Nsb3_3n b3_3 c3 b3 vss nmos_lvt l=21n nfin=1 $ pass gate, the plate stays still while off
Nsb3_3p b3_3 cb3 b3 vdd pmos_lvt l=21n nfin=1 $ pass gate, the plate stays still while off
Cb3_3 b3_3 vss {0.055f*cscale}
Nsb3_4n b3_4 c4 b3 vss nmos_lvt l=21n nfin=1 $ pass gate, the plate stays still while off
Nsb3_4p b3_4 cb4 b3 vdd pmos_lvt l=21n nfin=1 $ pass gate, the plate stays still while off
Cb3_4 b3_4 vss {0.4148f*cscale}
Nsb3_5n b3_5 c5 b3 vss nmos_lvt l=21n nfin=2 $ two fins keep the msb's rc well under the driver's
Nsb3_5p b3_5 cb5 b3 vdd pmos_lvt l=21n nfin=2 $ two fins keep the msb's rc well under the driver's
Cb3_5 b3_5 vss {0.93f*cscale}

* sharpen
Ni4p m b3 vdd vdd pmos_lvt l=21n nfin=2 $ restores the edge, drives the split
Ni4n m b3 vss vss nmos_lvt l=21n nfin=2 $ restores the edge, drives the split

* phase split
Ntmn mt vdd m vss nmos_lvt l=21n nfin=2 $ always on, matches the inverter of the other leg
Ntmp mt vss m vdd pmos_lvt l=21n nfin=2 $ always on, matches the inverter of the other leg
Nibp y m vdd vdd pmos_lvt l=21n nfin=2 $ inverting leg of the split
Nibn y m vss vss nmos_lvt l=21n nfin=2 $ inverting leg of the split
Ndkp clk y vdd vdd pmos_lvt l=21n nfin=4 $ strongarm, rlatch and div4 on clk
Ndkn clk y vss vss nmos_lvt l=21n nfin=4 $ strongarm, rlatch and div4 on clk
Ndkbp clkb mt vdd vdd pmos_lvt l=21n nfin=2 $ one strongarm on clkb
Ndkbn clkb mt vss vss nmos_lvt l=21n nfin=2 $ one strongarm on clkb
Nxap clkb clk vdd vdd pmos_lvt l=21n nfin=1 $ weak, pulls the clk and clkb crossings together
Nxan clkb clk vss vss nmos_lvt l=21n nfin=1 $ weak, pulls the clk and clkb crossings together
Nxbp clk clkb vdd vdd pmos_lvt l=21n nfin=1 $ weak, pulls the clk and clkb crossings together
Nxbn clk clkb vss vss nmos_lvt l=21n nfin=1 $ weak, pulls the clk and clkb crossings together

Cw_cb3 cb3 vss {0.15f*wscale*cscale}
Cw_cb4 cb4 vss {0.15f*wscale*cscale}
Cw_cb5 cb5 vss {0.15f*wscale*cscale}
Cw_b1 b1 vss {0.15f*wscale*cscale}
Cw_b1_0 b1_0 vss {0.15f*wscale*cscale}
Cw_b1_1 b1_1 vss {0.15f*wscale*cscale}
Cw_b1_2 b1_2 vss {0.15f*wscale*cscale}
Cw_b1_3 b1_3 vss {0.15f*wscale*cscale}
Cw_b1_4 b1_4 vss {0.15f*wscale*cscale}
Cw_b1_5 b1_5 vss {0.15f*wscale*cscale}
Cw_h1 h1 vss {0.15f*wscale*cscale}
Cw_b2 b2 vss {0.15f*wscale*cscale}
Cw_b2_0 b2_0 vss {0.15f*wscale*cscale}
Cw_b2_1 b2_1 vss {0.15f*wscale*cscale}
Cw_b2_2 b2_2 vss {0.15f*wscale*cscale}
Cw_b2_3 b2_3 vss {0.15f*wscale*cscale}
Cw_b2_4 b2_4 vss {0.15f*wscale*cscale}
Cw_b2_5 b2_5 vss {0.15f*wscale*cscale}
Cw_h2 h2 vss {0.15f*wscale*cscale}
Cw_b3 b3 vss {0.15f*wscale*cscale}
Cw_b3_0 b3_0 vss {0.15f*wscale*cscale}
Cw_b3_1 b3_1 vss {0.15f*wscale*cscale}
Cw_b3_2 b3_2 vss {0.15f*wscale*cscale}
Cw_b3_3 b3_3 vss {0.15f*wscale*cscale}
Cw_b3_4 b3_4 vss {0.15f*wscale*cscale}
Cw_b3_5 b3_5 vss {0.15f*wscale*cscale}
Cw_m m vss {0.15f*wscale*cscale}
Cw_mt mt vss {0.15f*wscale*cscale}
Cw_y y vss {0.15f*wscale*cscale}
Cw_clk clk vss {0.15f*wscale*cscale}
Cw_clkb clkb vss {0.15f*wscale*cscale}
.ends deskew
