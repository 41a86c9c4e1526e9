.subckt div4 ck rst ckd ckdb ck1 ck1b vdd vss

* a read burst of n strobe cycles gives ck n rising and n falling edges, and n
* must be 4k - 1 (15 for BL16, 23 for BL32, with 6 toggling preamble cycles).
* ck1 rises on the 3rd, 7th, 11th ... falling edge of ck after rst falls, half a
* period after every 4th shift of demux4, so a BL16 burst gives 4 words a bit
* and a BL32 burst 6, the last one on the burst's own last edge.
* rst must fall while ck is low. it clears the counter and ck1 and moves no
* clock, so every burst starts its words on the same edge.

* clock buffer, one gate load on ck
Ncknp ckn ck vdd vdd pmos_lvt l=21n nfin=1 $ same load on clk as one inverter
Ncknn ckn ck vss vss nmos_lvt l=21n nfin=1 $ same load on clk as one inverter
Nckmp ckm ckn vdd vdd pmos_lvt l=21n nfin=2 $ fanout of four
Nckmn ckm ckn vss vss nmos_lvt l=21n nfin=2 $ fanout of four
Nckbp ckdb ckm vdd vdd pmos_lvt l=21n nfin=4 $ eleven flops and the wire to both demux4
Nckbn ckdb ckm vss vss nmos_lvt l=21n nfin=4 $ eleven flops and the wire to both demux4
Nckdp ckd ckdb vdd vdd pmos_lvt l=21n nfin=4 $ eleven flops and the wire to both demux4
Nckdn ckd ckdb vss vss nmos_lvt l=21n nfin=4 $ eleven flops and the wire to both demux4

* counter bit a, on the rising edge of ckd, takes not b
Nbip nb qb vdd vdd pmos_lvt l=21n nfin=1 $ minimum size
Nbin nb qb vss vss nmos_lvt l=21n nfin=1 $ minimum size
Nain a_m ckdb nb vss nmos_lvt l=21n nfin=1 $ master pass gate
Naip a_m ckd nb vdd pmos_lvt l=21n nfin=1 $ master pass gate
Naap a_mb a_m vdd vdd pmos_lvt l=21n nfin=1 $ master latch inverter
Naan a_mb a_m vss vss nmos_lvt l=21n nfin=1 $ master latch inverter
Nafp1 af_u a_mb vdd vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nafp2 a_m ckdb af_u vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nafn2 a_m ckd af_l vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nafn1 af_l a_mb vss vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Natn a_s ckd a_mb vss nmos_lvt l=21n nfin=1 $ slave pass gate
Natp a_s ckdb a_mb vdd pmos_lvt l=21n nfin=1 $ slave pass gate
Narpa ar_x a_s vdd vdd pmos_lvt l=21n nfin=2 $ slave output, cleared by rst, stacked pull-up doubled
Narpb qa rst ar_x vdd pmos_lvt l=21n nfin=2 $ slave output, cleared by rst, stacked pull-up doubled
Narna qa a_s vss vss nmos_lvt l=21n nfin=1 $ slave output, cleared by rst
Narnb qa rst vss vss nmos_lvt l=21n nfin=1 $ slave output, cleared by rst
Nagp1 ag_u qa vdd vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Nagp2 a_s ckd ag_u vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Nagn2 a_s ckdb ag_l vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Nagn1 ag_l qa vss vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent

* counter bit b, on the rising edge of ckd, takes a
Nbnn b_m ckdb qa vss nmos_lvt l=21n nfin=1 $ master pass gate
Nbnp b_m ckd qa vdd pmos_lvt l=21n nfin=1 $ master pass gate
Nbap b_mb b_m vdd vdd pmos_lvt l=21n nfin=1 $ master latch inverter
Nban b_mb b_m vss vss nmos_lvt l=21n nfin=1 $ master latch inverter
Nbfp1 bf_u b_mb vdd vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nbfp2 b_m ckdb bf_u vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nbfn2 b_m ckd bf_l vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nbfn1 bf_l b_mb vss vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nbtn b_s ckd b_mb vss nmos_lvt l=21n nfin=1 $ slave pass gate
Nbtp b_s ckdb b_mb vdd pmos_lvt l=21n nfin=1 $ slave pass gate
Nbrpa br_x b_s vdd vdd pmos_lvt l=21n nfin=2 $ slave output, cleared by rst, stacked pull-up doubled
Nbrpb qb rst br_x vdd pmos_lvt l=21n nfin=2 $ slave output, cleared by rst, stacked pull-up doubled
Nbrna qb b_s vss vss nmos_lvt l=21n nfin=1 $ slave output, cleared by rst
Nbrnb qb rst vss vss nmos_lvt l=21n nfin=1 $ slave output, cleared by rst
Nbgp1 bg_u qb vdd vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Nbgp2 b_s ckd bg_u vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Nbgn2 b_s ckdb bg_l vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Nbgn1 bg_l qb vss vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent

