.subckt refdac8 b0 b1 b2 b3 b4 b5 b6 b7 out vddq vdd vss

* bit inverters on vdd
* two fins rather than one, because with one fin the operating point could settle on a false solution
Nbp0 bar0 b0 vdd vdd pmos_lvt l=21n nfin=2 $ drives one leg inverter
Nbn0 bar0 b0 vss vss nmos_lvt l=21n nfin=2 $ drives one leg inverter
Nbp1 bar1 b1 vdd vdd pmos_lvt l=21n nfin=2 $ drives one leg inverter
Nbn1 bar1 b1 vss vss nmos_lvt l=21n nfin=2 $ drives one leg inverter
Nbp2 bar2 b2 vdd vdd pmos_lvt l=21n nfin=2 $ drives one leg inverter
Nbn2 bar2 b2 vss vss nmos_lvt l=21n nfin=2 $ drives one leg inverter
Nbp3 bar3 b3 vdd vdd pmos_lvt l=21n nfin=2 $ drives one leg inverter
Nbn3 bar3 b3 vss vss nmos_lvt l=21n nfin=2 $ drives one leg inverter
Nbp4 bar4 b4 vdd vdd pmos_lvt l=21n nfin=2 $ drives one leg inverter
Nbn4 bar4 b4 vss vss nmos_lvt l=21n nfin=2 $ drives one leg inverter
Nbp5 bar5 b5 vdd vdd pmos_lvt l=21n nfin=2 $ drives one leg inverter
Nbn5 bar5 b5 vss vss nmos_lvt l=21n nfin=2 $ drives one leg inverter
Nbp6 bar6 b6 vdd vdd pmos_lvt l=21n nfin=2 $ drives one leg inverter
Nbn6 bar6 b6 vss vss nmos_lvt l=21n nfin=2 $ drives one leg inverter
Nbp7 bar7 b7 vdd vdd pmos_lvt l=21n nfin=2 $ drives one leg inverter
Nbn7 bar7 b7 vss vss nmos_lvt l=21n nfin=2 $ drives one leg inverter

* leg inverters on vddq
* a gate at vdd is 0.2 v above the vddq source and holds the pmos off, so no level shifter is needed
Nlp0 leg0 bar0 vddq vdd pmos_lvt l=21n nfin=14 $ about 770 ohm, 1 % of the 2r leg
Nln0 leg0 bar0 vss vss nmos_lvt l=21n nfin=7 $ about 760 ohm, matches the pmos
Nlp1 leg1 bar1 vddq vdd pmos_lvt l=21n nfin=14 $ about 770 ohm, 1 % of the 2r leg
Nln1 leg1 bar1 vss vss nmos_lvt l=21n nfin=7 $ about 760 ohm, matches the pmos
Nlp2 leg2 bar2 vddq vdd pmos_lvt l=21n nfin=14 $ about 770 ohm, 1 % of the 2r leg
Nln2 leg2 bar2 vss vss nmos_lvt l=21n nfin=7 $ about 760 ohm, matches the pmos
Nlp3 leg3 bar3 vddq vdd pmos_lvt l=21n nfin=14 $ about 770 ohm, 1 % of the 2r leg
Nln3 leg3 bar3 vss vss nmos_lvt l=21n nfin=7 $ about 760 ohm, matches the pmos
Nlp4 leg4 bar4 vddq vdd pmos_lvt l=21n nfin=14 $ about 770 ohm, 1 % of the 2r leg
Nln4 leg4 bar4 vss vss nmos_lvt l=21n nfin=7 $ about 760 ohm, matches the pmos
Nlp5 leg5 bar5 vddq vdd pmos_lvt l=21n nfin=14 $ about 770 ohm, 1 % of the 2r leg
Nln5 leg5 bar5 vss vss nmos_lvt l=21n nfin=7 $ about 760 ohm, matches the pmos
Nlp6 leg6 bar6 vddq vdd pmos_lvt l=21n nfin=14 $ about 770 ohm, 1 % of the 2r leg
Nln6 leg6 bar6 vss vss nmos_lvt l=21n nfin=7 $ about 760 ohm, matches the pmos
Nlp7 leg7 bar7 vddq vdd pmos_lvt l=21n nfin=14 $ about 770 ohm, 1 % of the 2r leg
Nln7 leg7 bar7 vss vss nmos_lvt l=21n nfin=7 $ about 760 ohm, matches the pmos
Nterm legt vdd vss vss nmos_lvt l=21n nfin=7 $ always on, so the terminating leg matches the others

* ladder
* the 2r legs are 79.2k so that with their switch they come to 80k at tt
Rterm n0 legt {79.2k*rscale}
Rleg0 n0 leg0 {79.2k*rscale}
Rleg1 n1 leg1 {79.2k*rscale}
Rleg2 n2 leg2 {79.2k*rscale}
Rleg3 n3 leg3 {79.2k*rscale}
Rleg4 n4 leg4 {79.2k*rscale}
Rleg5 n5 leg5 {79.2k*rscale}
Rleg6 n6 leg6 {79.2k*rscale}
Rleg7 out leg7 {79.2k*rscale}
Rser0 n0 n1 {40k*rscale}
Rser1 n1 n2 {40k*rscale}
Rser2 n2 n3 {40k*rscale}
Rser3 n3 n4 {40k*rscale}
Rser4 n4 n5 {40k*rscale}
Rser5 n5 n6 {40k*rscale}
Rser6 n6 out {40k*rscale}

Cw_bar0 bar0 vss {0.15f*wscale*cscale}
Cw_bar1 bar1 vss {0.15f*wscale*cscale}
Cw_bar2 bar2 vss {0.15f*wscale*cscale}
Cw_bar3 bar3 vss {0.15f*wscale*cscale}
Cw_bar4 bar4 vss {0.15f*wscale*cscale}
Cw_bar5 bar5 vss {0.15f*wscale*cscale}
Cw_bar6 bar6 vss {0.15f*wscale*cscale}
Cw_bar7 bar7 vss {0.15f*wscale*cscale}
Cw_leg0 leg0 vss {0.15f*wscale*cscale}
Cw_leg1 leg1 vss {0.15f*wscale*cscale}
Cw_leg2 leg2 vss {0.15f*wscale*cscale}
Cw_leg3 leg3 vss {0.15f*wscale*cscale}
Cw_leg4 leg4 vss {0.15f*wscale*cscale}
Cw_leg5 leg5 vss {0.15f*wscale*cscale}
Cw_leg6 leg6 vss {0.15f*wscale*cscale}
Cw_leg7 leg7 vss {0.15f*wscale*cscale}
Cw_legt legt vss {0.15f*wscale*cscale}
Cw_n0 n0 vss {0.15f*wscale*cscale}
Cw_n1 n1 vss {0.15f*wscale*cscale}
Cw_n2 n2 vss {0.15f*wscale*cscale}
Cw_n3 n3 vss {0.15f*wscale*cscale}
Cw_n4 n4 vss {0.15f*wscale*cscale}
Cw_n5 n5 vss {0.15f*wscale*cscale}
Cw_n6 n6 vss {0.15f*wscale*cscale}
Cw_out out vss {0.15f*wscale*cscale}
.ends refdac8
