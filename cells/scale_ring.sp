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

* divider clock
Nckp ckr fbn vdd vdd pmos_lvt l=21n nfin=2 $ low while the ring is off, a sharp clock for the first stage
Nckn ckr fbn vss vss nmos_lvt l=21n nfin=2 $ low while the ring is off, a sharp clock for the first stage

* divide by 16, four true single-phase toggle stages. the first toggles on the
* rising edge of ckr, each later one on the falling edge of the stage before.
* while ring_en is low every stage output is held high and every other node is
* driven, so ring_div is low and the first ring edge after the enable takes all
* four stages to zero

* the stages are dynamic, and a node floats for up to half its clock period, four
* ring periods in stage 4. driven alone at ss_105c they divide correctly up to a
* ring period of 4 ns, against 1.23 ns for the ring at code 255, and fail at 6 ns.
* ring_en is raised only with the gate shut, because a stopped ring with ring_en
* high lets the outputs drift

* stage 1, rising edge
Nx1p1 x1s q1 vdd vdd pmos_lvt l=21n nfin=1 $ input stage, minimum
Nx1p2 x1 ckr x1s vdd pmos_lvt l=21n nfin=1 $ input stage, clock next to x1 so a late input change can't share charge onto it
Nx1n x1 q1 vss vss nmos_lvt l=21n nfin=1 $ input stage, minimum
Ny1p y1 ckr vdd vdd pmos_lvt l=21n nfin=1 $ precharge while the clock is low, minimum
Ny1n1 y1 x1 y1s vss nmos_lvt l=21n nfin=1 $ evaluate, minimum
Ny1n2 y1s ckr vss vss nmos_lvt l=21n nfin=1 $ evaluate, minimum
Nq1p q1 y1 vdd vdd pmos_lvt l=21n nfin=1 $ output stage, minimum
Nq1n1 q1 ckr q1s vss nmos_lvt l=21n nfin=1 $ output stage, minimum
Nq1n2 q1s y1 vss vss nmos_lvt l=21n nfin=1 $ output stage, minimum
Nq1r q1 ring_en vdd vdd pmos_lvt l=21n nfin=1 $ holds q1 high while the ring is off, minimum

* stages 2 to 4, each on the falling edge of the stage before
Xt2 q1 q2 ring_en vdd vss scale_ring_stage
Xt3 q2 q3 ring_en vdd vss scale_ring_stage
Xt4 q3 q4 ring_en vdd vss scale_ring_stage

* output, low while the ring is off
Nop ring_div q4 vdd vdd pmos_lvt l=21n nfin=2 $ drives the wire to the controller's synchroniser
Non ring_div q4 vss vss nmos_lvt l=21n nfin=2 $ drives the wire to the controller's synchroniser

* wire load
Cw_openb openb vss {0.15f*wscale*cscale}
Cw_fbn fbn vss {0.15f*wscale*cscale}
Cw_fbs fbs vss {0.15f*wscale*cscale}
Cw_line_in line_in vss {0.15f*wscale*cscale}
Cw_lns lns vss {0.15f*wscale*cscale}
Cw_ckr ckr vss {0.15f*wscale*cscale}
Cw_x1s x1s vss {0.15f*wscale*cscale}
Cw_x1 x1 vss {0.15f*wscale*cscale}
Cw_y1 y1 vss {0.15f*wscale*cscale}
Cw_y1s y1s vss {0.15f*wscale*cscale}
Cw_q1 q1 vss {0.15f*wscale*cscale}
Cw_q1s q1s vss {0.15f*wscale*cscale}
Cw_q2 q2 vss {0.15f*wscale*cscale}
Cw_q3 q3 vss {0.15f*wscale*cscale}
Cw_q4 q4 vss {0.15f*wscale*cscale}
Cw_ring_div ring_div vss {0.15f*wscale*cscale}
.ends scale_ring

.subckt scale_ring_stage ck q ring_en vdd vss
Nxn1 xs q vss vss nmos_lvt l=21n nfin=1 $ input stage, minimum
Nxn2 x ck xs vss nmos_lvt l=21n nfin=1 $ input stage, clock next to x so a late input change can't share charge onto it
Nxp x q vdd vdd pmos_lvt l=21n nfin=1 $ input stage, minimum
Nyn y ck vss vss nmos_lvt l=21n nfin=1 $ discharge while the clock is high, minimum
Nyp1 ys ck vdd vdd pmos_lvt l=21n nfin=1 $ evaluate, minimum
Nyp2 y x ys vdd pmos_lvt l=21n nfin=1 $ evaluate, minimum
Nqn q y vss vss nmos_lvt l=21n nfin=1 $ output stage, minimum
Nqp1 qs y vdd vdd pmos_lvt l=21n nfin=1 $ output stage, minimum
Nqp2 q ck qs vdd pmos_lvt l=21n nfin=1 $ output stage, minimum
Nqr q ring_en vdd vdd pmos_lvt l=21n nfin=1 $ holds q high while the ring is off, minimum
Cw_xs xs vss {0.15f*wscale*cscale}
Cw_x x vss {0.15f*wscale*cscale}
Cw_y y vss {0.15f*wscale*cscale}
Cw_ys ys vss {0.15f*wscale*cscale}
Cw_qs qs vss {0.15f*wscale*cscale}
.ends scale_ring_stage
