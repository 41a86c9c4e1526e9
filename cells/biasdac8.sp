.subckt biasdac8 b0 b1 b2 b3 b4 b5 b6 b7 vbp vbn vdd vss

* reference, vgs of nrn1 across rref
Nrp2 pg pg vdd vdd pmos_lvt l=21n nfin=1 m=192 $ reference diode, one fin a dac unit
Nrp1 x pg vdd vdd pmos_lvt l=21n nfin=1 m=192 $ copy of the reference into the sense device
Nrn1 x g vss vss nmos_lvt l=21n nfin=1 $ its gate-source voltage sets the current through rref
Nrn2 pg x g vss nmos_lvt l=21n nfin=2 $ follower closing the loop onto rref
Rref g vss {70k*rscale} $ base current near 2.9 ua, each starved stage under 32 ps at ss_105c and code 255
* the loop also has a zero-current state, and rstart pulls x up out of it
Rstart vdd x {2meg*rscale}
Cpg pg vdd {20f*cscale}

* bit inverters
Nbp0 bb0 b0 vdd vdd pmos_lvt l=21n nfin=2 $ two fins, so the operating point can not settle with a bit half driven
Nbn0 bb0 b0 vss vss nmos_lvt l=21n nfin=2 $ two fins, so the operating point can not settle with a bit half driven
Nbp1 bb1 b1 vdd vdd pmos_lvt l=21n nfin=2 $ two fins, so the operating point can not settle with a bit half driven
Nbn1 bb1 b1 vss vss nmos_lvt l=21n nfin=2 $ two fins, so the operating point can not settle with a bit half driven
Nbp2 bb2 b2 vdd vdd pmos_lvt l=21n nfin=2 $ two fins, so the operating point can not settle with a bit half driven
Nbn2 bb2 b2 vss vss nmos_lvt l=21n nfin=2 $ two fins, so the operating point can not settle with a bit half driven
Nbp3 bb3 b3 vdd vdd pmos_lvt l=21n nfin=2 $ two fins, so the operating point can not settle with a bit half driven
Nbn3 bb3 b3 vss vss nmos_lvt l=21n nfin=2 $ two fins, so the operating point can not settle with a bit half driven
Nbp4 bb4 b4 vdd vdd pmos_lvt l=21n nfin=2 $ two fins, so the operating point can not settle with a bit half driven
Nbn4 bb4 b4 vss vss nmos_lvt l=21n nfin=2 $ two fins, so the operating point can not settle with a bit half driven
Nbp5 bb5 b5 vdd vdd pmos_lvt l=21n nfin=2 $ two fins, so the operating point can not settle with a bit half driven
Nbn5 bb5 b5 vss vss nmos_lvt l=21n nfin=2 $ two fins, so the operating point can not settle with a bit half driven
Nbp6 bb6 b6 vdd vdd pmos_lvt l=21n nfin=2 $ two fins, so the operating point can not settle with a bit half driven
Nbn6 bb6 b6 vss vss nmos_lvt l=21n nfin=2 $ two fins, so the operating point can not settle with a bit half driven
Nbp7 bb7 b7 vdd vdd pmos_lvt l=21n nfin=2 $ two fins, so the operating point can not settle with a bit half driven
Nbn7 bb7 b7 vss vss nmos_lvt l=21n nfin=2 $ two fins, so the operating point can not settle with a bit half driven

* base current
Nu0 d0 pg vdd vdd pmos_lvt l=21n nfin=1 m=128 $ base current, 128 units, so code 0 carries three times code 255
Nw0 vbn vdd d0 vss nmos_lvt l=21n nfin=1 m=128 $ always on, same drop as the bit switches

