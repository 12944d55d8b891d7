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
T {ENABLE} 0 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -700 0 0 {name=Minvn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l1 lab=en_b}
C {lab_pin.sym} -20 -700 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -670 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -700 0 1 {name=l4 lab=vss}
T {minimum inverter} 110 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=Minvp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -20 -500 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 -470 0 1 {name=l7 lab=en_b}
C {lab_pin.sym} 20 -500 0 1 {name=l8 lab=vdd}
T {TAIL AND ITS STEERING} 900 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -700 0 0 {name=MT l=0.5u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -730 0 1 {name=l9 lab=ntail}
C {lab_pin.sym} 880 -700 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 920 -670 0 1 {name=l11 lab=tail_source}
C {lab_pin.sym} 920 -700 0 1 {name=l12 lab=vss}
T {tail, about 22 uA at typical, on nbias so it is ready at enable} 1010 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -500 0 0 {name=MTen l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -530 0 1 {name=l13 lab=tail_source}
C {lab_pin.sym} 880 -500 0 0 {name=l14 lab=en}
C {lab_pin.sym} 920 -470 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 -500 0 1 {name=l16 lab=vss}
T {tail off while disabled, nbias stays alive} 1010 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=Mst l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l17 lab=pmirror}
C {lab_pin.sym} 880 -300 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 920 -270 0 1 {name=l19 lab=ntail}
C {lab_pin.sym} 920 -300 0 1 {name=l20 lab=vss}
T {same as the pair, takes the tail once tune falls below about nbias} 1010 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=Mpd l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 880 -100 0 0 {name=l22 lab=pmirror}
C {lab_pin.sym} 920 -70 0 1 {name=l23 lab=pmirror}
C {lab_pin.sym} 920 -100 0 1 {name=l24 lab=vdd}
T {steered tail up to the PMOS pair, 1:1} 1010 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=Mpc l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 880 100 0 0 {name=l26 lab=pmirror}
C {lab_pin.sym} 920 130 0 1 {name=l27 lab=ptail}
C {lab_pin.sym} 920 100 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=Mpoff l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 880 300 0 0 {name=l30 lab=en}
C {lab_pin.sym} 920 330 0 1 {name=l31 lab=pmirror}
C {lab_pin.sym} 920 300 0 1 {name=l32 lab=vdd}
T {mirror off while disabled} 1010 290 0 0 0.2 0.2 {}
T {NMOS PAIR} 1800 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -700 0 0 {name=M1 l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -730 0 1 {name=l33 lab=left}
C {lab_pin.sym} 1780 -700 0 0 {name=l34 lab=feedback}
C {lab_pin.sym} 1820 -670 0 1 {name=l35 lab=ntail}
C {lab_pin.sym} 1820 -700 0 1 {name=l36 lab=vss}
T {short L keeps the tail node low with tune near vdd} 1910 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -500 0 0 {name=M2 l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -530 0 1 {name=l37 lab=right}
C {lab_pin.sym} 1780 -500 0 0 {name=l38 lab=tune}
C {lab_pin.sym} 1820 -470 0 1 {name=l39 lab=ntail}
C {lab_pin.sym} 1820 -500 0 1 {name=l40 lab=vss}
T {PMOS PAIR} 2700 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -700 0 0 {name=P1 l=0.3u w=4.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -730 0 1 {name=l41 lab=ptail}
C {lab_pin.sym} 2680 -700 0 0 {name=l42 lab=feedback}
C {lab_pin.sym} 2720 -670 0 1 {name=l43 lab=pleft}
C {lab_pin.sym} 2720 -700 0 1 {name=l44 lab=vdd}
T {weak inversion, works with tune down to ground, short so that its tail node stays fast} 2810 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -500 0 0 {name=P2 l=0.3u w=4.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -530 0 1 {name=l45 lab=ptail}
C {lab_pin.sym} 2680 -500 0 0 {name=l46 lab=tune}
C {lab_pin.sym} 2720 -470 0 1 {name=l47 lab=pright}
C {lab_pin.sym} 2720 -500 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -300 0 0 {name=Nl l=0.3u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -330 0 1 {name=l49 lab=pleft}
C {lab_pin.sym} 2680 -300 0 0 {name=l50 lab=pleft}
C {lab_pin.sym} 2720 -270 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 2720 -300 0 1 {name=l52 lab=vss}
T {diode loads of the PMOS pair, short so that their pole lies far above the crossover} 2810 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -100 0 0 {name=Nr l=0.3u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -130 0 1 {name=l53 lab=pright}
C {lab_pin.sym} 2680 -100 0 0 {name=l54 lab=pright}
C {lab_pin.sym} 2720 -70 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2720 -100 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 100 0 0 {name=Fl l=0.3u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 70 0 1 {name=l57 lab=right}
C {lab_pin.sym} 2680 100 0 0 {name=l58 lab=pleft}
C {lab_pin.sym} 2720 130 0 1 {name=l59 lab=fold_source}
C {lab_pin.sym} 2720 100 0 1 {name=l60 lab=vss}
T {folded into the right load at 2:1, for the peak current from ground} 2810 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 300 0 0 {name=Fo l=0.3u w=7.92u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 270 0 1 {name=l61 lab=dump}
C {lab_pin.sym} 2680 300 0 0 {name=l62 lab=pright}
C {lab_pin.sym} 2720 330 0 1 {name=l63 lab=fold_source}
C {lab_pin.sym} 2720 300 0 1 {name=l64 lab=vss}
T {sinks from dump directly at 6.6:1, so that the PMOS pair reaches dump through no more mirrors than the NMOS pair, and under the source's 8:1 so that dump leans up while tune ramps from ground} 2810 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 500 0 0 {name=Mfen l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 470 0 1 {name=l65 lab=fold_source}
C {lab_pin.sym} 2680 500 0 0 {name=l66 lab=en}
C {lab_pin.sym} 2720 530 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 2720 500 0 1 {name=l68 lab=vss}
T {folds off while disabled, where the pulled-up loads would leak through them, wide for the direct sink} 2810 490 0 0 0.2 0.2 {}
T {LOADS AND OUTPUT} 3600 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -700 0 0 {name=M3 l=0.2u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -730 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 3580 -700 0 0 {name=l70 lab=left}
C {lab_pin.sym} 3620 -670 0 1 {name=l71 lab=left}
C {lab_pin.sym} 3620 -700 0 1 {name=l72 lab=vdd}
T {diode loads shared by both pairs, short so that the load nodes stay fast} 3710 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -500 0 0 {name=M4 l=0.2u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -530 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 3580 -500 0 0 {name=l74 lab=right}
C {lab_pin.sym} 3620 -470 0 1 {name=l75 lab=right}
C {lab_pin.sym} 3620 -500 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -300 0 0 {name=MA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -330 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 3580 -300 0 0 {name=l78 lab=en}
C {lab_pin.sym} 3620 -270 0 1 {name=l79 lab=left}
C {lab_pin.sym} 3620 -300 0 1 {name=l80 lab=vdd}
T {loads to vdd while disabled} 3710 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -100 0 0 {name=MB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -130 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 3580 -100 0 0 {name=l82 lab=en}
C {lab_pin.sym} 3620 -70 0 1 {name=l83 lab=right}
C {lab_pin.sym} 3620 -100 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 100 0 0 {name=M6 l=0.2u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 70 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 3580 100 0 0 {name=l86 lab=right}
C {lab_pin.sym} 3620 130 0 1 {name=l87 lab=dump}
C {lab_pin.sym} 3620 100 0 1 {name=l88 lab=vdd}
T {sources 4x the right load} 3710 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 300 0 0 {name=M5 l=0.2u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 270 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 3580 300 0 0 {name=l90 lab=left}
C {lab_pin.sym} 3620 330 0 1 {name=l91 lab=sink_gate}
C {lab_pin.sym} 3620 300 0 1 {name=l92 lab=vdd}
T {2x the left load} 3710 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 500 0 0 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 470 0 1 {name=l93 lab=sink_gate}
C {lab_pin.sym} 3580 500 0 0 {name=l94 lab=sink_gate}
C {lab_pin.sym} 3620 530 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 3620 500 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 700 0 0 {name=M7 l=0.5u w=3.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 670 0 1 {name=l97 lab=dump}
C {lab_pin.sym} 3580 700 0 0 {name=l98 lab=sink_gate}
C {lab_pin.sym} 3620 730 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 3620 700 0 1 {name=l100 lab=vss}
T {sinks 3.8x the left load, just under the source so that dump sits on tune in lock, and no cascode so that it still sinks with dump near ground} 3710 690 0 0 0.2 0.2 {}
T {PARKING WHILE DISABLED} 4500 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 -700 0 0 {name=Mparkn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 -730 0 1 {name=l101 lab=dump}
C {lab_pin.sym} 4480 -700 0 0 {name=l102 lab=en_b}
C {lab_pin.sym} 4520 -670 0 1 {name=l103 lab=tune}
C {lab_pin.sym} 4520 -700 0 1 {name=l104 lab=vss}
T {dump held at tune while disabled, so it starts at tune at enable} 4610 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -500 0 0 {name=Mparkp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -530 0 1 {name=l105 lab=tune}
C {lab_pin.sym} 4480 -500 0 0 {name=l106 lab=en}
C {lab_pin.sym} 4520 -470 0 1 {name=l107 lab=dump}
C {lab_pin.sym} 4520 -500 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 5400 0 0 0 {name=C1 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 5400 -30 0 1 {name=l109 lab=hold}
C {lab_pin.sym} 5400 30 0 1 {name=l110 lab=vss}
T {0.25 pF hold, which keeps the crossover below the load nodes' poles where both pairs conduct at fast_hot} 5510 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5400 -300 0 0 {name=Rz w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5400 -330 0 1 {name=l111 lab=dump}
C {lab_pin.sym} 5400 -270 0 1 {name=l112 lab=hold}
T {about 1.35 kOhm, a zero near the crossover} 5510 -310 0 0 0.2 0.2 {}
