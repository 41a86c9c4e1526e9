.subckt demux4 d ckd ckdb q0 q1 q2 q3 vdd vss

* shift register on ckd rising. a sample enters q3 on the rising edge after its
* decision, so at every rising edge of ck1 (see div4) q0 to q3 hold four
* consecutive samples, q0 the earliest. the outputs move on every shift and are
* read on ck1 rising only.
* in word 1 of a burst q0 and q1 still hold the previous burst's last two
* samples. then come 0 to 2 preamble samples, the data, and postamble samples to
* the end of the last word.
* slot registers loaded by one-hot enables would give the same words. the shift
* register needs no enables, so only ck1 depends on the divider's clear.

* stage 3, takes d
Ns3in s3_m ckdb d vss nmos_lvt l=21n nfin=1 $ master pass gate, one fin is enough at 4 gb/s
Ns3ip s3_m ckd d vdd pmos_lvt l=21n nfin=1 $ master pass gate, one fin is enough at 4 gb/s
Ns3ap s3_mb s3_m vdd vdd pmos_lvt l=21n nfin=1 $ master latch inverter
Ns3an s3_mb s3_m vss vss nmos_lvt l=21n nfin=1 $ master latch inverter
Ns3fp1 s3f_u s3_mb vdd vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Ns3fp2 s3_m ckdb s3f_u vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Ns3fn2 s3_m ckd s3f_l vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Ns3fn1 s3f_l s3_mb vss vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Ns3tn s3_s ckd s3_mb vss nmos_lvt l=21n nfin=1 $ slave pass gate
Ns3tp s3_s ckdb s3_mb vdd pmos_lvt l=21n nfin=1 $ slave pass gate
Ns3bp q3 s3_s vdd vdd pmos_lvt l=21n nfin=1 $ slave output, drives the next stage and the fifo
Ns3bn q3 s3_s vss vss nmos_lvt l=21n nfin=1 $ slave output, drives the next stage and the fifo
Ns3gp1 s3g_u q3 vdd vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Ns3gp2 s3_s ckd s3g_u vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Ns3gn2 s3_s ckdb s3g_l vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Ns3gn1 s3g_l q3 vss vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent

* stage 2, takes q3
Ns2in s2_m ckdb q3 vss nmos_lvt l=21n nfin=1 $ master pass gate, one fin is enough at 4 gb/s
Ns2ip s2_m ckd q3 vdd pmos_lvt l=21n nfin=1 $ master pass gate, one fin is enough at 4 gb/s
Ns2ap s2_mb s2_m vdd vdd pmos_lvt l=21n nfin=1 $ master latch inverter
Ns2an s2_mb s2_m vss vss nmos_lvt l=21n nfin=1 $ master latch inverter
Ns2fp1 s2f_u s2_mb vdd vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Ns2fp2 s2_m ckdb s2f_u vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Ns2fn2 s2_m ckd s2f_l vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Ns2fn1 s2f_l s2_mb vss vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Ns2tn s2_s ckd s2_mb vss nmos_lvt l=21n nfin=1 $ slave pass gate
Ns2tp s2_s ckdb s2_mb vdd pmos_lvt l=21n nfin=1 $ slave pass gate
Ns2bp q2 s2_s vdd vdd pmos_lvt l=21n nfin=1 $ slave output, drives the next stage and the fifo
Ns2bn q2 s2_s vss vss nmos_lvt l=21n nfin=1 $ slave output, drives the next stage and the fifo
Ns2gp1 s2g_u q2 vdd vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Ns2gp2 s2_s ckd s2g_u vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Ns2gn2 s2_s ckdb s2g_l vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Ns2gn1 s2g_l q2 vss vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent

* stage 1, takes q2
Ns1in s1_m ckdb q2 vss nmos_lvt l=21n nfin=1 $ master pass gate, one fin is enough at 4 gb/s
Ns1ip s1_m ckd q2 vdd pmos_lvt l=21n nfin=1 $ master pass gate, one fin is enough at 4 gb/s
Ns1ap s1_mb s1_m vdd vdd pmos_lvt l=21n nfin=1 $ master latch inverter
Ns1an s1_mb s1_m vss vss nmos_lvt l=21n nfin=1 $ master latch inverter
Ns1fp1 s1f_u s1_mb vdd vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Ns1fp2 s1_m ckdb s1f_u vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Ns1fn2 s1_m ckd s1f_l vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Ns1fn1 s1f_l s1_mb vss vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Ns1tn s1_s ckd s1_mb vss nmos_lvt l=21n nfin=1 $ slave pass gate
Ns1tp s1_s ckdb s1_mb vdd pmos_lvt l=21n nfin=1 $ slave pass gate
Ns1bp q1 s1_s vdd vdd pmos_lvt l=21n nfin=1 $ slave output, drives the next stage and the fifo
Ns1bn q1 s1_s vss vss nmos_lvt l=21n nfin=1 $ slave output, drives the next stage and the fifo
Ns1gp1 s1g_u q1 vdd vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Ns1gp2 s1_s ckd s1g_u vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Ns1gn2 s1_s ckdb s1g_l vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Ns1gn1 s1g_l q1 vss vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent

