.subckt dqs_rx dqs_t dqs_c vfix cal t0 t1 t2 t3 t4 t5 out mon en vdd vss dvt_t=0 dvt_c=0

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
Nbd pb pb vdd vdd pmos_lvt l=21n nfin=1 m=46 $ about 10 ua, one fin copies 0.2 ua
Nbs rb en vss vss nmos_lvt l=21n nfin=2 $ enable, cuts the bias current
Rb pb rb {35k*rscale}
Nbu pb en vdd vdd pmos_lvt l=21n nfin=1 $ holds the bias off while en is low

* trim unit
* one fin of the input pair, at the pair's current density, sees a fixed 20 mv between
* its gates. its current difference is the trim unit, so a step is a fixed input voltage
Nre gtop enb vdd vdd pmos_lvt l=21n nfin=1 $ cuts the divider while en is low, under 2 % of rg1
Rg1 gtop gb {168k*rscale} $ 3.4 ua
Rg2 gb ga {5.9k*rscale} $ 20 mv at vdd 0.70 v, sets the step, wide enough for a 4 sigma span at ss_m20c_rlo
Rg3 ga vss {33k*rscale} $ gates near the pad crossing level
Nrt rt pb vdd vdd pmos_lvt l=21n nfin=1 m=23 $ an eighth of the tail for an eighth of the pair
Nra qa ga rt vdd pmos_lvt l=21n nfin=1 $ one fin of the pair
Nrb qb gb rt vdd pmos_lvt l=21n nfin=1 $ one fin of the pair
Nda qa qa vss vss nmos_lvt l=21n nfin=1 $ an eighth of the mirror diode
Ndb qb qb vss vss nmos_lvt l=21n nfin=1 $ same as the a side
Nma pt qa vss vss nmos_lvt l=21n nfin=1 $ takes the a current from pt
Nmb ry qb vss vss nmos_lvt l=21n nfin=1 $ same drain level as nma
Nry ry ry vdd vdd pmos_lvt l=21n nfin=1 m=8 $ density of npt, so ry and pt sit level and the copies match
Nrp pt ry vdd vdd pmos_lvt l=21n nfin=1 m=8 $ returns the b current to pt
Npt pt pt vdd vdd pmos_lvt l=21n nfin=1 m=2 $ carries the difference, 2 trim units

* input pair and mirror
Ntail tail pb vdd vdd pmos_lvt l=21n nfin=1 m=184 $ four times the bias, about 40 ua
Nt d1 inp tail vdd pmos_lvt l=21n nfin=8 delvtrand={dvt_t} $ gm for gain at 4 ghz, vsg leaves the tail saturated
Nc o1 inn tail vdd pmos_lvt l=21n nfin=8 delvtrand={dvt_c} $ matches the true side
Nmd d1 d1 vss vss nmos_lvt l=21n nfin=8 $ mirror diode
Nmo o1 d1 vss vss nmos_lvt l=21n nfin=8 $ mirror output

* offset trim, each unit steered to o1 when its bit is high, else to d1
Nu0 u0 pt vdd vdd pmos_lvt l=21n nfin=1 m=1 $ 1 trim unit
Nuo0 o1 tb0 u0 vdd pmos_lvt l=21n nfin=1 m=1 $ one fin, the smallest switch
Nud0 d1 t0 u0 vdd pmos_lvt l=21n nfin=1 m=1 $ same as the o1 side
Nu1 u1 pt vdd vdd pmos_lvt l=21n nfin=1 m=2 $ 2 trim units
Nuo1 o1 tb1 u1 vdd pmos_lvt l=21n nfin=1 m=1 $ one fin, the smallest switch
Nud1 d1 t1 u1 vdd pmos_lvt l=21n nfin=1 m=1 $ same as the o1 side
Nu2 u2 pt vdd vdd pmos_lvt l=21n nfin=1 m=4 $ 4 trim units
Nuo2 o1 tb2 u2 vdd pmos_lvt l=21n nfin=1 m=1 $ one fin, the smallest switch
Nud2 d1 t2 u2 vdd pmos_lvt l=21n nfin=1 m=1 $ same as the o1 side
Nu3 u3 pt vdd vdd pmos_lvt l=21n nfin=1 m=8 $ 8 trim units
Nuo3 o1 tb3 u3 vdd pmos_lvt l=21n nfin=1 m=1 $ 8 units a fin, about 50 mv drop leaves the unit saturated and o1 light
Nud3 d1 t3 u3 vdd pmos_lvt l=21n nfin=1 m=1 $ same as the o1 side
Nu4 u4 pt vdd vdd pmos_lvt l=21n nfin=1 m=16 $ 16 trim units
Nuo4 o1 tb4 u4 vdd pmos_lvt l=21n nfin=1 m=2 $ 8 units a fin, as bit 3
Nud4 d1 t4 u4 vdd pmos_lvt l=21n nfin=1 m=2 $ same as the o1 side
Nu5 u5 pt vdd vdd pmos_lvt l=21n nfin=1 m=32 $ 32 trim units
Nuo5 o1 tb5 u5 vdd pmos_lvt l=21n nfin=1 m=4 $ 8 units a fin, as bit 3
Nud5 d1 t5 u5 vdd pmos_lvt l=21n nfin=1 m=4 $ same as the o1 side
Nuh d1 pt vdd vdd pmos_lvt l=21n nfin=1 m=14 $ 1 unit balances code 32, 13 more centre the span between codes 63 and 0

* output buffer
Nop1 i1 o1 vdd vdd pmos_lvt l=21n nfin=2 $ trip point near the mirror level
Non1 i1 o1 vss vss nmos_lvt l=21n nfin=3 $ trip point near the mirror level
Nop2 out i1 vdd vdd pmos_lvt l=21n nfin=6 $ drives the gate latch and nand
Non2 out i1 vss vss nmos_lvt l=21n nfin=5 $ drives the gate latch and nand, a fifth fin evens the edges at the cold corners

* trim monitor
Nmp mon i1 vdd vdd pmos_lvt l=21n nfin=1 $ minimum, light load on i1, static while trimming
Nmn mon i1 vss vss nmos_lvt l=21n nfin=1 $ minimum, light load on i1, static while trimming

* wire load
Cw_calb calb vss {0.15f*wscale*cscale}
Cw_enb enb vss {0.15f*wscale*cscale}
Cw_gtop gtop vss {0.15f*wscale*cscale}
Cw_gb gb vss {0.15f*wscale*cscale}
Cw_ga ga vss {0.15f*wscale*cscale}
Cw_rt rt vss {0.15f*wscale*cscale}
Cw_qa qa vss {0.15f*wscale*cscale}
Cw_qb qb vss {0.15f*wscale*cscale}
Cw_ry ry vss {0.15f*wscale*cscale}
Cw_pt pt vss {0.15f*wscale*cscale}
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
Cw_mon mon vss {0.15f*wscale*cscale}
.ends dqs_rx
