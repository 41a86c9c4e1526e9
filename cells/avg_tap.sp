.subckt avg_tap dq en vavg vdd vss

* first pole
* the enable sits behind rfirst, where the node barely moves, so its on-resistance does not follow the pad level and bias the average
Rfirst dq tap {8k*rscale}
Nen tap en mid vss nmos_lvt l=21n nfin=8 $ about 1 kohm at the mid level, one ninth of the first stage
Cfirst mid vss {100f*cscale}

* main pole
Rsecond mid vavg {20k*rscale}
Csecond vavg vss {200f*cscale}

Cw_tap tap vss {0.15f*wscale*cscale}
Cw_mid mid vss {0.15f*wscale*cscale}
Cw_vavg vavg vss {0.15f*wscale*cscale}
.ends avg_tap
