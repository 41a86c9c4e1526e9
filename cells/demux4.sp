.subckt demux4 d ck2 ck2b ck1 q0 q1 q2 q3 vdd vss

* local clocks
Nanp an ck2 vdd vdd pmos_lvt l=21n nfin=1 $ local clock, one fin to keep the divider load light
Nann an ck2 vss vss nmos_lvt l=21n nfin=1 $ local clock, one fin to keep the divider load light
Napp ap an vdd vdd pmos_lvt l=21n nfin=2 $ local clock, fans out to the flops
Napn ap an vss vss nmos_lvt l=21n nfin=2 $ local clock, fans out to the flops
Nbnp bn ck2b vdd vdd pmos_lvt l=21n nfin=1 $ local clock, one fin to keep the divider load light
Nbnn bn ck2b vss vss nmos_lvt l=21n nfin=1 $ local clock, one fin to keep the divider load light
Nbpp bp bn vdd vdd pmos_lvt l=21n nfin=2 $ local clock, fans out to the flops
Nbpn bp bn vss vss nmos_lvt l=21n nfin=2 $ local clock, fans out to the flops
Nwnp wn ck1 vdd vdd pmos_lvt l=21n nfin=1 $ local clock, one fin to keep the divider load light
Nwnn wn ck1 vss vss nmos_lvt l=21n nfin=1 $ local clock, one fin to keep the divider load light
Nwpp wp wn vdd vdd pmos_lvt l=21n nfin=2 $ local clock, fans out to the flops
Nwpn wp wn vss vss nmos_lvt l=21n nfin=2 $ local clock, fans out to the flops

* 1:2, on the rising edges of ck2 and ck2b
Nfein fe_m an d vss nmos_lvt l=21n nfin=1 $ master pass gate, one fin is enough at 2 ghz
Nfeip fe_m ap d vdd pmos_lvt l=21n nfin=1 $ master pass gate, one fin is enough at 2 ghz
Nfeap fe_mb fe_m vdd vdd pmos_lvt l=21n nfin=1 $ master latch inverter
Nfean fe_mb fe_m vss vss nmos_lvt l=21n nfin=1 $ master latch inverter
Nfefp1 fef_u fe_mb vdd vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nfefp2 fe_m an fef_u vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nfefn2 fe_m ap fef_l vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nfefn1 fef_l fe_mb vss vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nfetn fe_s ap fe_mb vss nmos_lvt l=21n nfin=1 $ slave pass gate
Nfetp fe_s an fe_mb vdd pmos_lvt l=21n nfin=1 $ slave pass gate
Nfebp e fe_s vdd vdd pmos_lvt l=21n nfin=1 $ slave output, drives the next flop
Nfebn e fe_s vss vss nmos_lvt l=21n nfin=1 $ slave output, drives the next flop
Nfegp1 feg_u e vdd vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Nfegp2 fe_s ap feg_u vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Nfegn2 fe_s an feg_l vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Nfegn1 feg_l e vss vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Nfoin fo_m bn d vss nmos_lvt l=21n nfin=1 $ master pass gate, one fin is enough at 2 ghz
Nfoip fo_m bp d vdd pmos_lvt l=21n nfin=1 $ master pass gate, one fin is enough at 2 ghz
Nfoap fo_mb fo_m vdd vdd pmos_lvt l=21n nfin=1 $ master latch inverter
Nfoan fo_mb fo_m vss vss nmos_lvt l=21n nfin=1 $ master latch inverter
Nfofp1 fof_u fo_mb vdd vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nfofp2 fo_m bn fof_u vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nfofn2 fo_m bp fof_l vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nfofn1 fof_l fo_mb vss vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nfotn fo_s bp fo_mb vss nmos_lvt l=21n nfin=1 $ slave pass gate
Nfotp fo_s bn fo_mb vdd pmos_lvt l=21n nfin=1 $ slave pass gate
Nfobp o fo_s vdd vdd pmos_lvt l=21n nfin=1 $ slave output, drives the next flop
Nfobn o fo_s vss vss nmos_lvt l=21n nfin=1 $ slave output, drives the next flop
Nfogp1 fog_u o vdd vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Nfogp2 fo_s bp fog_u vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Nfogn2 fo_s bn fog_l vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Nfogn1 fog_l o vss vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Nfrin fr_m bn e vss nmos_lvt l=21n nfin=1 $ master pass gate, one fin is enough at 2 ghz
Nfrip fr_m bp e vdd pmos_lvt l=21n nfin=1 $ master pass gate, one fin is enough at 2 ghz
Nfrap fr_mb fr_m vdd vdd pmos_lvt l=21n nfin=1 $ master latch inverter
Nfran fr_mb fr_m vss vss nmos_lvt l=21n nfin=1 $ master latch inverter
Nfrfp1 frf_u fr_mb vdd vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nfrfp2 fr_m bn frf_u vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nfrfn2 fr_m bp frf_l vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nfrfn1 frf_l fr_mb vss vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nfrtn fr_s bp fr_mb vss nmos_lvt l=21n nfin=1 $ slave pass gate
Nfrtp fr_s bn fr_mb vdd pmos_lvt l=21n nfin=1 $ slave pass gate
Nfrbp er fr_s vdd vdd pmos_lvt l=21n nfin=1 $ slave output, drives the next flop
Nfrbn er fr_s vss vss nmos_lvt l=21n nfin=1 $ slave output, drives the next flop
Nfrgp1 frg_u er vdd vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Nfrgp2 fr_s bp frg_u vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Nfrgn2 fr_s bn frg_l vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Nfrgn1 frg_l er vss vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent

