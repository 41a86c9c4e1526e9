.subckt sdl in out vbp vbn vdd vss

* starved stages
Nsp1 p1 vbp vdd vdd pmos_lvt l=21n nfin=1 $ pull-up starve, mirrors the bias dac
Nip1 s1 in p1 vdd pmos_slvt l=21n nfin=1 $ slvt, on early in a slow input ramp, so the starve device sets the delay
Nin1 s1 in n1 vss nmos_slvt l=21n nfin=1 $ slvt, on early in a slow input ramp, so the starve device sets the delay
Nsn1 n1 vbn vss vss nmos_lvt l=21n nfin=1 $ pull-down starve, mirrors the bias dac
Nsp2 p2 vbp vdd vdd pmos_lvt l=21n nfin=1 $ pull-up starve, mirrors the bias dac
Nip2 s2 s1 p2 vdd pmos_slvt l=21n nfin=1 $ slvt, on early in a slow input ramp, so the starve device sets the delay
Nin2 s2 s1 n2 vss nmos_slvt l=21n nfin=1 $ slvt, on early in a slow input ramp, so the starve device sets the delay
Nsn2 n2 vbn vss vss nmos_lvt l=21n nfin=1 $ pull-down starve, mirrors the bias dac
Nsp3 p3 vbp vdd vdd pmos_lvt l=21n nfin=1 $ pull-up starve, mirrors the bias dac
Nip3 s3 s2 p3 vdd pmos_slvt l=21n nfin=1 $ slvt, on early in a slow input ramp, so the starve device sets the delay
Nin3 s3 s2 n3 vss nmos_slvt l=21n nfin=1 $ slvt, on early in a slow input ramp, so the starve device sets the delay
Nsn3 n3 vbn vss vss nmos_lvt l=21n nfin=1 $ pull-down starve, mirrors the bias dac
Nsp4 p4 vbp vdd vdd pmos_lvt l=21n nfin=1 $ pull-up starve, mirrors the bias dac
Nip4 s4 s3 p4 vdd pmos_slvt l=21n nfin=1 $ slvt, on early in a slow input ramp, so the starve device sets the delay
Nin4 s4 s3 n4 vss nmos_slvt l=21n nfin=1 $ slvt, on early in a slow input ramp, so the starve device sets the delay
Nsn4 n4 vbn vss vss nmos_lvt l=21n nfin=1 $ pull-down starve, mirrors the bias dac
Nsp5 p5 vbp vdd vdd pmos_lvt l=21n nfin=1 $ pull-up starve, mirrors the bias dac
Nip5 s5 s4 p5 vdd pmos_slvt l=21n nfin=1 $ slvt, on early in a slow input ramp, so the starve device sets the delay
Nin5 s5 s4 n5 vss nmos_slvt l=21n nfin=1 $ slvt, on early in a slow input ramp, so the starve device sets the delay
Nsn5 n5 vbn vss vss nmos_lvt l=21n nfin=1 $ pull-down starve, mirrors the bias dac
Nsp6 p6 vbp vdd vdd pmos_lvt l=21n nfin=1 $ pull-up starve, mirrors the bias dac
Nip6 s6 s5 p6 vdd pmos_slvt l=21n nfin=1 $ slvt, on early in a slow input ramp, so the starve device sets the delay
Nin6 s6 s5 n6 vss nmos_slvt l=21n nfin=1 $ slvt, on early in a slow input ramp, so the starve device sets the delay
Nsn6 n6 vbn vss vss nmos_lvt l=21n nfin=1 $ pull-down starve, mirrors the bias dac
Nsp7 p7 vbp vdd vdd pmos_lvt l=21n nfin=1 $ pull-up starve, mirrors the bias dac
Nip7 s7 s6 p7 vdd pmos_slvt l=21n nfin=1 $ slvt, on early in a slow input ramp, so the starve device sets the delay
Nin7 s7 s6 n7 vss nmos_slvt l=21n nfin=1 $ slvt, on early in a slow input ramp, so the starve device sets the delay
Nsn7 n7 vbn vss vss nmos_lvt l=21n nfin=1 $ pull-down starve, mirrors the bias dac
Nsp8 p8 vbp vdd vdd pmos_lvt l=21n nfin=1 $ pull-up starve, mirrors the bias dac
Nip8 s8 s7 p8 vdd pmos_slvt l=21n nfin=1 $ slvt, on early in a slow input ramp, so the starve device sets the delay
Nin8 s8 s7 n8 vss nmos_slvt l=21n nfin=1 $ slvt, on early in a slow input ramp, so the starve device sets the delay
Nsn8 n8 vbn vss vss nmos_lvt l=21n nfin=1 $ pull-down starve, mirrors the bias dac
Nsp9 p9 vbp vdd vdd pmos_lvt l=21n nfin=1 $ pull-up starve, mirrors the bias dac
Nip9 s9 s8 p9 vdd pmos_slvt l=21n nfin=1 $ slvt, on early in a slow input ramp, so the starve device sets the delay
Nin9 s9 s8 n9 vss nmos_slvt l=21n nfin=1 $ slvt, on early in a slow input ramp, so the starve device sets the delay
Nsn9 n9 vbn vss vss nmos_lvt l=21n nfin=1 $ pull-down starve, mirrors the bias dac
Nsp10 p10 vbp vdd vdd pmos_lvt l=21n nfin=1 $ pull-up starve, mirrors the bias dac
Nip10 s10 s9 p10 vdd pmos_slvt l=21n nfin=1 $ slvt, on early in a slow input ramp, so the starve device sets the delay
Nin10 s10 s9 n10 vss nmos_slvt l=21n nfin=1 $ slvt, on early in a slow input ramp, so the starve device sets the delay
Nsn10 n10 vbn vss vss nmos_lvt l=21n nfin=1 $ pull-down starve, mirrors the bias dac
Nsp11 p11 vbp vdd vdd pmos_lvt l=21n nfin=1 $ pull-up starve, mirrors the bias dac
Nip11 s11 s10 p11 vdd pmos_slvt l=21n nfin=1 $ slvt, on early in a slow input ramp, so the starve device sets the delay
Nin11 s11 s10 n11 vss nmos_slvt l=21n nfin=1 $ slvt, on early in a slow input ramp, so the starve device sets the delay
Nsn11 n11 vbn vss vss nmos_lvt l=21n nfin=1 $ pull-down starve, mirrors the bias dac
Nsp12 p12 vbp vdd vdd pmos_lvt l=21n nfin=1 $ pull-up starve, mirrors the bias dac
Nip12 s12 s11 p12 vdd pmos_slvt l=21n nfin=1 $ slvt, on early in a slow input ramp, so the starve device sets the delay
Nin12 s12 s11 n12 vss nmos_slvt l=21n nfin=1 $ slvt, on early in a slow input ramp, so the starve device sets the delay
Nsn12 n12 vbn vss vss nmos_lvt l=21n nfin=1 $ pull-down starve, mirrors the bias dac
Nsp13 p13 vbp vdd vdd pmos_lvt l=21n nfin=1 $ pull-up starve, mirrors the bias dac
Nip13 s13 s12 p13 vdd pmos_slvt l=21n nfin=1 $ slvt, on early in a slow input ramp, so the starve device sets the delay
Nin13 s13 s12 n13 vss nmos_slvt l=21n nfin=1 $ slvt, on early in a slow input ramp, so the starve device sets the delay
Nsn13 n13 vbn vss vss nmos_lvt l=21n nfin=1 $ pull-down starve, mirrors the bias dac
Nsp14 p14 vbp vdd vdd pmos_lvt l=21n nfin=2 $ twice the current, a steeper ramp into the buffer's trip point
Nip14 s14 s13 p14 vdd pmos_slvt l=21n nfin=1 $ slvt, on early in a slow input ramp, so the starve device sets the delay
Nin14 s14 s13 n14 vss nmos_slvt l=21n nfin=1 $ slvt, on early in a slow input ramp, so the starve device sets the delay
Nsn14 n14 vbn vss vss nmos_lvt l=21n nfin=2 $ twice the current, a steeper ramp into the buffer's trip point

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
Cw_p1 p1 vss {0.15f*wscale*cscale}
Cw_p2 p2 vss {0.15f*wscale*cscale}
Cw_p3 p3 vss {0.15f*wscale*cscale}
Cw_p4 p4 vss {0.15f*wscale*cscale}
Cw_p5 p5 vss {0.15f*wscale*cscale}
Cw_p6 p6 vss {0.15f*wscale*cscale}
Cw_p7 p7 vss {0.15f*wscale*cscale}
Cw_p8 p8 vss {0.15f*wscale*cscale}
Cw_p9 p9 vss {0.15f*wscale*cscale}
Cw_p10 p10 vss {0.15f*wscale*cscale}
Cw_p11 p11 vss {0.15f*wscale*cscale}
Cw_p12 p12 vss {0.15f*wscale*cscale}
Cw_p13 p13 vss {0.15f*wscale*cscale}
Cw_p14 p14 vss {0.15f*wscale*cscale}
Cw_n1 n1 vss {0.15f*wscale*cscale}
Cw_n2 n2 vss {0.15f*wscale*cscale}
Cw_n3 n3 vss {0.15f*wscale*cscale}
Cw_n4 n4 vss {0.15f*wscale*cscale}
Cw_n5 n5 vss {0.15f*wscale*cscale}
Cw_n6 n6 vss {0.15f*wscale*cscale}
Cw_n7 n7 vss {0.15f*wscale*cscale}
Cw_n8 n8 vss {0.15f*wscale*cscale}
Cw_n9 n9 vss {0.15f*wscale*cscale}
Cw_n10 n10 vss {0.15f*wscale*cscale}
Cw_n11 n11 vss {0.15f*wscale*cscale}
Cw_n12 n12 vss {0.15f*wscale*cscale}
Cw_n13 n13 vss {0.15f*wscale*cscale}
Cw_n14 n14 vss {0.15f*wscale*cscale}
Cw_b1 b1 vss {0.15f*wscale*cscale}
Cw_out out vss {0.15f*wscale*cscale}
.ends sdl