* word clock, not a on the falling edge of ckd
* rst clears the master, because the slave is transparent while ck rests low
Nwin w_m ckd qa vss nmos_lvt l=21n nfin=1 $ master pass gate
Nwip w_m ckdb qa vdd pmos_lvt l=21n nfin=1 $ master pass gate
Nwrpa wr_x w_m vdd vdd pmos_lvt l=21n nfin=2 $ master latch nor, stacked pull-up doubled
Nwrpb w_mb rst wr_x vdd pmos_lvt l=21n nfin=2 $ master latch nor, stacked pull-up doubled
Nwrna w_mb w_m vss vss nmos_lvt l=21n nfin=1 $ master latch nor
Nwrnb w_mb rst vss vss nmos_lvt l=21n nfin=1 $ master latch nor
Nwfp1 wf_u w_mb vdd vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nwfp2 w_m ckd wf_u vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nwfn2 w_m ckdb wf_l vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nwfn1 wf_l w_mb vss vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nwtn w_s ckdb w_mb vss nmos_lvt l=21n nfin=1 $ slave pass gate
Nwtp w_s ckd w_mb vdd pmos_lvt l=21n nfin=1 $ slave pass gate
Nwop ck1b w_s vdd vdd pmos_lvt l=21n nfin=2 $ word clock complement, drives ck1
Nwon ck1b w_s vss vss nmos_lvt l=21n nfin=2 $ word clock complement, drives ck1
Nwgp1 wg_u ck1b vdd vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Nwgp2 w_s ckdb wg_u vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Nwgn2 w_s ckd wg_l vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Nwgn1 wg_l ck1b vss vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
No1p ck1 ck1b vdd vdd pmos_lvt l=21n nfin=2 $ word clock to the fifo
No1n ck1 ck1b vss vss nmos_lvt l=21n nfin=2 $ word clock to the fifo

Cw_ckn ckn vss {0.15f*wscale*cscale}
Cw_ckm ckm vss {0.15f*wscale*cscale}
Cw_ckdb ckdb vss {0.15f*wscale*cscale}
Cw_ckd ckd vss {0.15f*wscale*cscale}
Cw_nb nb vss {0.15f*wscale*cscale}
Cw_a_m a_m vss {0.15f*wscale*cscale}
Cw_a_mb a_mb vss {0.15f*wscale*cscale}
Cw_af_u af_u vss {0.15f*wscale*cscale}
Cw_af_l af_l vss {0.15f*wscale*cscale}
Cw_a_s a_s vss {0.15f*wscale*cscale}
Cw_ar_x ar_x vss {0.15f*wscale*cscale}
Cw_qa qa vss {0.15f*wscale*cscale}
Cw_ag_u ag_u vss {0.15f*wscale*cscale}
Cw_ag_l ag_l vss {0.15f*wscale*cscale}
Cw_b_m b_m vss {0.15f*wscale*cscale}
Cw_b_mb b_mb vss {0.15f*wscale*cscale}
Cw_bf_u bf_u vss {0.15f*wscale*cscale}
Cw_bf_l bf_l vss {0.15f*wscale*cscale}
Cw_b_s b_s vss {0.15f*wscale*cscale}
Cw_br_x br_x vss {0.15f*wscale*cscale}
Cw_qb qb vss {0.15f*wscale*cscale}
Cw_bg_u bg_u vss {0.15f*wscale*cscale}
Cw_bg_l bg_l vss {0.15f*wscale*cscale}
Cw_w_m w_m vss {0.15f*wscale*cscale}
Cw_wr_x wr_x vss {0.15f*wscale*cscale}
Cw_w_mb w_mb vss {0.15f*wscale*cscale}
Cw_wf_u wf_u vss {0.15f*wscale*cscale}
Cw_wf_l wf_l vss {0.15f*wscale*cscale}
Cw_w_s w_s vss {0.15f*wscale*cscale}
Cw_ck1b ck1b vss {0.15f*wscale*cscale}
Cw_wg_u wg_u vss {0.15f*wscale*cscale}
Cw_wg_l wg_l vss {0.15f*wscale*cscale}
Cw_ck1 ck1 vss {0.15f*wscale*cscale}
.ends div4