* 2:4, pairs taken on the falling and the rising edge of ck1
* the flops on the falling edge of ck1 swap the local phases
Npa0in pa0_m wp er vss nmos_lvt l=21n nfin=1 $ master pass gate, one fin is enough at 2 ghz
Npa0ip pa0_m wn er vdd pmos_lvt l=21n nfin=1 $ master pass gate, one fin is enough at 2 ghz
Npa0ap pa0_mb pa0_m vdd vdd pmos_lvt l=21n nfin=1 $ master latch inverter
Npa0an pa0_mb pa0_m vss vss nmos_lvt l=21n nfin=1 $ master latch inverter
Npa0fp1 pa0f_u pa0_mb vdd vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Npa0fp2 pa0_m wp pa0f_u vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Npa0fn2 pa0_m wn pa0f_l vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Npa0fn1 pa0f_l pa0_mb vss vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Npa0tn pa0_s wn pa0_mb vss nmos_lvt l=21n nfin=1 $ slave pass gate
Npa0tp pa0_s wp pa0_mb vdd pmos_lvt l=21n nfin=1 $ slave pass gate
Npa0bp a0 pa0_s vdd vdd pmos_lvt l=21n nfin=1 $ slave output, drives the next flop
Npa0bn a0 pa0_s vss vss nmos_lvt l=21n nfin=1 $ slave output, drives the next flop
Npa0gp1 pa0g_u a0 vdd vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Npa0gp2 pa0_s wn pa0g_u vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Npa0gn2 pa0_s wp pa0g_l vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Npa0gn1 pa0g_l a0 vss vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Npa1in pa1_m wp o vss nmos_lvt l=21n nfin=1 $ master pass gate, one fin is enough at 2 ghz
Npa1ip pa1_m wn o vdd pmos_lvt l=21n nfin=1 $ master pass gate, one fin is enough at 2 ghz
Npa1ap pa1_mb pa1_m vdd vdd pmos_lvt l=21n nfin=1 $ master latch inverter
Npa1an pa1_mb pa1_m vss vss nmos_lvt l=21n nfin=1 $ master latch inverter
Npa1fp1 pa1f_u pa1_mb vdd vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Npa1fp2 pa1_m wp pa1f_u vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Npa1fn2 pa1_m wn pa1f_l vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Npa1fn1 pa1f_l pa1_mb vss vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Npa1tn pa1_s wn pa1_mb vss nmos_lvt l=21n nfin=1 $ slave pass gate
Npa1tp pa1_s wp pa1_mb vdd pmos_lvt l=21n nfin=1 $ slave pass gate
Npa1bp a1 pa1_s vdd vdd pmos_lvt l=21n nfin=1 $ slave output, drives the next flop
Npa1bn a1 pa1_s vss vss nmos_lvt l=21n nfin=1 $ slave output, drives the next flop
Npa1gp1 pa1g_u a1 vdd vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Npa1gp2 pa1_s wn pa1g_u vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Npa1gn2 pa1_s wp pa1g_l vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Npa1gn1 pa1g_l a1 vss vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Npb0in pb0_m wn er vss nmos_lvt l=21n nfin=1 $ master pass gate, one fin is enough at 2 ghz
Npb0ip pb0_m wp er vdd pmos_lvt l=21n nfin=1 $ master pass gate, one fin is enough at 2 ghz
Npb0ap pb0_mb pb0_m vdd vdd pmos_lvt l=21n nfin=1 $ master latch inverter
Npb0an pb0_mb pb0_m vss vss nmos_lvt l=21n nfin=1 $ master latch inverter
Npb0fp1 pb0f_u pb0_mb vdd vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Npb0fp2 pb0_m wn pb0f_u vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Npb0fn2 pb0_m wp pb0f_l vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Npb0fn1 pb0f_l pb0_mb vss vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Npb0tn pb0_s wp pb0_mb vss nmos_lvt l=21n nfin=1 $ slave pass gate
Npb0tp pb0_s wn pb0_mb vdd pmos_lvt l=21n nfin=1 $ slave pass gate
Npb0bp b0 pb0_s vdd vdd pmos_lvt l=21n nfin=1 $ slave output, drives the next flop
Npb0bn b0 pb0_s vss vss nmos_lvt l=21n nfin=1 $ slave output, drives the next flop
Npb0gp1 pb0g_u b0 vdd vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Npb0gp2 pb0_s wp pb0g_u vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Npb0gn2 pb0_s wn pb0g_l vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Npb0gn1 pb0g_l b0 vss vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Npb1in pb1_m wn o vss nmos_lvt l=21n nfin=1 $ master pass gate, one fin is enough at 2 ghz
Npb1ip pb1_m wp o vdd pmos_lvt l=21n nfin=1 $ master pass gate, one fin is enough at 2 ghz
Npb1ap pb1_mb pb1_m vdd vdd pmos_lvt l=21n nfin=1 $ master latch inverter
Npb1an pb1_mb pb1_m vss vss nmos_lvt l=21n nfin=1 $ master latch inverter
Npb1fp1 pb1f_u pb1_mb vdd vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Npb1fp2 pb1_m wn pb1f_u vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Npb1fn2 pb1_m wp pb1f_l vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Npb1fn1 pb1f_l pb1_mb vss vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Npb1tn pb1_s wp pb1_mb vss nmos_lvt l=21n nfin=1 $ slave pass gate
Npb1tp pb1_s wn pb1_mb vdd pmos_lvt l=21n nfin=1 $ slave pass gate
Npb1bp b1 pb1_s vdd vdd pmos_lvt l=21n nfin=1 $ slave output, drives the next flop
Npb1bn b1 pb1_s vss vss nmos_lvt l=21n nfin=1 $ slave output, drives the next flop
Npb1gp1 pb1g_u b1 vdd vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Npb1gp2 pb1_s wp pb1g_u vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Npb1gn2 pb1_s wn pb1g_l vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Npb1gn1 pb1g_l b1 vss vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent

