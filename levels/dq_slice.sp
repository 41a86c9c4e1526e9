.subckt dq_slice in clk q qb en b0 b1 b2 b3 b4 b5 b6 b7 vddq vdd vss
+ dvt_pre_p=0 dvt_pre_n=0 dvt_sa_p=0 dvt_sa_n=0
Xref b0 b1 b2 b3 b4 b5 b6 b7 ref vddq vdd vss refdac8
Xpre in ref outp outn en vdd vss preamp dvt_inp={dvt_pre_p} dvt_inn={dvt_pre_n}
Xsa outp outn clk q qb vdd vss strongarm dvt_inp={dvt_sa_p} dvt_inn={dvt_sa_n}
.ends dq_slice
