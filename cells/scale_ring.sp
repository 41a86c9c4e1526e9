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

* stage 2, falling edge of q1
Nx2n1 x2s q2 vss vss nmos_lvt l=21n nfin=1 $ input stage, minimum
Nx2n2 x2 q1 x2s vss nmos_lvt l=21n nfin=1 $ input stage, clock next to x2 so a late input change can't share charge onto it
Nx2p x2 q2 vdd vdd pmos_lvt l=21n nfin=1 $ input stage, minimum
Ny2n y2 q1 vss vss nmos_lvt l=21n nfin=1 $ discharge while the clock is high, minimum
Ny2p1 y2s q1 vdd vdd pmos_lvt l=21n nfin=1 $ evaluate, minimum
Ny2p2 y2 x2 y2s vdd pmos_lvt l=21n nfin=1 $ evaluate, minimum
Nq2n q2 y2 vss vss nmos_lvt l=21n nfin=1 $ output stage, minimum
Nq2p1 q2s y2 vdd vdd pmos_lvt l=21n nfin=1 $ output stage, minimum
Nq2p2 q2 q1 q2s vdd pmos_lvt l=21n nfin=1 $ output stage, minimum
Nq2r q2 ring_en vdd vdd pmos_lvt l=21n nfin=1 $ holds q2 high while the ring is off, minimum

* stage 3, falling edge of q2
Nx3n1 x3s q3 vss vss nmos_lvt l=21n nfin=1 $ input stage, minimum
Nx3n2 x3 q2 x3s vss nmos_lvt l=21n nfin=1 $ input stage, clock next to x3 so a late input change can't share charge onto it
Nx3p x3 q3 vdd vdd pmos_lvt l=21n nfin=1 $ input stage, minimum
Ny3n y3 q2 vss vss nmos_lvt l=21n nfin=1 $ discharge while the clock is high, minimum
Ny3p1 y3s q2 vdd vdd pmos_lvt l=21n nfin=1 $ evaluate, minimum
Ny3p2 y3 x3 y3s vdd pmos_lvt l=21n nfin=1 $ evaluate, minimum
Nq3n q3 y3 vss vss nmos_lvt l=21n nfin=1 $ output stage, minimum
Nq3p1 q3s y3 vdd vdd pmos_lvt l=21n nfin=1 $ output stage, minimum
Nq3p2 q3 q2 q3s vdd pmos_lvt l=21n nfin=1 $ output stage, minimum
Nq3r q3 ring_en vdd vdd pmos_lvt l=21n nfin=1 $ holds q3 high while the ring is off, minimum

* stage 4, falling edge of q3
Nx4n1 x4s q4 vss vss nmos_lvt l=21n nfin=1 $ input stage, minimum
Nx4n2 x4 q3 x4s vss nmos_lvt l=21n nfin=1 $ input stage, clock next to x4 so a late input change can't share charge onto it
Nx4p x4 q4 vdd vdd pmos_lvt l=21n nfin=1 $ input stage, minimum
Ny4n y4 q3 vss vss nmos_lvt l=21n nfin=1 $ discharge while the clock is high, minimum
Ny4p1 y4s q3 vdd vdd pmos_lvt l=21n nfin=1 $ evaluate, minimum
Ny4p2 y4 x4 y4s vdd pmos_lvt l=21n nfin=1 $ evaluate, minimum
Nq4n q4 y4 vss vss nmos_lvt l=21n nfin=1 $ output stage, minimum
Nq4p1 q4s y4 vdd vdd pmos_lvt l=21n nfin=1 $ output stage, minimum
Nq4p2 q4 q3 q4s vdd pmos_lvt l=21n nfin=1 $ output stage, minimum
Nq4r q4 ring_en vdd vdd pmos_lvt l=21n nfin=1 $ holds q4 high while the ring is off, minimum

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
Cw_x2s x2s vss {0.15f*wscale*cscale}
Cw_x2 x2 vss {0.15f*wscale*cscale}
Cw_y2 y2 vss {0.15f*wscale*cscale}
Cw_y2s y2s vss {0.15f*wscale*cscale}
Cw_q2 q2 vss {0.15f*wscale*cscale}
Cw_q2s q2s vss {0.15f*wscale*cscale}
Cw_x3s x3s vss {0.15f*wscale*cscale}
Cw_x3 x3 vss {0.15f*wscale*cscale}
Cw_y3 y3 vss {0.15f*wscale*cscale}
Cw_y3s y3s vss {0.15f*wscale*cscale}
Cw_q3 q3 vss {0.15f*wscale*cscale}
Cw_q3s q3s vss {0.15f*wscale*cscale}
Cw_x4s x4s vss {0.15f*wscale*cscale}
Cw_x4 x4 vss {0.15f*wscale*cscale}
Cw_y4 y4 vss {0.15f*wscale*cscale}
Cw_y4s y4s vss {0.15f*wscale*cscale}
Cw_q4 q4 vss {0.15f*wscale*cscale}
Cw_q4s q4s vss {0.15f*wscale*cscale}
Cw_ring_div ring_div vss {0.15f*wscale*cscale}
.ends scale_ring
