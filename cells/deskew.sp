.subckt deskew in c0 c1 c2 c3 c4 c5 clk clkb vdd vss

* clk and clkb come from two equal chains of three banks, so that each output's
* rising edge crosses every bank on a pull-down and the two delays track at every
* corner and code. each chain starts from a pulse longer than half a period, and
* the bank drivers pull up hard, so every bank node is back at vdd before its
* next timed edge and the delay does not depend on the strobe's duty cycle

* an output falls on the fast pull-ups, so the code's delay comes off its high
* time. the first strobe pulse after the static low preamble is a burst's shortest
* (85 ps at the line's output at ss_105c), so the clk chain stretches it by eight
* gate delays and keeps clk's first pulse wide enough for div4 at code 63. the clkb
* chain keeps four, because it must recover within that same pulse. with a strobe
* low for only 127 ps the clk chain's first bank then starts 18 mV short of vdd at
* code 63 and ss_105c, which takes 3.5 ps off that code

* the three small bits switch the bottom plate, because a pass gate's own plate
* capacitance is larger than their weight; the three large bits use pass gates,
* so that no plate with a large swing floats while its bit is off

* the four small bits sit 6 % under their binary share, which keeps the steps into
* codes 16 and 32 forward at ss_m20c_rlo and the step into code 48 under 4 ps at ss_105c

* code complements
Ncb3p cb3 c3 vdd vdd pmos_lvt l=21n nfin=1 $ static, drives the pass gates of six banks
Ncb3n cb3 c3 vss vss nmos_lvt l=21n nfin=1 $ static, drives the pass gates of six banks
Ncb4p cb4 c4 vdd vdd pmos_lvt l=21n nfin=1 $ static, drives the pass gates of six banks
Ncb4n cb4 c4 vss vss nmos_lvt l=21n nfin=1 $ static, drives the pass gates of six banks
Ncb5p cb5 c5 vdd vdd pmos_lvt l=21n nfin=1 $ static, drives the pass gates of six banks
Ncb5n cb5 c5 vss vss nmos_lvt l=21n nfin=1 $ static, drives the pass gates of six banks

* input split
Nsp ib in vdd vdd pmos_lvt l=21n nfin=2 $ inverting leg, starts the clk chain
Nsn ib in vss vss nmos_lvt l=21n nfin=2 $ inverting leg, starts the clk chain
Ntn ia vdd in vss nmos_lvt l=21n nfin=2 $ always on, matches the inverting leg
Ntp ia vss in vdd pmos_lvt l=21n nfin=2 $ always on, matches the inverting leg
Nyap ib ia vdd vdd pmos_lvt l=21n nfin=1 $ weak, pulls the two legs' crossings together
Nyan ib ia vss vss nmos_lvt l=21n nfin=1 $ weak, pulls the two legs' crossings together
Nybp ia ib vdd vdd pmos_lvt l=21n nfin=1 $ weak, pulls the two legs' crossings together
Nybn ia ib vss vss nmos_lvt l=21n nfin=1 $ weak, pulls the two legs' crossings together

* pulse stretch, clk chain
* xa rises with the strobe edge that times clk and falls eight gate delays after
* the opposite edge, which leaves every bank enough time for its slow timed fall.
* the last stage is a nor with da0, because a strobe pulse shorter than the
* stretch would otherwise end xa early and start it again when da7 falls, which
* split a 33 ps first pulse at line code 255 and tt into two clk pulses
Nda0p da0 ib vdd vdd pmos_lvt l=21n nfin=1 $ delay only
Nda0n da0 ib vss vss nmos_lvt l=21n nfin=1 $ delay only
Nda1p da1 da0 vdd vdd pmos_lvt l=21n nfin=1 $ delay only
Nda1n da1 da0 vss vss nmos_lvt l=21n nfin=1 $ delay only
Nda2p da2 da1 vdd vdd pmos_lvt l=21n nfin=1 $ delay only
Nda2n da2 da1 vss vss nmos_lvt l=21n nfin=1 $ delay only
Nda3p da3 da2 vdd vdd pmos_lvt l=21n nfin=1 $ delay only
Nda3n da3 da2 vss vss nmos_lvt l=21n nfin=1 $ delay only
Nda4p da4 da3 vdd vdd pmos_lvt l=21n nfin=1 $ delay only
Nda4n da4 da3 vss vss nmos_lvt l=21n nfin=1 $ delay only
Nda5p da5 da4 vdd vdd pmos_lvt l=21n nfin=1 $ delay only
Nda5n da5 da4 vss vss nmos_lvt l=21n nfin=1 $ delay only
Nda6p da6 da5 vdd vdd pmos_lvt l=21n nfin=1 $ delay only
Nda6n da6 da5 vss vss nmos_lvt l=21n nfin=1 $ delay only
Nda7p1 da7_u da6 vdd vdd pmos_lvt l=21n nfin=2 $ nor, stacked pull-up doubled
Nda7p2 da7 da0 da7_u vdd pmos_lvt l=21n nfin=2 $ nor, stacked pull-up doubled
Nda7n1 da7 da6 vss vss nmos_lvt l=21n nfin=1 $ nor, ends the stretch
Nda7n2 da7 da0 vss vss nmos_lvt l=21n nfin=1 $ nor, clears the stretch two gates after the strobe rises
Nxap1 xa ib vdd vdd pmos_slvt l=21n nfin=2 $ timed edge, slvt for a short insertion delay
Nxap2 xa da7 vdd vdd pmos_lvt l=21n nfin=1 $ untimed, holds the pulse while the delay catches up
Nxan1 xa ib xas vss nmos_lvt l=21n nfin=2 $ ends the pulse
Nxan2 xas da7 vss vss nmos_lvt l=21n nfin=2 $ ends the pulse

* clk chain, bank 1
Nia1p ba1 xa vdd vdd pmos_slvt l=21n nfin=3 $ untimed pull-up, back at vdd within the pulse gap at ss
Nia1n ba1 xa vss vss nmos_lvt l=21n nfin=1 $ one fin, the weak drive sets the delay per fF
Cba1_0 ba1 ba1_0 {0.0777f*cscale}
Nsba1_0 ba1_0 c0 vss vss nmos_lvt l=21n nfin=1 $ plate swings under 0.35 v while off
Cba1_1 ba1 ba1_1 {0.1219f*cscale}
Nsba1_1 ba1_1 c1 vss vss nmos_lvt l=21n nfin=1 $ plate swings under 0.35 v while off
Cba1_2 ba1 ba1_2 {0.2003f*cscale}
Nsba1_2 ba1_2 c2 vss vss nmos_lvt l=21n nfin=1 $ plate swings under 0.35 v while off
Nsba1_3n ba1_3 c3 ba1 vss nmos_lvt l=21n nfin=1 $ pass gate, the plate stays still while off
Nsba1_3p ba1_3 cb3 ba1 vdd pmos_lvt l=21n nfin=1 $ pass gate, the plate stays still while off
Cba1_3 ba1_3 vss {0.0465f*cscale}
Nsba1_4n ba1_4 c4 ba1 vss nmos_lvt l=21n nfin=1 $ pass gate, the plate stays still while off
Nsba1_4p ba1_4 cb4 ba1 vdd pmos_lvt l=21n nfin=1 $ pass gate, the plate stays still while off
Cba1_4 ba1_4 vss {0.3733f*cscale}
Nsba1_5n ba1_5 c5 ba1 vss nmos_lvt l=21n nfin=2 $ two fins keep the msb's rc well under the driver's
Nsba1_5p ba1_5 cb5 ba1 vdd pmos_lvt l=21n nfin=2 $ two fins keep the msb's rc well under the driver's
Cba1_5 ba1_5 vss {0.837f*cscale}
Nha1p ha1 ba1 vdd vdd pmos_slvt l=21n nfin=1 $ restores the edge, slvt trips early on the slow fall
Nha1n ha1 ba1 vss vss nmos_lvt l=21n nfin=1 $ restores the edge for the next weak driver

* clk chain, bank 2
Nia2p ba2 ha1 vdd vdd pmos_slvt l=21n nfin=3 $ untimed pull-up, back at vdd within the pulse gap at ss
Nia2n ba2 ha1 vss vss nmos_lvt l=21n nfin=1 $ one fin, the weak drive sets the delay per fF
Cba2_0 ba2 ba2_0 {0.0777f*cscale}
Nsba2_0 ba2_0 c0 vss vss nmos_lvt l=21n nfin=1 $ plate swings under 0.35 v while off
Cba2_1 ba2 ba2_1 {0.1219f*cscale}
Nsba2_1 ba2_1 c1 vss vss nmos_lvt l=21n nfin=1 $ plate swings under 0.35 v while off
Cba2_2 ba2 ba2_2 {0.2003f*cscale}
Nsba2_2 ba2_2 c2 vss vss nmos_lvt l=21n nfin=1 $ plate swings under 0.35 v while off
Nsba2_3n ba2_3 c3 ba2 vss nmos_lvt l=21n nfin=1 $ pass gate, the plate stays still while off
Nsba2_3p ba2_3 cb3 ba2 vdd pmos_lvt l=21n nfin=1 $ pass gate, the plate stays still while off
Cba2_3 ba2_3 vss {0.0465f*cscale}
Nsba2_4n ba2_4 c4 ba2 vss nmos_lvt l=21n nfin=1 $ pass gate, the plate stays still while off
Nsba2_4p ba2_4 cb4 ba2 vdd pmos_lvt l=21n nfin=1 $ pass gate, the plate stays still while off
Cba2_4 ba2_4 vss {0.3733f*cscale}
Nsba2_5n ba2_5 c5 ba2 vss nmos_lvt l=21n nfin=2 $ two fins keep the msb's rc well under the driver's
Nsba2_5p ba2_5 cb5 ba2 vdd pmos_lvt l=21n nfin=2 $ two fins keep the msb's rc well under the driver's
Cba2_5 ba2_5 vss {0.837f*cscale}
Nha2p ha2 ba2 vdd vdd pmos_slvt l=21n nfin=1 $ restores the edge, slvt trips early on the slow fall
Nha2n ha2 ba2 vss vss nmos_lvt l=21n nfin=1 $ restores the edge for the next weak driver

* clk chain, bank 3
Nia3p ba3 ha2 vdd vdd pmos_slvt l=21n nfin=3 $ untimed pull-up, back at vdd within the pulse gap at ss
Nia3n ba3 ha2 vss vss nmos_lvt l=21n nfin=1 $ one fin, the weak drive sets the delay per fF
Cba3_0 ba3 ba3_0 {0.0777f*cscale}
Nsba3_0 ba3_0 c0 vss vss nmos_lvt l=21n nfin=1 $ plate swings under 0.35 v while off
Cba3_1 ba3 ba3_1 {0.1219f*cscale}
Nsba3_1 ba3_1 c1 vss vss nmos_lvt l=21n nfin=1 $ plate swings under 0.35 v while off
Cba3_2 ba3 ba3_2 {0.2003f*cscale}
Nsba3_2 ba3_2 c2 vss vss nmos_lvt l=21n nfin=1 $ plate swings under 0.35 v while off
Nsba3_3n ba3_3 c3 ba3 vss nmos_lvt l=21n nfin=1 $ pass gate, the plate stays still while off
Nsba3_3p ba3_3 cb3 ba3 vdd pmos_lvt l=21n nfin=1 $ pass gate, the plate stays still while off
Cba3_3 ba3_3 vss {0.0465f*cscale}
Nsba3_4n ba3_4 c4 ba3 vss nmos_lvt l=21n nfin=1 $ pass gate, the plate stays still while off
Nsba3_4p ba3_4 cb4 ba3 vdd pmos_lvt l=21n nfin=1 $ pass gate, the plate stays still while off
Cba3_4 ba3_4 vss {0.3733f*cscale}
Nsba3_5n ba3_5 c5 ba3 vss nmos_lvt l=21n nfin=2 $ two fins keep the msb's rc well under the driver's
Nsba3_5p ba3_5 cb5 ba3 vdd pmos_lvt l=21n nfin=2 $ two fins keep the msb's rc well under the driver's
Cba3_5 ba3_5 vss {0.837f*cscale}

* clk driver
Ndap clk ba3 vdd vdd pmos_slvt l=21n nfin=4 $ timed edge, strongarm, rlatch and div4 on clk
Ndan clk ba3 vss vss nmos_lvt l=21n nfin=4 $ strongarm, rlatch and div4 on clk

* pulse stretch, clkb chain
* xb rises with the strobe edge that times clkb and falls four gate delays after
* the opposite edge, which leaves every bank enough time for its slow timed fall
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

* clkb chain, bank 1
Nib1p bb1 xb vdd vdd pmos_slvt l=21n nfin=3 $ untimed pull-up, back at vdd within the pulse gap at ss
Nib1n bb1 xb vss vss nmos_lvt l=21n nfin=1 $ one fin, the weak drive sets the delay per fF
Cbb1_0 bb1 bb1_0 {0.0777f*cscale}
Nsbb1_0 bb1_0 c0 vss vss nmos_lvt l=21n nfin=1 $ plate swings under 0.35 v while off
Cbb1_1 bb1 bb1_1 {0.1219f*cscale}
Nsbb1_1 bb1_1 c1 vss vss nmos_lvt l=21n nfin=1 $ plate swings under 0.35 v while off
Cbb1_2 bb1 bb1_2 {0.2003f*cscale}
Nsbb1_2 bb1_2 c2 vss vss nmos_lvt l=21n nfin=1 $ plate swings under 0.35 v while off
Nsbb1_3n bb1_3 c3 bb1 vss nmos_lvt l=21n nfin=1 $ pass gate, the plate stays still while off
Nsbb1_3p bb1_3 cb3 bb1 vdd pmos_lvt l=21n nfin=1 $ pass gate, the plate stays still while off
Cbb1_3 bb1_3 vss {0.0465f*cscale}
Nsbb1_4n bb1_4 c4 bb1 vss nmos_lvt l=21n nfin=1 $ pass gate, the plate stays still while off
Nsbb1_4p bb1_4 cb4 bb1 vdd pmos_lvt l=21n nfin=1 $ pass gate, the plate stays still while off
Cbb1_4 bb1_4 vss {0.3733f*cscale}
Nsbb1_5n bb1_5 c5 bb1 vss nmos_lvt l=21n nfin=2 $ two fins keep the msb's rc well under the driver's
Nsbb1_5p bb1_5 cb5 bb1 vdd pmos_lvt l=21n nfin=2 $ two fins keep the msb's rc well under the driver's
Cbb1_5 bb1_5 vss {0.837f*cscale}
Nhb1p hb1 bb1 vdd vdd pmos_slvt l=21n nfin=1 $ restores the edge, slvt trips early on the slow fall
Nhb1n hb1 bb1 vss vss nmos_lvt l=21n nfin=1 $ restores the edge for the next weak driver

* clkb chain, bank 2
Nib2p bb2 hb1 vdd vdd pmos_slvt l=21n nfin=3 $ untimed pull-up, back at vdd within the pulse gap at ss
Nib2n bb2 hb1 vss vss nmos_lvt l=21n nfin=1 $ one fin, the weak drive sets the delay per fF
Cbb2_0 bb2 bb2_0 {0.0777f*cscale}
Nsbb2_0 bb2_0 c0 vss vss nmos_lvt l=21n nfin=1 $ plate swings under 0.35 v while off
Cbb2_1 bb2 bb2_1 {0.1219f*cscale}
Nsbb2_1 bb2_1 c1 vss vss nmos_lvt l=21n nfin=1 $ plate swings under 0.35 v while off
Cbb2_2 bb2 bb2_2 {0.2003f*cscale}
Nsbb2_2 bb2_2 c2 vss vss nmos_lvt l=21n nfin=1 $ plate swings under 0.35 v while off
Nsbb2_3n bb2_3 c3 bb2 vss nmos_lvt l=21n nfin=1 $ pass gate, the plate stays still while off
Nsbb2_3p bb2_3 cb3 bb2 vdd pmos_lvt l=21n nfin=1 $ pass gate, the plate stays still while off
Cbb2_3 bb2_3 vss {0.0465f*cscale}
Nsbb2_4n bb2_4 c4 bb2 vss nmos_lvt l=21n nfin=1 $ pass gate, the plate stays still while off
Nsbb2_4p bb2_4 cb4 bb2 vdd pmos_lvt l=21n nfin=1 $ pass gate, the plate stays still while off
Cbb2_4 bb2_4 vss {0.3733f*cscale}
Nsbb2_5n bb2_5 c5 bb2 vss nmos_lvt l=21n nfin=2 $ two fins keep the msb's rc well under the driver's
Nsbb2_5p bb2_5 cb5 bb2 vdd pmos_lvt l=21n nfin=2 $ two fins keep the msb's rc well under the driver's
Cbb2_5 bb2_5 vss {0.837f*cscale}
Nhb2p hb2 bb2 vdd vdd pmos_slvt l=21n nfin=1 $ restores the edge, slvt trips early on the slow fall
Nhb2n hb2 bb2 vss vss nmos_lvt l=21n nfin=1 $ restores the edge for the next weak driver

* clkb chain, bank 3
Nib3p bb3 hb2 vdd vdd pmos_slvt l=21n nfin=3 $ untimed pull-up, back at vdd within the pulse gap at ss
Nib3n bb3 hb2 vss vss nmos_lvt l=21n nfin=1 $ one fin, the weak drive sets the delay per fF
Cbb3_0 bb3 bb3_0 {0.0777f*cscale}
Nsbb3_0 bb3_0 c0 vss vss nmos_lvt l=21n nfin=1 $ plate swings under 0.35 v while off
Cbb3_1 bb3 bb3_1 {0.1219f*cscale}
Nsbb3_1 bb3_1 c1 vss vss nmos_lvt l=21n nfin=1 $ plate swings under 0.35 v while off
Cbb3_2 bb3 bb3_2 {0.2003f*cscale}
Nsbb3_2 bb3_2 c2 vss vss nmos_lvt l=21n nfin=1 $ plate swings under 0.35 v while off
Nsbb3_3n bb3_3 c3 bb3 vss nmos_lvt l=21n nfin=1 $ pass gate, the plate stays still while off
Nsbb3_3p bb3_3 cb3 bb3 vdd pmos_lvt l=21n nfin=1 $ pass gate, the plate stays still while off
Cbb3_3 bb3_3 vss {0.0465f*cscale}
Nsbb3_4n bb3_4 c4 bb3 vss nmos_lvt l=21n nfin=1 $ pass gate, the plate stays still while off
Nsbb3_4p bb3_4 cb4 bb3 vdd pmos_lvt l=21n nfin=1 $ pass gate, the plate stays still while off
Cbb3_4 bb3_4 vss {0.3733f*cscale}
Nsbb3_5n bb3_5 c5 bb3 vss nmos_lvt l=21n nfin=2 $ two fins keep the msb's rc well under the driver's
Nsbb3_5p bb3_5 cb5 bb3 vdd pmos_lvt l=21n nfin=2 $ two fins keep the msb's rc well under the driver's
Cbb3_5 bb3_5 vss {0.837f*cscale}

* clkb driver
Ndbp clkb bb3 vdd vdd pmos_slvt l=21n nfin=4 $ timed edge, same as the clk driver
Ndbn clkb bb3 vss vss nmos_lvt l=21n nfin=4 $ same as the clk driver

* clkb load
* clk and clkb do not switch together, so they are not cross-coupled. clkb carries
* three fins for the rlatch and div4 inputs that only clk drives, and three more that
* cancel the input split's skew at ss
Nmbp dum clkb vdd vdd pmos_lvt l=21n nfin=6 $ dummy load, see above
Nmbn dum clkb vss vss nmos_lvt l=21n nfin=6 $ dummy load, see above

Cw_cb3 cb3 vss {0.15f*wscale*cscale}
Cw_cb4 cb4 vss {0.15f*wscale*cscale}
Cw_cb5 cb5 vss {0.15f*wscale*cscale}
Cw_ia ia vss {0.15f*wscale*cscale}
Cw_ib ib vss {0.15f*wscale*cscale}
Cw_da0 da0 vss {0.15f*wscale*cscale}
Cw_da1 da1 vss {0.15f*wscale*cscale}
Cw_da2 da2 vss {0.15f*wscale*cscale}
Cw_da3 da3 vss {0.15f*wscale*cscale}
Cw_da4 da4 vss {0.15f*wscale*cscale}
Cw_da5 da5 vss {0.15f*wscale*cscale}
Cw_da6 da6 vss {0.15f*wscale*cscale}
Cw_da7 da7 vss {0.15f*wscale*cscale}
Cw_da7_u da7_u vss {0.15f*wscale*cscale}
Cw_xa xa vss {0.15f*wscale*cscale}
Cw_xas xas vss {0.15f*wscale*cscale}
Cw_ba1 ba1 vss {0.15f*wscale*cscale}
Cw_ba1_0 ba1_0 vss {0.15f*wscale*cscale}
Cw_ba1_1 ba1_1 vss {0.15f*wscale*cscale}
Cw_ba1_2 ba1_2 vss {0.15f*wscale*cscale}
Cw_ba1_3 ba1_3 vss {0.15f*wscale*cscale}
Cw_ba1_4 ba1_4 vss {0.15f*wscale*cscale}
Cw_ba1_5 ba1_5 vss {0.15f*wscale*cscale}
Cw_ha1 ha1 vss {0.15f*wscale*cscale}
Cw_ba2 ba2 vss {0.15f*wscale*cscale}
Cw_ba2_0 ba2_0 vss {0.15f*wscale*cscale}
Cw_ba2_1 ba2_1 vss {0.15f*wscale*cscale}
Cw_ba2_2 ba2_2 vss {0.15f*wscale*cscale}
Cw_ba2_3 ba2_3 vss {0.15f*wscale*cscale}
Cw_ba2_4 ba2_4 vss {0.15f*wscale*cscale}
Cw_ba2_5 ba2_5 vss {0.15f*wscale*cscale}
Cw_ha2 ha2 vss {0.15f*wscale*cscale}
Cw_ba3 ba3 vss {0.15f*wscale*cscale}
Cw_ba3_0 ba3_0 vss {0.15f*wscale*cscale}
Cw_ba3_1 ba3_1 vss {0.15f*wscale*cscale}
Cw_ba3_2 ba3_2 vss {0.15f*wscale*cscale}
Cw_ba3_3 ba3_3 vss {0.15f*wscale*cscale}
Cw_ba3_4 ba3_4 vss {0.15f*wscale*cscale}
Cw_ba3_5 ba3_5 vss {0.15f*wscale*cscale}
Cw_db0 db0 vss {0.15f*wscale*cscale}
Cw_db1 db1 vss {0.15f*wscale*cscale}
Cw_db2 db2 vss {0.15f*wscale*cscale}
Cw_db3 db3 vss {0.15f*wscale*cscale}
Cw_xb xb vss {0.15f*wscale*cscale}
Cw_xbs xbs vss {0.15f*wscale*cscale}
Cw_bb1 bb1 vss {0.15f*wscale*cscale}
Cw_bb1_0 bb1_0 vss {0.15f*wscale*cscale}
Cw_bb1_1 bb1_1 vss {0.15f*wscale*cscale}
Cw_bb1_2 bb1_2 vss {0.15f*wscale*cscale}
Cw_bb1_3 bb1_3 vss {0.15f*wscale*cscale}
Cw_bb1_4 bb1_4 vss {0.15f*wscale*cscale}
Cw_bb1_5 bb1_5 vss {0.15f*wscale*cscale}
Cw_hb1 hb1 vss {0.15f*wscale*cscale}
Cw_bb2 bb2 vss {0.15f*wscale*cscale}
Cw_bb2_0 bb2_0 vss {0.15f*wscale*cscale}
Cw_bb2_1 bb2_1 vss {0.15f*wscale*cscale}
Cw_bb2_2 bb2_2 vss {0.15f*wscale*cscale}
Cw_bb2_3 bb2_3 vss {0.15f*wscale*cscale}
Cw_bb2_4 bb2_4 vss {0.15f*wscale*cscale}
Cw_bb2_5 bb2_5 vss {0.15f*wscale*cscale}
Cw_hb2 hb2 vss {0.15f*wscale*cscale}
Cw_bb3 bb3 vss {0.15f*wscale*cscale}
Cw_bb3_0 bb3_0 vss {0.15f*wscale*cscale}
Cw_bb3_1 bb3_1 vss {0.15f*wscale*cscale}
Cw_bb3_2 bb3_2 vss {0.15f*wscale*cscale}
Cw_bb3_3 bb3_3 vss {0.15f*wscale*cscale}
Cw_bb3_4 bb3_4 vss {0.15f*wscale*cscale}
Cw_bb3_5 bb3_5 vss {0.15f*wscale*cscale}
Cw_dum dum vss {0.15f*wscale*cscale}
Cw_clk clk vss {0.15f*wscale*cscale}
Cw_clkb clkb vss {0.15f*wscale*cscale}
.ends deskew
