.subckt sdl in out vbp vbn vdd vss

* starved stages
Nsp1 p1 vbp vdd vdd pmos_lvt l=21n nfin=1 $ pull-up starve, mirrors the bias dac
Nip1 s1 in p1 vdd pmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nin1 s1 in n1 vss nmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nsn1 n1 vbn vss vss nmos_lvt l=21n nfin=1 $ pull-down starve, mirrors the bias dac
Nsp2 p2 vbp vdd vdd pmos_lvt l=21n nfin=1 $ pull-up starve, mirrors the bias dac
Nip2 s2 s1 p2 vdd pmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nin2 s2 s1 n2 vss nmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nsn2 n2 vbn vss vss nmos_lvt l=21n nfin=1 $ pull-down starve, mirrors the bias dac
Nsp3 p3 vbp vdd vdd pmos_lvt l=21n nfin=1 $ pull-up starve, mirrors the bias dac
Nip3 s3 s2 p3 vdd pmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nin3 s3 s2 n3 vss nmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nsn3 n3 vbn vss vss nmos_lvt l=21n nfin=1 $ pull-down starve, mirrors the bias dac
Nsp4 p4 vbp vdd vdd pmos_lvt l=21n nfin=1 $ pull-up starve, mirrors the bias dac
Nip4 s4 s3 p4 vdd pmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nin4 s4 s3 n4 vss nmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nsn4 n4 vbn vss vss nmos_lvt l=21n nfin=1 $ pull-down starve, mirrors the bias dac
Nsp5 p5 vbp vdd vdd pmos_lvt l=21n nfin=1 $ pull-up starve, mirrors the bias dac
Nip5 s5 s4 p5 vdd pmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nin5 s5 s4 n5 vss nmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nsn5 n5 vbn vss vss nmos_lvt l=21n nfin=1 $ pull-down starve, mirrors the bias dac
Nsp6 p6 vbp vdd vdd pmos_lvt l=21n nfin=1 $ pull-up starve, mirrors the bias dac
Nip6 s6 s5 p6 vdd pmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nin6 s6 s5 n6 vss nmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nsn6 n6 vbn vss vss nmos_lvt l=21n nfin=1 $ pull-down starve, mirrors the bias dac
Nsp7 p7 vbp vdd vdd pmos_lvt l=21n nfin=1 $ pull-up starve, mirrors the bias dac
Nip7 s7 s6 p7 vdd pmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nin7 s7 s6 n7 vss nmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nsn7 n7 vbn vss vss nmos_lvt l=21n nfin=1 $ pull-down starve, mirrors the bias dac
Nsp8 p8 vbp vdd vdd pmos_lvt l=21n nfin=1 $ pull-up starve, mirrors the bias dac
Nip8 s8 s7 p8 vdd pmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nin8 s8 s7 n8 vss nmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nsn8 n8 vbn vss vss nmos_lvt l=21n nfin=1 $ pull-down starve, mirrors the bias dac
Nsp9 p9 vbp vdd vdd pmos_lvt l=21n nfin=1 $ pull-up starve, mirrors the bias dac
Nip9 s9 s8 p9 vdd pmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nin9 s9 s8 n9 vss nmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nsn9 n9 vbn vss vss nmos_lvt l=21n nfin=1 $ pull-down starve, mirrors the bias dac
Nsp10 p10 vbp vdd vdd pmos_lvt l=21n nfin=1 $ pull-up starve, mirrors the bias dac
Nip10 s10 s9 p10 vdd pmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nin10 s10 s9 n10 vss nmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nsn10 n10 vbn vss vss nmos_lvt l=21n nfin=1 $ pull-down starve, mirrors the bias dac
Nsp11 p11 vbp vdd vdd pmos_lvt l=21n nfin=1 $ pull-up starve, mirrors the bias dac
Nip11 s11 s10 p11 vdd pmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nin11 s11 s10 n11 vss nmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nsn11 n11 vbn vss vss nmos_lvt l=21n nfin=1 $ pull-down starve, mirrors the bias dac
Nsp12 p12 vbp vdd vdd pmos_lvt l=21n nfin=1 $ pull-up starve, mirrors the bias dac
Nip12 s12 s11 p12 vdd pmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nin12 s12 s11 n12 vss nmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nsn12 n12 vbn vss vss nmos_lvt l=21n nfin=1 $ pull-down starve, mirrors the bias dac
Nsp13 p13 vbp vdd vdd pmos_lvt l=21n nfin=1 $ pull-up starve, mirrors the bias dac
Nip13 s13 s12 p13 vdd pmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nin13 s13 s12 n13 vss nmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nsn13 n13 vbn vss vss nmos_lvt l=21n nfin=1 $ pull-down starve, mirrors the bias dac
Nsp14 p14 vbp vdd vdd pmos_lvt l=21n nfin=1 $ pull-up starve, mirrors the bias dac
Nip14 s14 s13 p14 vdd pmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nin14 s14 s13 n14 vss nmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nsn14 n14 vbn vss vss nmos_lvt l=21n nfin=1 $ pull-down starve, mirrors the bias dac
Nsp15 p15 vbp vdd vdd pmos_lvt l=21n nfin=1 $ pull-up starve, mirrors the bias dac
Nip15 s15 s14 p15 vdd pmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nin15 s15 s14 n15 vss nmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nsn15 n15 vbn vss vss nmos_lvt l=21n nfin=1 $ pull-down starve, mirrors the bias dac
Nsp16 p16 vbp vdd vdd pmos_lvt l=21n nfin=1 $ pull-up starve, mirrors the bias dac
Nip16 s16 s15 p16 vdd pmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nin16 s16 s15 n16 vss nmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nsn16 n16 vbn vss vss nmos_lvt l=21n nfin=1 $ pull-down starve, mirrors the bias dac
Nsp17 p17 vbp vdd vdd pmos_lvt l=21n nfin=1 $ pull-up starve, mirrors the bias dac
Nip17 s17 s16 p17 vdd pmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nin17 s17 s16 n17 vss nmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nsn17 n17 vbn vss vss nmos_lvt l=21n nfin=1 $ pull-down starve, mirrors the bias dac
Nsp18 p18 vbp vdd vdd pmos_lvt l=21n nfin=1 $ pull-up starve, mirrors the bias dac
Nip18 s18 s17 p18 vdd pmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nin18 s18 s17 n18 vss nmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nsn18 n18 vbn vss vss nmos_lvt l=21n nfin=1 $ pull-down starve, mirrors the bias dac
Nsp19 p19 vbp vdd vdd pmos_lvt l=21n nfin=1 $ pull-up starve, mirrors the bias dac
Nip19 s19 s18 p19 vdd pmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nin19 s19 s18 n19 vss nmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nsn19 n19 vbn vss vss nmos_lvt l=21n nfin=1 $ pull-down starve, mirrors the bias dac
Nsp20 p20 vbp vdd vdd pmos_lvt l=21n nfin=1 $ pull-up starve, mirrors the bias dac
Nip20 s20 s19 p20 vdd pmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nin20 s20 s19 n20 vss nmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nsn20 n20 vbn vss vss nmos_lvt l=21n nfin=1 $ pull-down starve, mirrors the bias dac
Nsp21 p21 vbp vdd vdd pmos_lvt l=21n nfin=1 $ pull-up starve, mirrors the bias dac
Nip21 s21 s20 p21 vdd pmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nin21 s21 s20 n21 vss nmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nsn21 n21 vbn vss vss nmos_lvt l=21n nfin=1 $ pull-down starve, mirrors the bias dac
Nsp22 p22 vbp vdd vdd pmos_lvt l=21n nfin=1 $ pull-up starve, mirrors the bias dac
Nip22 s22 s21 p22 vdd pmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nin22 s22 s21 n22 vss nmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nsn22 n22 vbn vss vss nmos_lvt l=21n nfin=1 $ pull-down starve, mirrors the bias dac
Nsp23 p23 vbp vdd vdd pmos_lvt l=21n nfin=1 $ pull-up starve, mirrors the bias dac
Nip23 s23 s22 p23 vdd pmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nin23 s23 s22 n23 vss nmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nsn23 n23 vbn vss vss nmos_lvt l=21n nfin=1 $ pull-down starve, mirrors the bias dac
Nsp24 p24 vbp vdd vdd pmos_lvt l=21n nfin=1 $ pull-up starve, mirrors the bias dac
Nip24 s24 s23 p24 vdd pmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nin24 s24 s23 n24 vss nmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nsn24 n24 vbn vss vss nmos_lvt l=21n nfin=1 $ pull-down starve, mirrors the bias dac
Nsp25 p25 vbp vdd vdd pmos_lvt l=21n nfin=1 $ pull-up starve, mirrors the bias dac
Nip25 s25 s24 p25 vdd pmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nin25 s25 s24 n25 vss nmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nsn25 n25 vbn vss vss nmos_lvt l=21n nfin=1 $ pull-down starve, mirrors the bias dac
Nsp26 p26 vbp vdd vdd pmos_lvt l=21n nfin=1 $ pull-up starve, mirrors the bias dac
Nip26 s26 s25 p26 vdd pmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nin26 s26 s25 n26 vss nmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nsn26 n26 vbn vss vss nmos_lvt l=21n nfin=1 $ pull-down starve, mirrors the bias dac
Nsp27 p27 vbp vdd vdd pmos_lvt l=21n nfin=1 $ pull-up starve, mirrors the bias dac
Nip27 s27 s26 p27 vdd pmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nin27 s27 s26 n27 vss nmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nsn27 n27 vbn vss vss nmos_lvt l=21n nfin=1 $ pull-down starve, mirrors the bias dac
Nsp28 p28 vbp vdd vdd pmos_lvt l=21n nfin=1 $ pull-up starve, mirrors the bias dac
Nip28 s28 s27 p28 vdd pmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nin28 s28 s27 n28 vss nmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nsn28 n28 vbn vss vss nmos_lvt l=21n nfin=1 $ pull-down starve, mirrors the bias dac
Nsp29 p29 vbp vdd vdd pmos_lvt l=21n nfin=1 $ pull-up starve, mirrors the bias dac
Nip29 s29 s28 p29 vdd pmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nin29 s29 s28 n29 vss nmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nsn29 n29 vbn vss vss nmos_lvt l=21n nfin=1 $ pull-down starve, mirrors the bias dac
Nsp30 p30 vbp vdd vdd pmos_lvt l=21n nfin=1 $ pull-up starve, mirrors the bias dac
Nip30 s30 s29 p30 vdd pmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nin30 s30 s29 n30 vss nmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nsn30 n30 vbn vss vss nmos_lvt l=21n nfin=1 $ pull-down starve, mirrors the bias dac
Nsp31 p31 vbp vdd vdd pmos_lvt l=21n nfin=1 $ pull-up starve, mirrors the bias dac
Nip31 s31 s30 p31 vdd pmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nin31 s31 s30 n31 vss nmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nsn31 n31 vbn vss vss nmos_lvt l=21n nfin=1 $ pull-down starve, mirrors the bias dac
Nsp32 p32 vbp vdd vdd pmos_lvt l=21n nfin=1 $ pull-up starve, mirrors the bias dac
Nip32 s32 s31 p32 vdd pmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nin32 s32 s31 n32 vss nmos_lvt l=21n nfin=1 $ minimum switch, least load on the stage before
Nsn32 n32 vbn vss vss nmos_lvt l=21n nfin=1 $ pull-down starve, mirrors the bias dac

