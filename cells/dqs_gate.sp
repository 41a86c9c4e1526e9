.subckt dqs_gate ck gate out open vdd vss

* clock inverter
Nkp ckb ck vdd vdd pmos_lvt l=21n nfin=1 $ minimum, drives four latch gates
Nkn ckb ck vss vss nmos_lvt l=21n nfin=1 $ minimum, drives four latch gates

* latch, transparent while ck is low
Nip1 a1 gate vdd vdd pmos_lvt l=21n nfin=1 $ input clocked inverter
Nip2 xb ck a1 vdd pmos_lvt l=21n nfin=1 $ on while ck is low
Nin2 xb ckb a2 vss nmos_lvt l=21n nfin=1 $ on while ck is low
Nin1 a2 gate vss vss nmos_lvt l=21n nfin=1 $ input clocked inverter
Nop open xb vdd vdd pmos_lvt l=21n nfin=1 $ latch node to open
Non open xb vss vss nmos_lvt l=21n nfin=1 $ latch node to open
Nfp1 a3 open vdd vdd pmos_lvt l=21n nfin=1 $ feedback clocked inverter
Nfp2 xb ckb a3 vdd pmos_lvt l=21n nfin=1 $ holds while ck is high
Nfn2 xb ck a4 vss nmos_lvt l=21n nfin=1 $ holds while ck is high
Nfn1 a4 open vss vss nmos_lvt l=21n nfin=1 $ feedback clocked inverter

* out = ck and open
Nnp1 na ck vdd vdd pmos_lvt l=21n nfin=2 $ nand, strobe input
Nnp2 na open vdd vdd pmos_lvt l=21n nfin=2 $ nand, enable input
Nnn1 na ck a5 vss nmos_lvt l=21n nfin=3 $ strobe device on top, next to the output, third fin speeds the slow nand fall
Nnn2 a5 open vss vss nmos_lvt l=21n nfin=2 $ enable device, static while the strobe moves
Ngp out na vdd vdd pmos_lvt l=21n nfin=3 $ drives the first delay-line stage and its wire
Ngn out na vss vss nmos_lvt l=21n nfin=2 $ weaker nmos balances rise and fall

* wire load
Cw_ckb ckb vss {0.15f*wscale*cscale}
Cw_a1 a1 vss {0.15f*wscale*cscale}
Cw_a2 a2 vss {0.15f*wscale*cscale}
Cw_xb xb vss {0.15f*wscale*cscale}
Cw_a3 a3 vss {0.15f*wscale*cscale}
Cw_a4 a4 vss {0.15f*wscale*cscale}
Cw_open open vss {0.15f*wscale*cscale}
Cw_na na vss {0.15f*wscale*cscale}
Cw_a5 a5 vss {0.15f*wscale*cscale}
Cw_out out vss {0.15f*wscale*cscale}
.ends dqs_gate
