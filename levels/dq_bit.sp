.subckt dq_bit pad strobe rst odt_en avg_en fix_en sel_dq sel_fix sel_avg pre_en
+ r0 r1 r2 r3 r4 r5 r6 r7 f0 f1 f2 f3 f4 f5 f6 f7 c0 c1 c2 c3 c4 c5
+ dr0 dr1 dr2 dr3 df0 df1 df2 df3 ck1 vfix vddq vdd vss
+ dvt_rp_p=0 dvt_rp_n=0 dvt_rs_p=0 dvt_rs_n=0 dvt_fp_p=0 dvt_fp_n=0 dvt_fs_p=0 dvt_fs_n=0

* termination and training inputs
Xodt pad odt_en vdd vss odt40
Xavg pad avg_en vavg vdd vss avg_tap
Xfix fix_en vfix vddq vdd vss vfix
Xmux pad vfix vavg sel_dq sel_fix sel_avg in vdd vss inmux

* slices
Xr in clk qr qrb pre_en r0 r1 r2 r3 r4 r5 r6 r7 vddq vdd vss dq_slice
+ dvt_pre_p={dvt_rp_p} dvt_pre_n={dvt_rp_n} dvt_sa_p={dvt_rs_p} dvt_sa_n={dvt_rs_n}
Xf in clkb qf qfb pre_en f0 f1 f2 f3 f4 f5 f6 f7 vddq vdd vss dq_slice
+ dvt_pre_p={dvt_fp_p} dvt_pre_n={dvt_fp_n} dvt_sa_p={dvt_fs_p} dvt_sa_n={dvt_fs_n}
Xlat qr clk qrl vdd vss rlatch

* clocks and words
Xdesk strobe c0 c1 c2 c3 c4 c5 clk clkb vdd vss deskew
Xdiv clk rst ckd ckdb ck1 ck1b vdd vss div4
Xdr qrl ckd ckdb dr0 dr1 dr2 dr3 vdd vss demux4
Xdf qf ckd ckdb df0 df1 df2 df3 vdd vss demux4
.ends dq_bit
