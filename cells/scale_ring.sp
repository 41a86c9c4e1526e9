.subckt scale_ring open shut ring_en line_in ring_div vdd vss

* with ring_en high and the gate shut (open low) line_in follows shut, which is
* the replica line and deskew's inverted output, so the replica closes into a ring
* through both. with ring_en low line_in follows open and the divider is held clear

* input select, line_in = open or (ring_en and shut)
Nobp openb open vdd vdd pmos_lvt l=21n nfin=1 $ minimum, open also drives the gate's nand
Nobn openb open vss vss nmos_lvt l=21n nfin=1 $ minimum, open also drives the gate's nand
Nfbp1 fbn ring_en vdd vdd pmos_lvt l=21n nfin=1 $ ring only, minimum
Nfbp2 fbn shut vdd vdd pmos_lvt l=21n nfin=1 $ minimum, a light load on the divider clear
Nfbn1 fbn shut fbs vss nmos_lvt l=21n nfin=1 $ minimum, a light load on the divider clear
Nfbn2 fbs ring_en vss vss nmos_lvt l=21n nfin=1 $ ring only, minimum
Nlp1 line_in openb vdd vdd pmos_lvt l=21n nfin=1 $ mission rising edge, the line's first stage and its wire are a light load
Nlp2 line_in fbn vdd vdd pmos_lvt l=21n nfin=1 $ ring edge, same as the mission device
Nln1 line_in openb lns vss nmos_lvt l=21n nfin=2 $ mission device next to the output, a stack of two fins matches the rise
Nln2 lns fbn vss vss nmos_lvt l=21n nfin=2 $ static in mission mode, a stack of two fins matches the rise

* divider clock and clear
Nckp ckr fbn vdd vdd pmos_lvt l=21n nfin=2 $ low while the ring is off, drives the first stage's clock gates
Nckn ckr fbn vss vss nmos_lvt l=21n nfin=2 $ low while the ring is off, drives the first stage's clock gates
Nrsp rst ring_en vdd vdd pmos_lvt l=21n nfin=1 $ static, one nor input
Nrsn rst ring_en vss vss nmos_lvt l=21n nfin=1 $ static, one nor input

* divide by 16, four toggle stages, each on the rising edge of its clock. a stage's
* complement output clocks the next stage and feeds back into its own master.
* while ring_en is low every master reads low and the first slave is cleared, so
* every latch has one state, the output stays low and the first ring edge counts

* stage 1
Nc1p ckrb ckr vdd vdd pmos_lvt l=21n nfin=1 $ local clock complement, minimum
Nc1n ckrb ckr vss vss nmos_lvt l=21n nfin=1 $ local clock complement, minimum
Nm1n m1 ckrb qn1 vss nmos_lvt l=21n nfin=1 $ master pass gate, open while the clock is low
Nm1p m1 ckr qn1 vdd pmos_lvt l=21n nfin=1 $ master pass gate, open while the clock is low
Ni1pa mb1 m1 vdd vdd pmos_lvt l=21n nfin=1 $ master nand with the enable, minimum
Ni1pb mb1 ring_en vdd vdd pmos_lvt l=21n nfin=1 $ master nand with the enable, minimum
Ni1na mb1 m1 mx1 vss nmos_lvt l=21n nfin=2 $ master nand with the enable, stacked pull-down doubled
Ni1nb mx1 ring_en vss vss nmos_lvt l=21n nfin=2 $ master nand with the enable, stacked pull-down doubled
Nf1p1 f1u mb1 vdd vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nf1p2 m1 ckrb f1u vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nf1n2 m1 ckr f1l vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nf1n1 f1l mb1 vss vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Ns1n s1 ckr mb1 vss nmos_lvt l=21n nfin=1 $ slave pass gate, open while the clock is high
Ns1p s1 ckrb mb1 vdd pmos_lvt l=21n nfin=1 $ slave pass gate, open while the clock is high
Nq1pa q1x s1 vdd vdd pmos_lvt l=21n nfin=2 $ slave nor with the clear, stacked pull-up doubled
Nq1pb q1 rst q1x vdd pmos_lvt l=21n nfin=2 $ slave nor with the clear, stacked pull-up doubled
Nq1na q1 s1 vss vss nmos_lvt l=21n nfin=1 $ slave nor with the clear, minimum
Nq1nb q1 rst vss vss nmos_lvt l=21n nfin=1 $ slave nor with the clear, minimum
Ng1p1 g1u q1 vdd vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Ng1p2 s1 ckr g1u vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Ng1n2 s1 ckrb g1l vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Ng1n1 g1l q1 vss vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Nn1p qn1 q1 vdd vdd pmos_lvt l=21n nfin=1 $ complement, the master's input and the next stage's clock
Nn1n qn1 q1 vss vss nmos_lvt l=21n nfin=1 $ complement, the master's input and the next stage's clock

