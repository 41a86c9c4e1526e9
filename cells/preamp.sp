.subckt preamp inp inn outp outn en vdd vss dvt_inp=0 dvt_inn=0

* bias
Npdis pbias en vdd vdd pmos_lvt l=21n nfin=1 $ parks the tail off while en is low
Npref pbias pbias vdd vdd pmos_lvt l=21n nfin=2 $ reference diode, tail ratio 1 to 8
Rref pbias ren {30k*rscale}
Nnen ren en vss vss nmos_lvt l=21n nfin=1 $ enable, well under rref
Cw_pbias pbias vss {0.15f*wscale*cscale}
Cw_ren ren vss {0.15f*wscale*cscale}

* input pair and loads
Ntail tail pbias vdd vdd pmos_lvt l=21n nfin=8 m=2 $ about 70 ua of tail from the 12 ua reference
Ninp dn inp tail vdd pmos_lvt l=21n nfin=8 m=2 delvtrand={dvt_inp} $ gm over id near 13 at the 125 mv input level
Ninn dp inn tail vdd pmos_lvt l=21n nfin=8 m=2 delvtrand={dvt_inn} $ matches ninp
Ncasn outn vss dn vdd pmos_slvt l=21n nfin=8 m=2 $ gate on vss keeps the sampler kickback off the inputs, slvt leaves the pair its drain voltage
Ncasp outp vss dp vdd pmos_slvt l=21n nfin=8 m=2 $ matches ncasn
Rlp outp vss {4.7k*rscale}
Rln outn vss {4.7k*rscale}
Cw_tail tail vss {0.15f*wscale*cscale}
Cw_dn dn vss {0.15f*wscale*cscale}
Cw_dp dp vss {0.15f*wscale*cscale}
Cw_outp outp vss {0.15f*wscale*cscale}
Cw_outn outn vss {0.15f*wscale*cscale}
.ends preamp
