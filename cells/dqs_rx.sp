.subckt dqs_rx dqs_t dqs_c vfix cal t0 t1 t2 t3 t4 t5 out en vdd vss dvt_t=0 dvt_c=0

* control inverters
Ncp calb cal vdd vdd pmos_lvt l=21n nfin=1 $ minimum, static control
Ncn calb cal vss vss nmos_lvt l=21n nfin=1 $ minimum, static control
Nep enb en vdd vdd pmos_lvt l=21n nfin=1 $ minimum, static control
Nen enb en vss vss nmos_lvt l=21n nfin=1 $ minimum, static control
Ntp0 tb0 t0 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, static control
Ntn0 tb0 t0 vss vss nmos_lvt l=21n nfin=1 $ minimum, static control
Ntp1 tb1 t1 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, static control
Ntn1 tb1 t1 vss vss nmos_lvt l=21n nfin=1 $ minimum, static control
Ntp2 tb2 t2 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, static control
Ntn2 tb2 t2 vss vss nmos_lvt l=21n nfin=1 $ minimum, static control
Ntp3 tb3 t3 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, static control
Ntn3 tb3 t3 vss vss nmos_lvt l=21n nfin=1 $ minimum, static control
Ntp4 tb4 t4 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, static control
Ntn4 tb4 t4 vss vss nmos_lvt l=21n nfin=1 $ minimum, static control
Ntp5 tb5 t5 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, static control
Ntn5 tb5 t5 vss vss nmos_lvt l=21n nfin=1 $ minimum, static control

* input switch
Nst inp calb dqs_t vss nmos_lvt l=21n nfin=4 $ passes the 0.25 v pad with 0.5 v of overdrive, about 1 ps rc
Nsc inn calb dqs_c vss nmos_lvt l=21n nfin=4 $ same as the true side
Nft inp cal vfix vss nmos_lvt l=21n nfin=2 $ static during calibration
Nfc inn cal vfix vss nmos_lvt l=21n nfin=2 $ static during calibration

* bias
Nbd pb pb vdd vdd pmos_lvt l=21n nfin=1 m=46 $ 46 fins, so one fin copies a trim unit of about 0.2 ua
Nbs rb en vss vss nmos_lvt l=21n nfin=2 $ enable, cuts the bias current
Rb pb rb {35k*rscale}
Nbu pb en vdd vdd pmos_lvt l=21n nfin=1 $ holds the bias off while en is low

* input pair and mirror
Ntail tail pb vdd vdd pmos_lvt l=21n nfin=1 m=184 $ four times the bias, about 40 ua
Nt d1 inp tail vdd pmos_lvt l=21n nfin=8 delvtrand={dvt_t} $ gm for gain at 4 ghz, vsg leaves the tail saturated
Nc o1 inn tail vdd pmos_lvt l=21n nfin=8 delvtrand={dvt_c} $ matches the true side
Nmd d1 d1 vss vss nmos_lvt l=21n nfin=8 $ mirror diode
Nmo o1 d1 vss vss nmos_lvt l=21n nfin=8 $ mirror output

* offset trim, each unit steered to o1 when its bit is high, else to d1
Nu0 u0 pb vdd vdd pmos_lvt l=21n nfin=1 m=1 $ 1 trim unit
Nuo0 o1 tb0 u0 vdd pmos_lvt l=21n nfin=1 m=1 $ one fin, drop under 20 mv
Nud0 d1 t0 u0 vdd pmos_lvt l=21n nfin=1 m=1 $ same as the o1 side
Nu1 u1 pb vdd vdd pmos_lvt l=21n nfin=1 m=2 $ 2 trim units
Nuo1 o1 tb1 u1 vdd pmos_lvt l=21n nfin=1 m=1 $ one fin, drop under 20 mv
Nud1 d1 t1 u1 vdd pmos_lvt l=21n nfin=1 m=1 $ same as the o1 side
Nu2 u2 pb vdd vdd pmos_lvt l=21n nfin=1 m=4 $ 4 trim units
Nuo2 o1 tb2 u2 vdd pmos_lvt l=21n nfin=1 m=1 $ one fin, drop under 20 mv
Nud2 d1 t2 u2 vdd pmos_lvt l=21n nfin=1 m=1 $ same as the o1 side
Nu3 u3 pb vdd vdd pmos_lvt l=21n nfin=1 m=8 $ 8 trim units
Nuo3 o1 tb3 u3 vdd pmos_lvt l=21n nfin=1 m=2 $ 2 fins, drop under 20 mv
Nud3 d1 t3 u3 vdd pmos_lvt l=21n nfin=1 m=2 $ same as the o1 side
Nu4 u4 pb vdd vdd pmos_lvt l=21n nfin=1 m=16 $ 16 trim units
Nuo4 o1 tb4 u4 vdd pmos_lvt l=21n nfin=1 m=4 $ 4 fins, drop under 20 mv
Nud4 d1 t4 u4 vdd pmos_lvt l=21n nfin=1 m=4 $ same as the o1 side
Nu5 u5 pb vdd vdd pmos_lvt l=21n nfin=1 m=32 $ 32 trim units
Nuo5 o1 tb5 u5 vdd pmos_lvt l=21n nfin=1 m=8 $ 8 fins, drop under 20 mv
Nud5 d1 t5 u5 vdd pmos_lvt l=21n nfin=1 m=8 $ same as the o1 side
Nuh d1 pb vdd vdd pmos_lvt l=21n nfin=1 $ one unit always on d1, so code 32 is balanced

* output buffer
Nop1 i1 o1 vdd vdd pmos_lvt l=21n nfin=2 $ trip point near the mirror level
Non1 i1 o1 vss vss nmos_lvt l=21n nfin=3 $ trip point near the mirror level
Nop2 out i1 vdd vdd pmos_lvt l=21n nfin=6 $ drives the gate latch and nand
Non2 out i1 vss vss nmos_lvt l=21n nfin=4 $ drives the gate latch and nand

* wire load
Cw_calb calb vss {0.15f*wscale*cscale}
Cw_enb enb vss {0.15f*wscale*cscale}
Cw_tb0 tb0 vss {0.15f*wscale*cscale}
Cw_tb1 tb1 vss {0.15f*wscale*cscale}
Cw_tb2 tb2 vss {0.15f*wscale*cscale}
Cw_tb3 tb3 vss {0.15f*wscale*cscale}
Cw_tb4 tb4 vss {0.15f*wscale*cscale}
Cw_tb5 tb5 vss {0.15f*wscale*cscale}
Cw_inp inp vss {0.15f*wscale*cscale}
Cw_inn inn vss {0.15f*wscale*cscale}
Cw_pb pb vss {0.15f*wscale*cscale}
Cw_rb rb vss {0.15f*wscale*cscale}
Cw_tail tail vss {0.15f*wscale*cscale}
Cw_d1 d1 vss {0.15f*wscale*cscale}
Cw_o1 o1 vss {0.15f*wscale*cscale}
Cw_u0 u0 vss {0.15f*wscale*cscale}
Cw_u1 u1 vss {0.15f*wscale*cscale}
Cw_u2 u2 vss {0.15f*wscale*cscale}
Cw_u3 u3 vss {0.15f*wscale*cscale}
Cw_u4 u4 vss {0.15f*wscale*cscale}
Cw_u5 u5 vss {0.15f*wscale*cscale}
Cw_i1 i1 vss {0.15f*wscale*cscale}
Cw_out out vss {0.15f*wscale*cscale}
.ends dqs_rx