* stage 2
Nc2p ck2b qn1 vdd vdd pmos_lvt l=21n nfin=1 $ local clock complement, minimum
Nc2n ck2b qn1 vss vss nmos_lvt l=21n nfin=1 $ local clock complement, minimum
Nm2n m2 ck2b qn2 vss nmos_lvt l=21n nfin=1 $ master pass gate, open while the clock is low
Nm2p m2 qn1 qn2 vdd pmos_lvt l=21n nfin=1 $ master pass gate, open while the clock is low
Ni2pa mb2 m2 vdd vdd pmos_lvt l=21n nfin=1 $ master nand with the enable, minimum
Ni2pb mb2 ring_en vdd vdd pmos_lvt l=21n nfin=1 $ master nand with the enable, minimum
Ni2na mb2 m2 mx2 vss nmos_lvt l=21n nfin=2 $ master nand with the enable, stacked pull-down doubled
Ni2nb mx2 ring_en vss vss nmos_lvt l=21n nfin=2 $ master nand with the enable, stacked pull-down doubled
Nf2p1 f2u mb2 vdd vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nf2p2 m2 ck2b f2u vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nf2n2 m2 qn1 f2l vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nf2n1 f2l mb2 vss vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Ns2n s2 qn1 mb2 vss nmos_lvt l=21n nfin=1 $ slave pass gate, open while the clock is high
Ns2p s2 ck2b mb2 vdd pmos_lvt l=21n nfin=1 $ slave pass gate, open while the clock is high
Nq2p q2 s2 vdd vdd pmos_lvt l=21n nfin=1 $ slave inverter, minimum
Nq2n q2 s2 vss vss nmos_lvt l=21n nfin=1 $ slave inverter, minimum
Ng2p1 g2u q2 vdd vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Ng2p2 s2 qn1 g2u vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Ng2n2 s2 ck2b g2l vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Ng2n1 g2l q2 vss vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Nn2p qn2 q2 vdd vdd pmos_lvt l=21n nfin=1 $ complement, the master's input and the next stage's clock
Nn2n qn2 q2 vss vss nmos_lvt l=21n nfin=1 $ complement, the master's input and the next stage's clock

* stage 3
Nc3p ck3b qn2 vdd vdd pmos_lvt l=21n nfin=1 $ local clock complement, minimum
Nc3n ck3b qn2 vss vss nmos_lvt l=21n nfin=1 $ local clock complement, minimum
Nm3n m3 ck3b qn3 vss nmos_lvt l=21n nfin=1 $ master pass gate, open while the clock is low
Nm3p m3 qn2 qn3 vdd pmos_lvt l=21n nfin=1 $ master pass gate, open while the clock is low
Ni3pa mb3 m3 vdd vdd pmos_lvt l=21n nfin=1 $ master nand with the enable, minimum
Ni3pb mb3 ring_en vdd vdd pmos_lvt l=21n nfin=1 $ master nand with the enable, minimum
Ni3na mb3 m3 mx3 vss nmos_lvt l=21n nfin=2 $ master nand with the enable, stacked pull-down doubled
Ni3nb mx3 ring_en vss vss nmos_lvt l=21n nfin=2 $ master nand with the enable, stacked pull-down doubled
Nf3p1 f3u mb3 vdd vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nf3p2 m3 ck3b f3u vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nf3n2 m3 qn2 f3l vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nf3n1 f3l mb3 vss vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Ns3n s3 qn2 mb3 vss nmos_lvt l=21n nfin=1 $ slave pass gate, open while the clock is high
Ns3p s3 ck3b mb3 vdd pmos_lvt l=21n nfin=1 $ slave pass gate, open while the clock is high
Nq3p q3 s3 vdd vdd pmos_lvt l=21n nfin=1 $ slave inverter, minimum
Nq3n q3 s3 vss vss nmos_lvt l=21n nfin=1 $ slave inverter, minimum
Ng3p1 g3u q3 vdd vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Ng3p2 s3 qn2 g3u vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Ng3n2 s3 ck3b g3l vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Ng3n1 g3l q3 vss vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Nn3p qn3 q3 vdd vdd pmos_lvt l=21n nfin=1 $ complement, the master's input and the next stage's clock
Nn3n qn3 q3 vss vss nmos_lvt l=21n nfin=1 $ complement, the master's input and the next stage's clock

