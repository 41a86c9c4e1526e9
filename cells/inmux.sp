.subckt inmux dq vfix vavg sel_dq sel_fix sel_avg out vdd vss

* data switch
* nmos only, because the pad stays under 0.27 v, where the nmos keeps 0.4 v of overdrive and a pmos half would only add load
Ndq out sel_dq dq vss nmos_lvt l=21n nfin=4 m=4 $ about 530 ohm at a 0.26 v pad, near 1 ps into two pre-amps

* training switches
Nfix out sel_fix vfix vss nmos_lvt l=21n nfin=2 $ static level, kept small to spare the out node
Navg out sel_avg vavg vss nmos_lvt l=21n nfin=2 $ static level, kept small to spare the out node

Cw_out out vss {0.15f*wscale*cscale}
.ends inmux
