.subckt rlatch d clk q vdd vss

* local clock
Nckp clkn clk vdd vdd pmos_lvt l=21n nfin=1 $ two gate loads
Nckn clkn clk vss vss nmos_lvt l=21n nfin=1 $ two gate loads
Cw_clkn clkn vss {0.15f*wscale*cscale}

* input gate, open while clk is low
Ntgn d clkn x vss nmos_lvt l=21n nfin=1 $ passes a low level
Ntgp d clk x vdd pmos_lvt l=21n nfin=1 $ passes a high level
Cw_x x vss {0.15f*wscale*cscale}

* storage
Nip y x vdd vdd pmos_lvt l=21n nfin=1 $ minimum size
Nin y x vss vss nmos_lvt l=21n nfin=1 $ minimum size
Cw_y y vss {0.15f*wscale*cscale}
Nfp1 f1 y vdd vdd pmos_lvt l=21n nfin=1 $ feedback, off while the gate is open
Nfp2 x clkn f1 vdd pmos_lvt l=21n nfin=1 $ feedback, off while the gate is open
Nfn2 x clk f2 vss nmos_lvt l=21n nfin=1 $ feedback, off while the gate is open
Nfn1 f2 y vss vss nmos_lvt l=21n nfin=1 $ feedback, off while the gate is open
Cw_f1 f1 vss {0.15f*wscale*cscale}
Cw_f2 f2 vss {0.15f*wscale*cscale}

* output
Nop q y vdd vdd pmos_lvt l=21n nfin=2 $ drives demux4 and its wire
Non q y vss vss nmos_lvt l=21n nfin=2 $ drives demux4 and its wire
Cw_q q vss {0.15f*wscale*cscale}
.ends rlatch
