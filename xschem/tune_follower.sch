v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -670 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -640 0 0 {name=p3 lab=tune}
C {opin.sym} -600 -610 0 0 {name=p4 lab=dump}
C {ipin.sym} -600 -580 0 0 {name=p5 lab=feedback}
C {ipin.sym} -600 -550 0 0 {name=p6 lab=nbias}
C {ipin.sym} -600 -520 0 0 {name=p7 lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M3 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode load, kept small to hold its node pole high} 110 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=left}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=left}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M4 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode load, same as M3} 110 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=right}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=right}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -400 0 0 {name=M5 l=0.3u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2x copy of left, half of M6 to save current} 810 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -430 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 680 -400 0 0 {name=l10 lab=left}
C {lab_pin.sym} 720 -370 0 1 {name=l11 lab=copy_top}
C {lab_pin.sym} 720 -400 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=M5C l=0.13u w=9u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds copy_top near dump, so M5 and M6 see the same drop} 810 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -230 0 1 {name=l13 lab=copy_top}
C {lab_pin.sym} 680 -200 0 0 {name=l14 lab=pair_tail}
C {lab_pin.sym} 720 -170 0 1 {name=l15 lab=sink_gate}
C {lab_pin.sym} 720 -200 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -400 0 0 {name=M6 l=0.3u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4x copy of right, sources about 40 uA at full swing} 1610 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -430 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1480 -400 0 0 {name=l18 lab=right}
C {lab_pin.sym} 1520 -370 0 1 {name=l19 lab=dump}
C {lab_pin.sym} 1520 -400 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=MA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pulls left to vdd while en is low} 1610 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -230 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1480 -200 0 0 {name=l22 lab=en}
C {lab_pin.sym} 1520 -170 0 1 {name=l23 lab=left}
C {lab_pin.sym} 1520 -200 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pulls right to vdd, so M6 is off while en is low} 1610 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l26 lab=en}
C {lab_pin.sym} 1520 30 0 1 {name=l27 lab=right}
C {lab_pin.sym} 1520 0 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pair, 1.25 uA/um in weak inversion} 110 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 1 {name=l29 lab=left}
C {lab_pin.sym} -20 100 0 0 {name=l30 lab=feedback}
C {lab_pin.sym} 20 130 0 1 {name=l31 lab=pair_tail}
C {lab_pin.sym} 20 100 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M2 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {short L lifts Vgs, pair_tail stays 0.1 V up at tune 0.55 V} 110 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 1 {name=l33 lab=right}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=tune}
C {lab_pin.sym} 20 330 0 1 {name=l35 lab=pair_tail}
C {lab_pin.sym} 20 300 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MTC l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wide upper half holds the tail current over the tune range} 110 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 470 0 1 {name=l37 lab=pair_tail}
C {lab_pin.sym} -20 500 0 0 {name=l38 lab=nbias}
C {lab_pin.sym} 20 530 0 1 {name=l39 lab=tail_bottom}
C {lab_pin.sym} 20 500 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MT l=0.5u w=3.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail, 10 uA with MTC, so the output gives about 40 uA either way against the 24 uA pump} 110 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 670 0 1 {name=l41 lab=tail_bottom}
C {lab_pin.sym} -20 700 0 0 {name=l42 lab=nbias}
C {lab_pin.sym} 20 730 0 1 {name=l43 lab=tail_source}
C {lab_pin.sym} 20 700 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=M8C l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {self-cascode reference, wide upper half keeps M8 saturated} 810 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 70 0 1 {name=l45 lab=sink_gate}
C {lab_pin.sym} 680 100 0 0 {name=l46 lab=sink_gate}
C {lab_pin.sym} 720 130 0 1 {name=l47 lab=ref_bottom}
C {lab_pin.sym} 720 100 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=M8 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference, 5 uA} 810 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 270 0 1 {name=l49 lab=ref_bottom}
C {lab_pin.sym} 680 300 0 0 {name=l50 lab=sink_gate}
C {lab_pin.sym} 720 330 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 720 300 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M7C l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2x M8C, keeps the sink flat against dump} 1610 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 270 0 1 {name=l53 lab=dump}
C {lab_pin.sym} 1480 300 0 0 {name=l54 lab=sink_gate}
C {lab_pin.sym} 1520 330 0 1 {name=l55 lab=out_bottom}
C {lab_pin.sym} 1520 300 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=M7 l=0.5u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2x M8, restores the 4x of M6} 1610 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 470 0 1 {name=l57 lab=out_bottom}
C {lab_pin.sym} 1480 500 0 0 {name=l58 lab=sink_gate}
C {lab_pin.sym} 1520 530 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1520 500 0 1 {name=l60 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 750 0 0 {name=C1 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
T {0.39 pF hold, ripple near 20 mV pk-pk at 1 GHz} 1610 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 720 0 1 {name=l61 lab=dump}
C {lab_pin.sym} 1500 780 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MTen l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l63 lab=tail_source}
C {lab_pin.sym} -20 900 0 0 {name=l64 lab=en}
C {lab_pin.sym} 20 930 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l66 lab=vss}
T {tail off while disabled, nbias stays alive} 40 940 0 0 0.2 0.2 {}
T {PARKING WHILE DISABLED} 2400 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -700 0 0 {name=Minvn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum inverter} 2510 -710 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -730 0 1 {name=l301 lab=en_b}
C {lab_pin.sym} 2380 -700 0 1 {name=l302 lab=en}
C {lab_pin.sym} 2420 -670 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 2420 -700 0 1 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -500 0 0 {name=Minvp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -530 0 1 {name=l305 lab=vdd}
C {lab_pin.sym} 2380 -500 0 1 {name=l306 lab=en}
C {lab_pin.sym} 2420 -470 0 1 {name=l307 lab=en_b}
C {lab_pin.sym} 2420 -500 0 1 {name=l308 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -300 0 0 {name=Mparkn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dump held at tune while disabled, so it starts at tune at enable} 2510 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -330 0 1 {name=l309 lab=dump}
C {lab_pin.sym} 2380 -300 0 1 {name=l310 lab=en_b}
C {lab_pin.sym} 2420 -270 0 1 {name=l311 lab=tune}
C {lab_pin.sym} 2420 -300 0 1 {name=l312 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -100 0 0 {name=Mparkp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 1 {name=l313 lab=tune}
C {lab_pin.sym} 2380 -100 0 1 {name=l314 lab=en}
C {lab_pin.sym} 2420 -70 0 1 {name=l315 lab=dump}
C {lab_pin.sym} 2420 -100 0 1 {name=l316 lab=vdd}
