v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=iref}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=en}
C {opin.sym} -400 -280 0 0 {name=p5 lab=nbias}
C {opin.sym} -400 -250 0 0 {name=p6 lab=vcm}
C {opin.sym} -400 -160 0 0 {name=p9 lab=vcm_ref}
C {opin.sym} -400 -220 0 0 {name=p7 lab=cp_nbias}
C {opin.sym} -400 -190 0 0 {name=p8 lab=cp_pbias}
T {REFERENCE AND ENABLE} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mref l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {10 uA/um, the unit every NMOS source mirrors} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Minvn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=en_b}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=Minvp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=en}
C {lab_pin.sym} 220 -170 0 0 {name=l11 lab=en_b}
C {lab_pin.sym} 220 -200 0 0 {name=l12 lab=vdd}
T {minimum inverter} 240 40 0 0 0.2 0.2 {}
T {TAIL BIAS SWITCH} 400 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Mnbn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l13 lab=iref}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=en}
C {lab_pin.sym} 420 30 0 0 {name=l15 lab=nbias}
C {lab_pin.sym} 420 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=Mnbp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l17 lab=iref}
C {lab_pin.sym} 380 -200 0 0 {name=l18 lab=en_b}
C {lab_pin.sym} 420 -170 0 0 {name=l19 lab=nbias}
C {lab_pin.sym} 420 -200 0 0 {name=l20 lab=vdd}
T {transmission gate, a few mV across it} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Mnbd l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l21 lab=nbias}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=en_b}
C {lab_pin.sym} 620 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l24 lab=vss}
T {holds every tail off while disabled} 640 40 0 0 0.2 0.2 {}
T {CHARGE PUMP BIAS} 0 280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Mcnn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l25 lab=iref}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=en}
C {lab_pin.sym} 20 430 0 0 {name=l27 lab=cp_nbias}
C {lab_pin.sym} 20 400 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Mcnp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l29 lab=iref}
C {lab_pin.sym} -20 600 0 0 {name=l30 lab=en_b}
C {lab_pin.sym} 20 630 0 0 {name=l31 lab=cp_nbias}
C {lab_pin.sym} 20 600 0 0 {name=l32 lab=vdd}
T {own gate so the tails' kicks stay off the pump} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=Mcnd l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l33 lab=cp_nbias}
C {lab_pin.sym} 180 400 0 0 {name=l34 lab=en_b}
C {lab_pin.sym} 220 430 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=Mcpn l=2u w=3.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l37 lab=cp_pbias}
C {lab_pin.sym} 380 400 0 0 {name=l38 lab=cp_nbias}
C {lab_pin.sym} 420 430 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l40 lab=vss}
T {24 uA, a copy of the down source} 440 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=Mcpp l=1u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 380 200 0 0 {name=l42 lab=cp_pbias}
C {lab_pin.sym} 420 230 0 0 {name=l43 lab=cp_pbias}
C {lab_pin.sym} 420 200 0 0 {name=l44 lab=vdd}
T {diode of the up source, same size} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=Mcpu l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l46 lab=en}
C {lab_pin.sym} 620 230 0 0 {name=l47 lab=cp_pbias}
C {lab_pin.sym} 620 200 0 0 {name=l48 lab=vdd}
T {up source off while disabled} 640 240 0 0 0.2 0.2 {}
T {VCM REPLICA} 0 780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=Mkn l=0.3u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l49 lab=keep}
C {lab_pin.sym} -20 1000 0 0 {name=l50 lab=iref}
C {lab_pin.sym} 20 1030 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l52 lab=vss}
T {2 uA keeper, never switched} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 850 0 0 {name=Mkp l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 820 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} -20 850 0 0 {name=l54 lab=keep}
C {lab_pin.sym} 20 880 0 0 {name=l55 lab=keep}
C {lab_pin.sym} 20 850 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 850 0 0 {name=Mkc l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 820 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 180 850 0 0 {name=l58 lab=keep}
C {lab_pin.sym} 220 880 0 0 {name=l59 lab=vcm}
C {lab_pin.sym} 220 850 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=Mvr l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l61 lab=vcm}
C {lab_pin.sym} 180 1000 0 0 {name=l62 lab=vcm}
C {lab_pin.sym} 220 1030 0 0 {name=l63 lab=vcm_tail}
C {lab_pin.sym} 220 1000 0 0 {name=l64 lab=vss}
T {first pair at its 13 uA/um, body effect included} 240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 1150 0 0 {name=Rvt w=0.5u l=25u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1120 0 0 {name=l65 lab=vcm_tail}
C {lab_pin.sym} 200 1180 0 0 {name=l66 lab=vss}
T {75 kOhm, 0.15 V of tail headroom at 2 uA} 220 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 850 0 0 {name=Mbc l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 820 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 380 850 0 0 {name=l68 lab=keep}
C {lab_pin.sym} 420 880 0 0 {name=l69 lab=boost}
C {lab_pin.sym} 420 850 0 0 {name=l70 lab=vdd}
T {8 uA more while enabled, a stiffer vcm} 440 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=Mbs l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l71 lab=boost}
C {lab_pin.sym} 380 1000 0 0 {name=l72 lab=en_b}
C {lab_pin.sym} 420 1030 0 0 {name=l73 lab=vcm}
C {lab_pin.sym} 420 1000 0 0 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=Mvb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l75 lab=vcm}
C {lab_pin.sym} 580 1000 0 0 {name=l76 lab=vcm}
C {lab_pin.sym} 620 1030 0 0 {name=l77 lab=boost_source}
C {lab_pin.sym} 620 1000 0 0 {name=l78 lab=vss}
T {four keeper legs in one, same density} 640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=Mbd l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 0 {name=l95 lab=boost_source}
C {lab_pin.sym} 580 1100 0 0 {name=l96 lab=en}
C {lab_pin.sym} 620 1130 0 0 {name=l97 lab=boost_tail}
C {lab_pin.sym} 620 1100 0 0 {name=l98 lab=vss}
T {opens the boost diode while disabled, or it would steal the keeper current} 640 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 1200 0 0 {name=Rbt w=1.88u l=25u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1170 0 0 {name=l79 lab=boost_tail}
C {lab_pin.sym} 600 1230 0 0 {name=l80 lab=vss}
T {a quarter of Rvt} 620 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1000 0 0 {name=Cvcm model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l81 lab=vcm}
C {lab_pin.sym} 800 1030 0 0 {name=l82 lab=vss}
T {55 fF, small so that the keeper and this cap make no pole near the servo crossover} 820 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1250 0 0 {name=Cvcm_ref model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1220 0 0 {name=l83 lab=vcm_ref}
C {lab_pin.sym} 800 1280 0 0 {name=l84 lab=vss}
T {unloaded, so the servo compares against a level the bias resistors cannot drag} 820 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1300 0 0 {name=Mrc l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1270 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 180 1300 0 0 {name=l86 lab=keep}
C {lab_pin.sym} 220 1330 0 0 {name=l87 lab=vcm_ref}
C {lab_pin.sym} 220 1300 0 0 {name=l88 lab=vdd}
T {second keeper leg, never switched, so vcm_ref is settled at enable} 240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1450 0 0 {name=Mrr l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1420 0 0 {name=l89 lab=vcm_ref}
C {lab_pin.sym} 180 1450 0 0 {name=l90 lab=vcm_ref}
C {lab_pin.sym} 220 1480 0 0 {name=l91 lab=vcm_ref_tail}
C {lab_pin.sym} 220 1450 0 0 {name=l92 lab=vss}
C {sg13g2_pr/rhigh.sym} 200 1600 0 0 {name=Rrt w=0.5u l=25u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1570 0 0 {name=l93 lab=vcm_ref_tail}
C {lab_pin.sym} 200 1630 0 0 {name=l94 lab=vss}
T {copy of Mvr and Rvt} 220 1600 0 0 0.2 0.2 {}
