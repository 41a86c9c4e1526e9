.subckt div4 ck rst ck2 ck2b ck1 ck1b vdd vss

* rst clears both stages at once, and it must fall while ck is low, so that
* the first rising edge of ck after it sets ck2 and the next rising edge of ck2 sets ck1

* 2 ghz stage, toggles on every rising edge of ck
Ncknp ckn ck vdd vdd pmos_lvt l=21n nfin=1 $ local clock, small load on clk
Ncknn ckn ck vss vss nmos_lvt l=21n nfin=1 $ local clock, small load on clk
Nckpp ckp ckn vdd vdd pmos_lvt l=21n nfin=1 $ local clock
Nckpn ckp ckn vss vss nmos_lvt l=21n nfin=1 $ local clock
Nf2in f2_m ckn ck2b vss nmos_lvt l=21n nfin=1 $ master pass gate, one fin is enough at 2 ghz
Nf2ip f2_m ckp ck2b vdd pmos_lvt l=21n nfin=1 $ master pass gate, one fin is enough at 2 ghz
Nf2ap f2_mb f2_m vdd vdd pmos_lvt l=21n nfin=1 $ master latch inverter
Nf2an f2_mb f2_m vss vss nmos_lvt l=21n nfin=1 $ master latch inverter
Nf2fp1 f2f_u f2_mb vdd vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nf2fp2 f2_m ckn f2f_u vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nf2fn2 f2_m ckp f2f_l vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nf2fn1 f2f_l f2_mb vss vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nf2tn f2_s ckp f2_mb vss nmos_lvt l=21n nfin=1 $ slave pass gate
Nf2tp f2_s ckn f2_mb vdd pmos_lvt l=21n nfin=1 $ slave pass gate
Nf2rpa f2r_x f2_s vdd vdd pmos_lvt l=21n nfin=2 $ slave output, cleared by rst, stacked pull-up doubled
Nf2rpb q2 rst f2r_x vdd pmos_lvt l=21n nfin=2 $ slave output, cleared by rst, stacked pull-up doubled
Nf2rna q2 f2_s vss vss nmos_lvt l=21n nfin=1 $ slave output, cleared by rst
Nf2rnb q2 rst vss vss nmos_lvt l=21n nfin=1 $ slave output, cleared by rst
Nf2gp1 f2g_u q2 vdd vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Nf2gp2 f2_s ckp f2g_u vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Nf2gn2 f2_s ckn f2g_l vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Nf2gn1 f2g_l q2 vss vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
No2bp ck2b q2 vdd vdd pmos_lvt l=21n nfin=2 $ drives two demux clock buffers and the toggle
No2bn ck2b q2 vss vss nmos_lvt l=21n nfin=2 $ drives two demux clock buffers and the toggle
No2p ck2 ck2b vdd vdd pmos_lvt l=21n nfin=2 $ drives two demux clock buffers
No2n ck2 ck2b vss vss nmos_lvt l=21n nfin=2 $ drives two demux clock buffers

* 1 ghz stage, toggles on every rising edge of ck2
Nhnp hn q2 vdd vdd pmos_lvt l=21n nfin=1 $ local clock of the second stage
Nhnn hn q2 vss vss nmos_lvt l=21n nfin=1 $ local clock of the second stage
Nhpp hp hn vdd vdd pmos_lvt l=21n nfin=1 $ local clock of the second stage
Nhpn hp hn vss vss nmos_lvt l=21n nfin=1 $ local clock of the second stage
Nf1in f1_m hn ck1b vss nmos_lvt l=21n nfin=1 $ master pass gate, one fin is enough at 2 ghz
Nf1ip f1_m hp ck1b vdd pmos_lvt l=21n nfin=1 $ master pass gate, one fin is enough at 2 ghz
Nf1ap f1_mb f1_m vdd vdd pmos_lvt l=21n nfin=1 $ master latch inverter
Nf1an f1_mb f1_m vss vss nmos_lvt l=21n nfin=1 $ master latch inverter
Nf1fp1 f1f_u f1_mb vdd vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nf1fp2 f1_m hn f1f_u vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nf1fn2 f1_m hp f1f_l vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nf1fn1 f1f_l f1_mb vss vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nf1tn f1_s hp f1_mb vss nmos_lvt l=21n nfin=1 $ slave pass gate
Nf1tp f1_s hn f1_mb vdd pmos_lvt l=21n nfin=1 $ slave pass gate
Nf1rpa f1r_x f1_s vdd vdd pmos_lvt l=21n nfin=2 $ slave output, cleared by rst, stacked pull-up doubled
Nf1rpb q1 rst f1r_x vdd pmos_lvt l=21n nfin=2 $ slave output, cleared by rst, stacked pull-up doubled
Nf1rna q1 f1_s vss vss nmos_lvt l=21n nfin=1 $ slave output, cleared by rst
Nf1rnb q1 rst vss vss nmos_lvt l=21n nfin=1 $ slave output, cleared by rst
Nf1gp1 f1g_u q1 vdd vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Nf1gp2 f1_s hp f1g_u vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Nf1gn2 f1_s hn f1g_l vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Nf1gn1 f1g_l q1 vss vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
No1bp ck1b q1 vdd vdd pmos_lvt l=21n nfin=2 $ word clock complement and toggle
No1bn ck1b q1 vss vss nmos_lvt l=21n nfin=2 $ word clock complement and toggle
No1p ck1 ck1b vdd vdd pmos_lvt l=21n nfin=2 $ word clock to two demux and the fifo
No1n ck1 ck1b vss vss nmos_lvt l=21n nfin=2 $ word clock to two demux and the fifo

Cw_ckn ckn vss {0.15f*wscale*cscale}
Cw_ckp ckp vss {0.15f*wscale*cscale}
Cw_f2_m f2_m vss {0.15f*wscale*cscale}
Cw_ck2b ck2b vss {0.15f*wscale*cscale}
Cw_f2_mb f2_mb vss {0.15f*wscale*cscale}
Cw_f2f_u f2f_u vss {0.15f*wscale*cscale}
Cw_f2f_l f2f_l vss {0.15f*wscale*cscale}
Cw_f2_s f2_s vss {0.15f*wscale*cscale}
Cw_f2r_x f2r_x vss {0.15f*wscale*cscale}
Cw_q2 q2 vss {0.15f*wscale*cscale}
Cw_f2g_u f2g_u vss {0.15f*wscale*cscale}
Cw_f2g_l f2g_l vss {0.15f*wscale*cscale}
Cw_ck2 ck2 vss {0.15f*wscale*cscale}
Cw_hn hn vss {0.15f*wscale*cscale}
Cw_hp hp vss {0.15f*wscale*cscale}
Cw_f1_m f1_m vss {0.15f*wscale*cscale}
Cw_ck1b ck1b vss {0.15f*wscale*cscale}
Cw_f1_mb f1_mb vss {0.15f*wscale*cscale}
Cw_f1f_u f1f_u vss {0.15f*wscale*cscale}
Cw_f1f_l f1f_l vss {0.15f*wscale*cscale}
Cw_f1_s f1_s vss {0.15f*wscale*cscale}
Cw_f1r_x f1r_x vss {0.15f*wscale*cscale}
Cw_q1 q1 vss {0.15f*wscale*cscale}
Cw_f1g_u f1g_u vss {0.15f*wscale*cscale}
Cw_f1g_l f1g_l vss {0.15f*wscale*cscale}
Cw_ck1 ck1 vss {0.15f*wscale*cscale}
.ends div4