* the word moves on the falling edge of ck1 and holds bits n to n+3 (q0 the
* earliest) until the next falling edge, so it is valid at the rising edge of
* ck1 in between, where the fifo takes it
Nq0in q0_m wp a0 vss nmos_lvt l=21n nfin=1 $ master pass gate, one fin is enough at 2 ghz
Nq0ip q0_m wn a0 vdd pmos_lvt l=21n nfin=1 $ master pass gate, one fin is enough at 2 ghz
Nq0ap q0_mb q0_m vdd vdd pmos_lvt l=21n nfin=1 $ master latch inverter
Nq0an q0_mb q0_m vss vss nmos_lvt l=21n nfin=1 $ master latch inverter
Nq0fp1 q0f_u q0_mb vdd vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nq0fp2 q0_m wp q0f_u vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nq0fn2 q0_m wn q0f_l vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nq0fn1 q0f_l q0_mb vss vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nq0tn q0_s wn q0_mb vss nmos_lvt l=21n nfin=1 $ slave pass gate
Nq0tp q0_s wp q0_mb vdd pmos_lvt l=21n nfin=1 $ slave pass gate
Nq0bp q0 q0_s vdd vdd pmos_lvt l=21n nfin=1 $ slave output, drives the next flop
Nq0bn q0 q0_s vss vss nmos_lvt l=21n nfin=1 $ slave output, drives the next flop
Nq0gp1 q0g_u q0 vdd vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Nq0gp2 q0_s wn q0g_u vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Nq0gn2 q0_s wp q0g_l vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Nq0gn1 q0g_l q0 vss vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Nq1in q1_m wp a1 vss nmos_lvt l=21n nfin=1 $ master pass gate, one fin is enough at 2 ghz
Nq1ip q1_m wn a1 vdd pmos_lvt l=21n nfin=1 $ master pass gate, one fin is enough at 2 ghz
Nq1ap q1_mb q1_m vdd vdd pmos_lvt l=21n nfin=1 $ master latch inverter
Nq1an q1_mb q1_m vss vss nmos_lvt l=21n nfin=1 $ master latch inverter
Nq1fp1 q1f_u q1_mb vdd vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nq1fp2 q1_m wp q1f_u vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nq1fn2 q1_m wn q1f_l vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nq1fn1 q1f_l q1_mb vss vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nq1tn q1_s wn q1_mb vss nmos_lvt l=21n nfin=1 $ slave pass gate
Nq1tp q1_s wp q1_mb vdd pmos_lvt l=21n nfin=1 $ slave pass gate
Nq1bp q1 q1_s vdd vdd pmos_lvt l=21n nfin=1 $ slave output, drives the next flop
Nq1bn q1 q1_s vss vss nmos_lvt l=21n nfin=1 $ slave output, drives the next flop
Nq1gp1 q1g_u q1 vdd vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Nq1gp2 q1_s wn q1g_u vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Nq1gn2 q1_s wp q1g_l vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Nq1gn1 q1g_l q1 vss vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Nq2in q2_m wp b0 vss nmos_lvt l=21n nfin=1 $ master pass gate, one fin is enough at 2 ghz
Nq2ip q2_m wn b0 vdd pmos_lvt l=21n nfin=1 $ master pass gate, one fin is enough at 2 ghz
Nq2ap q2_mb q2_m vdd vdd pmos_lvt l=21n nfin=1 $ master latch inverter
Nq2an q2_mb q2_m vss vss nmos_lvt l=21n nfin=1 $ master latch inverter
Nq2fp1 q2f_u q2_mb vdd vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nq2fp2 q2_m wp q2f_u vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nq2fn2 q2_m wn q2f_l vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nq2fn1 q2f_l q2_mb vss vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nq2tn q2_s wn q2_mb vss nmos_lvt l=21n nfin=1 $ slave pass gate
Nq2tp q2_s wp q2_mb vdd pmos_lvt l=21n nfin=1 $ slave pass gate
Nq2bp q2 q2_s vdd vdd pmos_lvt l=21n nfin=1 $ slave output, drives the next flop
Nq2bn q2 q2_s vss vss nmos_lvt l=21n nfin=1 $ slave output, drives the next flop
Nq2gp1 q2g_u q2 vdd vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Nq2gp2 q2_s wn q2g_u vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Nq2gn2 q2_s wp q2g_l vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Nq2gn1 q2g_l q2 vss vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Nq3in q3_m wp b1 vss nmos_lvt l=21n nfin=1 $ master pass gate, one fin is enough at 2 ghz
Nq3ip q3_m wn b1 vdd pmos_lvt l=21n nfin=1 $ master pass gate, one fin is enough at 2 ghz
Nq3ap q3_mb q3_m vdd vdd pmos_lvt l=21n nfin=1 $ master latch inverter
Nq3an q3_mb q3_m vss vss nmos_lvt l=21n nfin=1 $ master latch inverter
Nq3fp1 q3f_u q3_mb vdd vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nq3fp2 q3_m wp q3f_u vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nq3fn2 q3_m wn q3f_l vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nq3fn1 q3f_l q3_mb vss vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Nq3tn q3_s wn q3_mb vss nmos_lvt l=21n nfin=1 $ slave pass gate
Nq3tp q3_s wp q3_mb vdd pmos_lvt l=21n nfin=1 $ slave pass gate
Nq3bp q3 q3_s vdd vdd pmos_lvt l=21n nfin=1 $ slave output, drives the next flop
Nq3bn q3 q3_s vss vss nmos_lvt l=21n nfin=1 $ slave output, drives the next flop
Nq3gp1 q3g_u q3 vdd vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Nq3gp2 q3_s wn q3g_u vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Nq3gn2 q3_s wp q3g_l vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Nq3gn1 q3g_l q3 vss vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent

