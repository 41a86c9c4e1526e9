.subckt vfix en vfix vddq vdd vss

* enable
Nenp enb en vdd vdd pmos_lvt l=21n nfin=1 $ static gate drive
Nenn enb en vss vss nmos_lvt l=21n nfin=1 $ static gate drive
Nhead top enb vddq vdd pmos_lvt l=21n nfin=32 $ about 340 ohm, so its corner spread moves vfix by under 1 mv

* divider
* the switch is on the vddq side, so en low stops the current and rbot pulls vfix to vss
Rtop top vfix {14.66k*rscale}
Rbot vfix vss {5k*rscale}

Cw_enb enb vss {0.15f*wscale*cscale}
Cw_top top vss {0.15f*wscale*cscale}
Cw_vfix vfix vss {0.15f*wscale*cscale}
.ends vfix