* stage 0, takes q1
Ns0in s0_m ckdb q1 vss nmos_lvt l=21n nfin=1 $ master pass gate, one fin is enough at 4 gb/s
Ns0ip s0_m ckd q1 vdd pmos_lvt l=21n nfin=1 $ master pass gate, one fin is enough at 4 gb/s
Ns0ap s0_mb s0_m vdd vdd pmos_lvt l=21n nfin=1 $ master latch inverter
Ns0an s0_mb s0_m vss vss nmos_lvt l=21n nfin=1 $ master latch inverter
Ns0fp1 s0f_u s0_mb vdd vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Ns0fp2 s0_m ckdb s0f_u vdd pmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Ns0fn2 s0_m ckd s0f_l vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Ns0fn1 s0f_l s0_mb vss vss nmos_lvt l=21n nfin=1 $ master feedback, off while transparent
Ns0tn s0_s ckd s0_mb vss nmos_lvt l=21n nfin=1 $ slave pass gate
Ns0tp s0_s ckdb s0_mb vdd pmos_lvt l=21n nfin=1 $ slave pass gate
Ns0bp q0 s0_s vdd vdd pmos_lvt l=21n nfin=1 $ slave output, drives the next stage and the fifo
Ns0bn q0 s0_s vss vss nmos_lvt l=21n nfin=1 $ slave output, drives the next stage and the fifo
Ns0gp1 s0g_u q0 vdd vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Ns0gp2 s0_s ckd s0g_u vdd pmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Ns0gn2 s0_s ckdb s0g_l vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Ns0gn1 s0g_l q0 vss vss nmos_lvt l=21n nfin=1 $ slave feedback, off while transparent
Cw_d d vss {0.15f*wscale*cscale}
Cw_s3_m s3_m vss {0.15f*wscale*cscale}
Cw_s3_mb s3_mb vss {0.15f*wscale*cscale}
Cw_s3f_u s3f_u vss {0.15f*wscale*cscale}
Cw_s3f_l s3f_l vss {0.15f*wscale*cscale}
Cw_s3_s s3_s vss {0.15f*wscale*cscale}
Cw_q3 q3 vss {0.15f*wscale*cscale}
Cw_s3g_u s3g_u vss {0.15f*wscale*cscale}
Cw_s3g_l s3g_l vss {0.15f*wscale*cscale}
Cw_s2_m s2_m vss {0.15f*wscale*cscale}
Cw_s2_mb s2_mb vss {0.15f*wscale*cscale}
Cw_s2f_u s2f_u vss {0.15f*wscale*cscale}
Cw_s2f_l s2f_l vss {0.15f*wscale*cscale}
Cw_s2_s s2_s vss {0.15f*wscale*cscale}
Cw_q2 q2 vss {0.15f*wscale*cscale}
Cw_s2g_u s2g_u vss {0.15f*wscale*cscale}
Cw_s2g_l s2g_l vss {0.15f*wscale*cscale}
Cw_s1_m s1_m vss {0.15f*wscale*cscale}
Cw_s1_mb s1_mb vss {0.15f*wscale*cscale}
Cw_s1f_u s1f_u vss {0.15f*wscale*cscale}
Cw_s1f_l s1f_l vss {0.15f*wscale*cscale}
Cw_s1_s s1_s vss {0.15f*wscale*cscale}
Cw_q1 q1 vss {0.15f*wscale*cscale}
Cw_s1g_u s1g_u vss {0.15f*wscale*cscale}
Cw_s1g_l s1g_l vss {0.15f*wscale*cscale}
Cw_s0_m s0_m vss {0.15f*wscale*cscale}
Cw_s0_mb s0_mb vss {0.15f*wscale*cscale}
Cw_s0f_u s0f_u vss {0.15f*wscale*cscale}
Cw_s0f_l s0f_l vss {0.15f*wscale*cscale}
Cw_s0_s s0_s vss {0.15f*wscale*cscale}
Cw_q0 q0 vss {0.15f*wscale*cscale}
Cw_s0g_u s0g_u vss {0.15f*wscale*cscale}
Cw_s0g_l s0g_l vss {0.15f*wscale*cscale}
.ends demux4
