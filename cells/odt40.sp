.subckt odt40 pad en vdd vss

* the resistor takes 37.2 of the 40 ohm, so the switch, which spreads more over corners than rscale, adds little
Rodt pad leg {37.2*rscale}
Nleg leg en vss vss nmos_lvt l=21n nfin=4 m=500 $ about 2.7 ohm at tt, under 10 % of the leg

Cw_leg leg vss {0.15f*wscale*cscale}
.ends odt40