* binary steps
Nu1 d1 pg vdd vdd pmos_lvt l=21n nfin=1 m=1 $ one unit
Nw1 vbn bb0 d1 vss nmos_lvt l=21n nfin=1 m=1 $ one switch fin a unit, on while the bit is low
Nx1 dump b0 d1 vss nmos_lvt l=21n nfin=1 m=1 $ steers the unit to the dump while the bit is high
Nu2 d2 pg vdd vdd pmos_lvt l=21n nfin=1 m=2 $ two units
Nw2 vbn bb1 d2 vss nmos_lvt l=21n nfin=1 m=2 $ one switch fin a unit, on while the bit is low
Nx2 dump b1 d2 vss nmos_lvt l=21n nfin=1 m=2 $ steers the unit to the dump while the bit is high
Nu3 d3 pg vdd vdd pmos_lvt l=21n nfin=1 m=4 $ four units
Nw3 vbn bb2 d3 vss nmos_lvt l=21n nfin=1 m=4 $ one switch fin a unit, on while the bit is low
Nx3 dump b2 d3 vss nmos_lvt l=21n nfin=1 m=4 $ steers the unit to the dump while the bit is high
Nu4 d4 pg vdd vdd pmos_lvt l=21n nfin=1 m=8 $ eight units
Nw4 vbn bb3 d4 vss nmos_lvt l=21n nfin=1 m=8 $ one switch fin a unit, on while the bit is low
Nx4 dump b3 d4 vss nmos_lvt l=21n nfin=1 m=8 $ steers the unit to the dump while the bit is high
Nu5 d5 pg vdd vdd pmos_lvt l=21n nfin=1 m=16 $ 16 units
Nw5 vbn bb4 d5 vss nmos_lvt l=21n nfin=1 m=16 $ one switch fin a unit, on while the bit is low
Nx5 dump b4 d5 vss nmos_lvt l=21n nfin=1 m=16 $ steers the unit to the dump while the bit is high
Nu6 d6 pg vdd vdd pmos_lvt l=21n nfin=1 m=32 $ 32 units
Nw6 vbn bb5 d6 vss nmos_lvt l=21n nfin=1 m=32 $ one switch fin a unit, on while the bit is low
Nx6 dump b5 d6 vss nmos_lvt l=21n nfin=1 m=32 $ steers the unit to the dump while the bit is high
Nu7 d7 pg vdd vdd pmos_lvt l=21n nfin=1 m=64 $ 64 units
Nw7 vbn bb6 d7 vss nmos_lvt l=21n nfin=1 m=64 $ one switch fin a unit, on while the bit is low
Nx7 dump b6 d7 vss nmos_lvt l=21n nfin=1 m=64 $ steers the unit to the dump while the bit is high
Nu8 d8 pg vdd vdd pmos_lvt l=21n nfin=1 m=128 $ 128 units
Nw8 vbn bb7 d8 vss nmos_lvt l=21n nfin=1 m=128 $ one switch fin a unit, on while the bit is low
Nx8 dump b7 d8 vss nmos_lvt l=21n nfin=1 m=128 $ steers the unit to the dump while the bit is high

* dump held near vbn
Nu9 dump pg vdd vdd pmos_lvt l=21n nfin=1 m=192 $ steady current into the dump, so its voltage stays near vbn's
Ndd dump dump vss vss nmos_lvt l=21n nfin=1 $ same as the vbn diode, so a bit that turns on barely moves vbn

* bias outputs
Ndn vbn vbn vss vss nmos_lvt l=21n nfin=1 $ same fin as an sdl pull-down starve, 1:1 mirror
Nmn vbp vbn vss vss nmos_lvt l=21n nfin=1 $ copies the dac current to the pmos side
Ndp vbp vbp vdd vdd pmos_lvt l=21n nfin=1 $ same fin as an sdl pull-up starve, 1:1 mirror

* wire load
Cw_pg pg vss {0.15f*wscale*cscale}
Cw_x x vss {0.15f*wscale*cscale}
Cw_g g vss {0.15f*wscale*cscale}
Cw_d0 d0 vss {0.15f*wscale*cscale}
Cw_d1 d1 vss {0.15f*wscale*cscale}
Cw_d2 d2 vss {0.15f*wscale*cscale}
Cw_d3 d3 vss {0.15f*wscale*cscale}
Cw_d4 d4 vss {0.15f*wscale*cscale}
Cw_d5 d5 vss {0.15f*wscale*cscale}
Cw_d6 d6 vss {0.15f*wscale*cscale}
Cw_d7 d7 vss {0.15f*wscale*cscale}
Cw_d8 d8 vss {0.15f*wscale*cscale}
Cw_dump dump vss {0.15f*wscale*cscale}
Cw_vbn vbn vss {0.15f*wscale*cscale}
Cw_vbp vbp vss {0.15f*wscale*cscale}
Cw_bb0 bb0 vss {0.15f*wscale*cscale}
Cw_bb1 bb1 vss {0.15f*wscale*cscale}
Cw_bb2 bb2 vss {0.15f*wscale*cscale}
Cw_bb3 bb3 vss {0.15f*wscale*cscale}
Cw_bb4 bb4 vss {0.15f*wscale*cscale}
Cw_bb5 bb5 vss {0.15f*wscale*cscale}
Cw_bb6 bb6 vss {0.15f*wscale*cscale}
Cw_bb7 bb7 vss {0.15f*wscale*cscale}
.ends biasdac8
