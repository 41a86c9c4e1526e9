.subckt strongarm inp inn clk q qb vdd vss dvt_inp=0 dvt_inn=0

* local clock
Nckp clkn clk vdd vdd pmos_lvt l=21n nfin=2 $ drives the tail and four resets
Nckn clkn clk vss vss nmos_lvt l=21n nfin=2 $ drives the tail and four resets
Cw_clkn clkn vss {0.15f*wscale*cscale}

* sampler
Ntail tail clkn vdd vdd pmos_lvt l=21n nfin=4 $ evaluates while clk is high
Ninp xn inp tail vdd pmos_lvt l=21n nfin=4 delvtrand={dvt_inp} $ pmos for the low common mode of the preamp
Ninn xp inn tail vdd pmos_lvt l=21n nfin=4 delvtrand={dvt_inn} $ matches ninp
Nlpn an ap xn vdd pmos_lvt l=21n nfin=2 $ regenerative pair
Nlpp ap an xp vdd pmos_lvt l=21n nfin=2 $ regenerative pair
Nlnn an ap vss vss nmos_lvt l=21n nfin=2 $ regenerative pair
Nlnp ap an vss vss nmos_lvt l=21n nfin=2 $ regenerative pair
Nrxn xn clkn vss vss nmos_lvt l=21n nfin=1 $ reset low while clk is low
Nrxp xp clkn vss vss nmos_lvt l=21n nfin=1 $ reset low while clk is low
Nran an clkn vss vss nmos_lvt l=21n nfin=1 $ reset low while clk is low
Nrap ap clkn vss vss nmos_lvt l=21n nfin=1 $ reset low while clk is low
Cw_tail tail vss {0.15f*wscale*cscale}
Cw_xn xn vss {0.15f*wscale*cscale}
Cw_xp xp vss {0.15f*wscale*cscale}
Cw_an an vss {0.15f*wscale*cscale}
Cw_ap ap vss {0.15f*wscale*cscale}

* buffers, one load on each side
Nbpp sb ap vdd vdd pmos_lvt l=21n nfin=1 $ light load on the regenerative nodes
Nbnp sb ap vss vss nmos_lvt l=21n nfin=1 $ light load on the regenerative nodes
Nbpn rb an vdd vdd pmos_lvt l=21n nfin=1 $ light load on the regenerative nodes
Nbnn rb an vss vss nmos_lvt l=21n nfin=1 $ light load on the regenerative nodes
Cw_sb sb vss {0.15f*wscale*cscale}
Cw_rb rb vss {0.15f*wscale*cscale}

* output latch, driven from both sides at once
Nqp q sb vdd vdd pmos_lvt l=21n nfin=3 $ pulls q up past the keeper
Nqn q an vss vss nmos_lvt l=21n nfin=2 $ pulls q down one stage after the decision
Nqbp qb rb vdd vdd pmos_lvt l=21n nfin=3 $ pulls qb up past the keeper
Nqbn qb ap vss vss nmos_lvt l=21n nfin=2 $ pulls qb down one stage after the decision
Nkqp q qb vdd vdd pmos_lvt l=21n nfin=1 $ weak keeper, holds q while the sampler resets
Nkqn q qb vss vss nmos_lvt l=21n nfin=1 $ weak keeper, holds q while the sampler resets
Nkqbp qb q vdd vdd pmos_lvt l=21n nfin=1 $ weak keeper, holds qb while the sampler resets
Nkqbn qb q vss vss nmos_lvt l=21n nfin=1 $ weak keeper, holds qb while the sampler resets
Cw_q q vss {0.15f*wscale*cscale}
Cw_qb qb vss {0.15f*wscale*cscale}
.ends strongarm