* output buffer
Nbp1 b1 s32 vdd vdd pmos_lvt l=21n nfin=2 $ squares up the starved edge
Nbn1 b1 s32 vss vss nmos_lvt l=21n nfin=2 $ squares up the starved edge
Nbp2 out b1 vdd vdd pmos_lvt l=21n nfin=12 $ drives eight deskew inputs and 20 ff of fan-out wire at ss_105c
Nbn2 out b1 vss vss nmos_lvt l=21n nfin=12 $ drives eight deskew inputs and 20 ff of fan-out wire at ss_105c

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
Cw_s15 s15 vss {0.15f*wscale*cscale}
Cw_s16 s16 vss {0.15f*wscale*cscale}
Cw_s17 s17 vss {0.15f*wscale*cscale}
Cw_s18 s18 vss {0.15f*wscale*cscale}
Cw_s19 s19 vss {0.15f*wscale*cscale}
Cw_s20 s20 vss {0.15f*wscale*cscale}
Cw_s21 s21 vss {0.15f*wscale*cscale}
Cw_s22 s22 vss {0.15f*wscale*cscale}
Cw_s23 s23 vss {0.15f*wscale*cscale}
Cw_s24 s24 vss {0.15f*wscale*cscale}
Cw_s25 s25 vss {0.15f*wscale*cscale}
Cw_s26 s26 vss {0.15f*wscale*cscale}
Cw_s27 s27 vss {0.15f*wscale*cscale}
Cw_s28 s28 vss {0.15f*wscale*cscale}
Cw_s29 s29 vss {0.15f*wscale*cscale}
Cw_s30 s30 vss {0.15f*wscale*cscale}
Cw_s31 s31 vss {0.15f*wscale*cscale}
Cw_s32 s32 vss {0.15f*wscale*cscale}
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
Cw_p15 p15 vss {0.15f*wscale*cscale}
Cw_p16 p16 vss {0.15f*wscale*cscale}
Cw_p17 p17 vss {0.15f*wscale*cscale}
Cw_p18 p18 vss {0.15f*wscale*cscale}
Cw_p19 p19 vss {0.15f*wscale*cscale}
Cw_p20 p20 vss {0.15f*wscale*cscale}
Cw_p21 p21 vss {0.15f*wscale*cscale}
Cw_p22 p22 vss {0.15f*wscale*cscale}
Cw_p23 p23 vss {0.15f*wscale*cscale}
Cw_p24 p24 vss {0.15f*wscale*cscale}
Cw_p25 p25 vss {0.15f*wscale*cscale}
Cw_p26 p26 vss {0.15f*wscale*cscale}
Cw_p27 p27 vss {0.15f*wscale*cscale}
Cw_p28 p28 vss {0.15f*wscale*cscale}
Cw_p29 p29 vss {0.15f*wscale*cscale}
Cw_p30 p30 vss {0.15f*wscale*cscale}
Cw_p31 p31 vss {0.15f*wscale*cscale}
Cw_p32 p32 vss {0.15f*wscale*cscale}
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
Cw_n15 n15 vss {0.15f*wscale*cscale}
Cw_n16 n16 vss {0.15f*wscale*cscale}
Cw_n17 n17 vss {0.15f*wscale*cscale}
Cw_n18 n18 vss {0.15f*wscale*cscale}
Cw_n19 n19 vss {0.15f*wscale*cscale}
Cw_n20 n20 vss {0.15f*wscale*cscale}
Cw_n21 n21 vss {0.15f*wscale*cscale}
Cw_n22 n22 vss {0.15f*wscale*cscale}
Cw_n23 n23 vss {0.15f*wscale*cscale}
Cw_n24 n24 vss {0.15f*wscale*cscale}
Cw_n25 n25 vss {0.15f*wscale*cscale}
Cw_n26 n26 vss {0.15f*wscale*cscale}
Cw_n27 n27 vss {0.15f*wscale*cscale}
Cw_n28 n28 vss {0.15f*wscale*cscale}
Cw_n29 n29 vss {0.15f*wscale*cscale}
Cw_n30 n30 vss {0.15f*wscale*cscale}
Cw_n31 n31 vss {0.15f*wscale*cscale}
Cw_n32 n32 vss {0.15f*wscale*cscale}
Cw_b1 b1 vss {0.15f*wscale*cscale}
Cw_out out vss {0.15f*wscale*cscale}
.ends sdl