Cw_an an vss {0.15f*wscale*cscale}
Cw_ap ap vss {0.15f*wscale*cscale}
Cw_bn bn vss {0.15f*wscale*cscale}
Cw_bp bp vss {0.15f*wscale*cscale}
Cw_wn wn vss {0.15f*wscale*cscale}
Cw_wp wp vss {0.15f*wscale*cscale}
Cw_fe_m fe_m vss {0.15f*wscale*cscale}
Cw_d d vss {0.15f*wscale*cscale}
Cw_fe_mb fe_mb vss {0.15f*wscale*cscale}
Cw_fef_u fef_u vss {0.15f*wscale*cscale}
Cw_fef_l fef_l vss {0.15f*wscale*cscale}
Cw_fe_s fe_s vss {0.15f*wscale*cscale}
Cw_e e vss {0.15f*wscale*cscale}
Cw_feg_u feg_u vss {0.15f*wscale*cscale}
Cw_feg_l feg_l vss {0.15f*wscale*cscale}
Cw_fo_m fo_m vss {0.15f*wscale*cscale}
Cw_fo_mb fo_mb vss {0.15f*wscale*cscale}
Cw_fof_u fof_u vss {0.15f*wscale*cscale}
Cw_fof_l fof_l vss {0.15f*wscale*cscale}
Cw_fo_s fo_s vss {0.15f*wscale*cscale}
Cw_o o vss {0.15f*wscale*cscale}
Cw_fog_u fog_u vss {0.15f*wscale*cscale}
Cw_fog_l fog_l vss {0.15f*wscale*cscale}
Cw_fr_m fr_m vss {0.15f*wscale*cscale}
Cw_fr_mb fr_mb vss {0.15f*wscale*cscale}
Cw_frf_u frf_u vss {0.15f*wscale*cscale}
Cw_frf_l frf_l vss {0.15f*wscale*cscale}
Cw_fr_s fr_s vss {0.15f*wscale*cscale}
Cw_er er vss {0.15f*wscale*cscale}
Cw_frg_u frg_u vss {0.15f*wscale*cscale}
Cw_frg_l frg_l vss {0.15f*wscale*cscale}
Cw_pa0_m pa0_m vss {0.15f*wscale*cscale}
Cw_pa0_mb pa0_mb vss {0.15f*wscale*cscale}
Cw_pa0f_u pa0f_u vss {0.15f*wscale*cscale}
Cw_pa0f_l pa0f_l vss {0.15f*wscale*cscale}
Cw_pa0_s pa0_s vss {0.15f*wscale*cscale}
Cw_a0 a0 vss {0.15f*wscale*cscale}
Cw_pa0g_u pa0g_u vss {0.15f*wscale*cscale}
Cw_pa0g_l pa0g_l vss {0.15f*wscale*cscale}
Cw_pa1_m pa1_m vss {0.15f*wscale*cscale}
Cw_pa1_mb pa1_mb vss {0.15f*wscale*cscale}
Cw_pa1f_u pa1f_u vss {0.15f*wscale*cscale}
Cw_pa1f_l pa1f_l vss {0.15f*wscale*cscale}
Cw_pa1_s pa1_s vss {0.15f*wscale*cscale}
Cw_a1 a1 vss {0.15f*wscale*cscale}
Cw_pa1g_u pa1g_u vss {0.15f*wscale*cscale}
Cw_pa1g_l pa1g_l vss {0.15f*wscale*cscale}
Cw_pb0_m pb0_m vss {0.15f*wscale*cscale}
Cw_pb0_mb pb0_mb vss {0.15f*wscale*cscale}
Cw_pb0f_u pb0f_u vss {0.15f*wscale*cscale}
Cw_pb0f_l pb0f_l vss {0.15f*wscale*cscale}
Cw_pb0_s pb0_s vss {0.15f*wscale*cscale}
Cw_b0 b0 vss {0.15f*wscale*cscale}
Cw_pb0g_u pb0g_u vss {0.15f*wscale*cscale}
Cw_pb0g_l pb0g_l vss {0.15f*wscale*cscale}
Cw_pb1_m pb1_m vss {0.15f*wscale*cscale}
Cw_pb1_mb pb1_mb vss {0.15f*wscale*cscale}
Cw_pb1f_u pb1f_u vss {0.15f*wscale*cscale}
Cw_pb1f_l pb1f_l vss {0.15f*wscale*cscale}
Cw_pb1_s pb1_s vss {0.15f*wscale*cscale}
Cw_b1 b1 vss {0.15f*wscale*cscale}
Cw_pb1g_u pb1g_u vss {0.15f*wscale*cscale}
Cw_pb1g_l pb1g_l vss {0.15f*wscale*cscale}
Cw_q0_m q0_m vss {0.15f*wscale*cscale}
Cw_q0_mb q0_mb vss {0.15f*wscale*cscale}
Cw_q0f_u q0f_u vss {0.15f*wscale*cscale}
Cw_q0f_l q0f_l vss {0.15f*wscale*cscale}
Cw_q0_s q0_s vss {0.15f*wscale*cscale}
Cw_q0 q0 vss {0.15f*wscale*cscale}
Cw_q0g_u q0g_u vss {0.15f*wscale*cscale}
Cw_q0g_l q0g_l vss {0.15f*wscale*cscale}
Cw_q1_m q1_m vss {0.15f*wscale*cscale}
Cw_q1_mb q1_mb vss {0.15f*wscale*cscale}
Cw_q1f_u q1f_u vss {0.15f*wscale*cscale}
Cw_q1f_l q1f_l vss {0.15f*wscale*cscale}
Cw_q1_s q1_s vss {0.15f*wscale*cscale}
Cw_q1 q1 vss {0.15f*wscale*cscale}
Cw_q1g_u q1g_u vss {0.15f*wscale*cscale}
Cw_q1g_l q1g_l vss {0.15f*wscale*cscale}
Cw_q2_m q2_m vss {0.15f*wscale*cscale}
Cw_q2_mb q2_mb vss {0.15f*wscale*cscale}
Cw_q2f_u q2f_u vss {0.15f*wscale*cscale}
Cw_q2f_l q2f_l vss {0.15f*wscale*cscale}
Cw_q2_s q2_s vss {0.15f*wscale*cscale}
Cw_q2 q2 vss {0.15f*wscale*cscale}
Cw_q2g_u q2g_u vss {0.15f*wscale*cscale}
Cw_q2g_l q2g_l vss {0.15f*wscale*cscale}
Cw_q3_m q3_m vss {0.15f*wscale*cscale}
Cw_q3_mb q3_mb vss {0.15f*wscale*cscale}
Cw_q3f_u q3f_u vss {0.15f*wscale*cscale}
Cw_q3f_l q3f_l vss {0.15f*wscale*cscale}
Cw_q3_s q3_s vss {0.15f*wscale*cscale}
Cw_q3 q3 vss {0.15f*wscale*cscale}
Cw_q3g_u q3g_u vss {0.15f*wscale*cscale}
Cw_q3g_l q3g_l vss {0.15f*wscale*cscale}
.ends demux4