* stage 4
Nc4p ck4b qn3 vdd vdd pmos_lvt l=21n nfin=1 $ local clock complement, minimum
Nc4n ck4b qn3 vss vss nmos_lvt l=21n nfin=1 $ local clock complement, minimum
Nm4n m4 ck4b qn4 vss nmos_lvt l=21n nfin=1 $ master pass gate, open while the clock is low
Nm4p m4 qn3 qn4 vdd pmos_lvt l=21n nfin=1 $ master pass gate, open while the clock is low
Ni4pa mb4 m4 vdd vdd pmos_lvt l=21n nfin=1 $ master nand with the enable, minimum
Ni4pb mb4 ring_en vdd vdd pmos_lvt l=21n nfin=1 $ master nand with the enable, minimum
Ni4na mb4 m4 mx4 vss nmos_lvt l=21n nfin=2 $ master nand with the enable, stacked pull-down doubled
Ni4nb mx4 ring_en vss vss nmos_lvt l=21n nfin=2 $ master nand with the enable, stacked pull-down doubled
Nf4p1 f4u mb4 vdd vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nf4p2 m4 ck4b f4u vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nf4n2 m4 qn3 f4l vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nf4n1 f4l mb4 vss vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Ns4n s4 qn3 mb4 vss nmos_lvt l=21n nfin=1 $ slave pass gate, open while the clock is high
Ns4p s4 ck4b mb4 vdd pmos_lvt l=21n nfin=1 $ slave pass gate, open while the clock is high
Nq4p q4 s4 vdd vdd pmos_lvt l=21n nfin=1 $ slave inverter, minimum
Nq4n q4 s4 vss vss nmos_lvt l=21n nfin=1 $ slave inverter, minimum
Ng4p1 g4u q4 vdd vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Ng4p2 s4 qn3 g4u vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Ng4n2 s4 ck4b g4l vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Ng4n1 g4l q4 vss vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Nn4p qn4 q4 vdd vdd pmos_lvt l=21n nfin=1 $ complement, the master's input and the output buffer
Nn4n qn4 q4 vss vss nmos_lvt l=21n nfin=1 $ complement, the master's input and the output buffer

* output, low while the ring is off
Nop ring_div qn4 vdd vdd pmos_lvt l=21n nfin=2 $ drives the wire to the controller's synchroniser
Non ring_div qn4 vss vss nmos_lvt l=21n nfin=2 $ drives the wire to the controller's synchroniser

* wire load
Cw_openb openb vss {0.15f*wscale*cscale}
Cw_fbn fbn vss {0.15f*wscale*cscale}
Cw_fbs fbs vss {0.15f*wscale*cscale}
Cw_line_in line_in vss {0.15f*wscale*cscale}
Cw_lns lns vss {0.15f*wscale*cscale}
Cw_ckr ckr vss {0.15f*wscale*cscale}
Cw_rst rst vss {0.15f*wscale*cscale}
Cw_ckrb ckrb vss {0.15f*wscale*cscale}
Cw_m1 m1 vss {0.15f*wscale*cscale}
Cw_mb1 mb1 vss {0.15f*wscale*cscale}
Cw_mx1 mx1 vss {0.15f*wscale*cscale}
Cw_f1u f1u vss {0.15f*wscale*cscale}
Cw_f1l f1l vss {0.15f*wscale*cscale}
Cw_s1 s1 vss {0.15f*wscale*cscale}
Cw_q1x q1x vss {0.15f*wscale*cscale}
Cw_q1 q1 vss {0.15f*wscale*cscale}
Cw_g1u g1u vss {0.15f*wscale*cscale}
Cw_g1l g1l vss {0.15f*wscale*cscale}
Cw_qn1 qn1 vss {0.15f*wscale*cscale}
Cw_ck2b ck2b vss {0.15f*wscale*cscale}
Cw_m2 m2 vss {0.15f*wscale*cscale}
Cw_mb2 mb2 vss {0.15f*wscale*cscale}
Cw_mx2 mx2 vss {0.15f*wscale*cscale}
Cw_f2u f2u vss {0.15f*wscale*cscale}
Cw_f2l f2l vss {0.15f*wscale*cscale}
Cw_s2 s2 vss {0.15f*wscale*cscale}
Cw_q2 q2 vss {0.15f*wscale*cscale}
Cw_g2u g2u vss {0.15f*wscale*cscale}
Cw_g2l g2l vss {0.15f*wscale*cscale}
Cw_qn2 qn2 vss {0.15f*wscale*cscale}
Cw_ck3b ck3b vss {0.15f*wscale*cscale}
Cw_m3 m3 vss {0.15f*wscale*cscale}
Cw_mb3 mb3 vss {0.15f*wscale*cscale}
Cw_mx3 mx3 vss {0.15f*wscale*cscale}
Cw_f3u f3u vss {0.15f*wscale*cscale}
Cw_f3l f3l vss {0.15f*wscale*cscale}
Cw_s3 s3 vss {0.15f*wscale*cscale}
Cw_q3 q3 vss {0.15f*wscale*cscale}
Cw_g3u g3u vss {0.15f*wscale*cscale}
Cw_g3l g3l vss {0.15f*wscale*cscale}
Cw_qn3 qn3 vss {0.15f*wscale*cscale}
Cw_ck4b ck4b vss {0.15f*wscale*cscale}
Cw_m4 m4 vss {0.15f*wscale*cscale}
Cw_mb4 mb4 vss {0.15f*wscale*cscale}
Cw_mx4 mx4 vss {0.15f*wscale*cscale}
Cw_f4u f4u vss {0.15f*wscale*cscale}
Cw_f4l f4l vss {0.15f*wscale*cscale}
Cw_s4 s4 vss {0.15f*wscale*cscale}
Cw_q4 q4 vss {0.15f*wscale*cscale}
Cw_g4u g4u vss {0.15f*wscale*cscale}
Cw_g4l g4l vss {0.15f*wscale*cscale}
Cw_qn4 qn4 vss {0.15f*wscale*cscale}
Cw_ring_div ring_div vss {0.15f*wscale*cscale}
.ends scale_ring
