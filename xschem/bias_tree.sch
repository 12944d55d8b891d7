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
T {TAIL AND PUMP BIAS, ALIVE WHILE DISABLED} 400 -120 0 0 0.3 0.3 {}
T {CHARGE PUMP BIAS} 0 280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=Mcpn l=2u w=3.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l37 lab=cp_pbias}
C {lab_pin.sym} 380 400 0 0 {name=l38 lab=cp_nbias}
C {lab_pin.sym} 420 430 0 0 {name=l39 lab=cp_source}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=Mkn l=2.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l49 lab=keep}
C {lab_pin.sym} -20 1000 0 0 {name=l50 lab=iref}
C {lab_pin.sym} 20 1030 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l52 lab=vss}
T {about 1 uA keeper, never switched, long for matching} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 850 0 0 {name=Mkp l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 820 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} -20 850 0 0 {name=l54 lab=keep}
C {lab_pin.sym} 20 880 0 0 {name=l55 lab=keep}
C {lab_pin.sym} 20 850 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 850 0 0 {name=Mkc l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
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
C {sg13g2_pr/rhigh.sym} 200 1150 0 0 {name=Rvt w=0.5u l=50u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1120 0 0 {name=l65 lab=vcm_tail}
C {lab_pin.sym} 200 1180 0 0 {name=l66 lab=vss}
T {150 kOhm, sets the disabled level of vcm near the enabled one} 220 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 850 0 0 {name=Mbc l=1u w=3.5u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 820 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 380 850 0 0 {name=l68 lab=keep}
C {lab_pin.sym} 420 880 0 0 {name=l69 lab=boost}
C {lab_pin.sym} 420 850 0 0 {name=l70 lab=vdd}
T {8 uA more while enabled, seven keeper fingers} 440 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=Mbs l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l71 lab=boost}
C {lab_pin.sym} 380 1000 0 0 {name=l72 lab=en_b}
C {lab_pin.sym} 420 1030 0 0 {name=l73 lab=vcm}
C {lab_pin.sym} 420 1000 0 0 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=Mvb l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l75 lab=vcm}
C {lab_pin.sym} 580 1000 0 0 {name=l76 lab=vcm}
C {lab_pin.sym} 620 1030 0 0 {name=l77 lab=boost_source}
C {lab_pin.sym} 620 1000 0 0 {name=l78 lab=vss}
T {first pair replica, 27 uA/um, enough above the pair to cover its body effect} 640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=Mbd l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 0 {name=l95 lab=boost_tail}
C {lab_pin.sym} 580 1100 0 0 {name=l96 lab=en}
C {lab_pin.sym} 620 1130 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 620 1100 0 0 {name=l98 lab=vss}
T {opens the boost diode while disabled, or it would steal the keeper current} 640 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1000 0 0 {name=Cvcm model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l81 lab=vcm}
C {lab_pin.sym} 800 1030 0 0 {name=l82 lab=vss}
T {55 fF, small so that the keeper and this cap make no pole near the servo crossover} 820 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1250 0 0 {name=Cvcm_ref model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1220 0 0 {name=l83 lab=vcm_ref}
C {lab_pin.sym} 800 1280 0 0 {name=l84 lab=vss}
T {unloaded, so the servo compares against a level the bias resistors cannot drag} 820 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1300 0 0 {name=Mrc l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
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
C {sg13g2_pr/rhigh.sym} 200 1600 0 0 {name=Rrt w=0.5u l=50u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1570 0 0 {name=l93 lab=vcm_ref_tail}
C {lab_pin.sym} 200 1630 0 0 {name=l94 lab=vss}
T {copy of Mvr and Rvt} 220 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=Rnbias w=0.5u l=9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l99 lab=iref}
C {lab_pin.sym} 400 30 0 0 {name=l100 lab=nbias}
T {5 kOhm, keeps the tails' kicks at enable off iref and the keepers} 420 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=Rcp_nbias w=0.5u l=9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l101 lab=iref}
C {lab_pin.sym} 600 30 0 0 {name=l102 lab=cp_nbias}
T {pump gets its own filtered copy} 620 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=Mcpen l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l103 lab=cp_source}
C {lab_pin.sym} 380 600 0 0 {name=l104 lab=en}
C {lab_pin.sym} 420 630 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l106 lab=vss}
T {up bias off while disabled, same as the down source switch so both sources see the same drop} 440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1250 0 0 {name=Mba l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1220 0 0 {name=l107 lab=boost_source}
C {lab_pin.sym} 580 1250 0 0 {name=l108 lab=nbias}
C {lab_pin.sym} 620 1280 0 0 {name=l109 lab=boost_tail}
C {lab_pin.sym} 620 1250 0 0 {name=l110 lab=vss}
T {first tail replica at 90 % of its density, in triode, so its drop tracks the tail saturation voltage} 640 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1300 0 0 {name=Mrbc l=1u w=5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1330 0 0 {name=l111 lab=vcm_ref_boost}
C {lab_pin.sym} 1180 1300 0 0 {name=l112 lab=keep}
C {lab_pin.sym} 1220 1270 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1220 1300 0 0 {name=l114 lab=vdd}
T {12 uA while enabled, ten keeper fingers} 1240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1450 0 0 {name=Mrbs l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1480 0 0 {name=l115 lab=vcm_ref}
C {lab_pin.sym} 1180 1450 0 0 {name=l116 lab=en_b}
C {lab_pin.sym} 1220 1420 0 0 {name=l117 lab=vcm_ref_boost}
C {lab_pin.sym} 1220 1450 0 0 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1450 0 0 {name=Mrrb l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1420 0 0 {name=l119 lab=vcm_ref}
C {lab_pin.sym} 1380 1450 0 0 {name=l120 lab=vcm_ref}
C {lab_pin.sym} 1420 1480 0 0 {name=l121 lab=vcm_ref_source}
C {lab_pin.sym} 1420 1450 0 0 {name=l122 lab=vss}
T {copy of Mvb at 12 uA} 1440 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1600 0 0 {name=Mrra l=0.3u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 0 {name=l123 lab=vcm_ref_source}
C {lab_pin.sym} 1380 1600 0 0 {name=l124 lab=nbias}
C {lab_pin.sym} 1420 1630 0 0 {name=l125 lab=vcm_ref_boost_tail}
C {lab_pin.sym} 1420 1600 0 0 {name=l126 lab=vss}
T {copy of Mba at 12 uA} 1440 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1750 0 0 {name=Mrrd l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1720 0 0 {name=l127 lab=vcm_ref_boost_tail}
C {lab_pin.sym} 1380 1750 0 0 {name=l128 lab=en}
C {lab_pin.sym} 1420 1780 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 1420 1750 0 0 {name=l130 lab=vss}
T {leg open while disabled} 1440 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -300 0 0 {name=Cnbias model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -330 0 0 {name=l131 lab=nbias}
C {lab_pin.sym} 400 -270 0 0 {name=l132 lab=vss}
T {1.4 pF absorbs the tails' channel charge at enable, so the tail current starts within a few percent} 420 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -300 0 0 {name=Ccp_nbias model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=l133 lab=cp_nbias}
C {lab_pin.sym} 600 -270 0 0 {name=l134 lab=vss}
T {same for the down source} 620 -300 0 0 0.2 0.2 {}
