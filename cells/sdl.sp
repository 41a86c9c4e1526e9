.subckt sdl in out vbp vbn vdd vss

* starved stages
Xs1 in s1 vbp vbn vdd vss sdl_stage
Xs2 s1 s2 vbp vbn vdd vss sdl_stage
Xs3 s2 s3 vbp vbn vdd vss sdl_stage
Xs4 s3 s4 vbp vbn vdd vss sdl_stage
Xs5 s4 s5 vbp vbn vdd vss sdl_stage
Xs6 s5 s6 vbp vbn vdd vss sdl_stage
Xs7 s6 s7 vbp vbn vdd vss sdl_stage
Xs8 s7 s8 vbp vbn vdd vss sdl_stage
Xs9 s8 s9 vbp vbn vdd vss sdl_stage
Xs10 s9 s10 vbp vbn vdd vss sdl_stage
Xs11 s10 s11 vbp vbn vdd vss sdl_stage
Xs12 s11 s12 vbp vbn vdd vss sdl_stage
Xs13 s12 s13 vbp vbn vdd vss sdl_stage
Xs14 s13 s14 vbp vbn vdd vss sdl_stage fins=2 $ twice the starve current, a steeper ramp into the buffer's trip point

* output buffer
Nbp1 b1 s14 vdd vdd pmos_lvt l=21n nfin=4 $ 4:4, since 4:5 and 5:4 each left 1.5 ps or more of duty error at ss_105c
Nbn1 b1 s14 vss vss nmos_lvt l=21n nfin=4 $ 4:4, since 4:5 and 5:4 each left 1.5 ps or more of duty error at ss_105c
Nbp2 out b1 vdd vdd pmos_lvt l=21n nfin=21 $ 21:17 matches rise to fall into the lane's strobe fan-out at every corner
Nbn2 out b1 vss vss nmos_lvt l=21n nfin=17 $ 21:17 matches rise to fall into the lane's strobe fan-out at every corner

* wire load
Cw_s1 s1 vss {0.15f*wscale*cscale}
Cw_s2 s2 vss {0.15f*wscale*cscale}
Cw_s3 s3 vss {0.15f*wscale*cscale}
Cw_s4 s4 vss {0.15f*wscale*cscale}
Cw_s5 s5 vss {0.15f*wscale*cscale}
Cw_s6 s6 vss {0.15f*wscale*cscale}
Cw_s7 s7 vss {0.15f*wscale*cscale}
Cw_s8 s8 vss {0.15f*wscale*cscale}
Cw_s9 s9 vss {0.15f*wscale*cscale}
Cw_s10 s10 vss {0.15f*wscale*cscale}
Cw_s11 s11 vss {0.15f*wscale*cscale}
Cw_s12 s12 vss {0.15f*wscale*cscale}
Cw_s13 s13 vss {0.15f*wscale*cscale}
Cw_s14 s14 vss {0.15f*wscale*cscale}
Cw_b1 b1 vss {0.15f*wscale*cscale}
Cw_out out vss {0.15f*wscale*cscale}
.ends sdl

.subckt sdl_stage in out vbp vbn vdd vss fins=1
Nsp p vbp vdd vdd pmos_lvt l=21n nfin={fins} $ pull-up starve, mirrors the bias dac
Nip out in p vdd pmos_slvt l=21n nfin=1 $ slvt, on early in a slow input ramp, so the starve device sets the delay
Nin out in n vss nmos_slvt l=21n nfin=1 $ slvt, on early in a slow input ramp, so the starve device sets the delay
Nsn n vbn vss vss nmos_lvt l=21n nfin={fins} $ pull-down starve, mirrors the bias dac
Cw_p p vss {0.15f*wscale*cscale}
Cw_n n vss {0.15f*wscale*cscale}
.ends sdl_stage
