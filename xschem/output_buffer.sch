v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=nbias}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=en}
C {opin.sym} -400 -220 0 0 {name=p7 lab=out}
C {opin.sym} -400 -190 0 0 {name=p8 lab=reset}
C {opin.sym} -400 -160 0 0 {name=p9 lab=reset_b}
T {DIFFERENTIAL TO SINGLE ENDED} 0 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=Mp1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=mirror_supply}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=mirror}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=mirror}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=Mp2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l5 lab=mirror_supply}
C {lab_pin.sym} 180 -200 0 0 {name=l6 lab=mirror}
C {lab_pin.sym} 220 -170 0 0 {name=l7 lab=single}
C {lab_pin.sym} 220 -200 0 0 {name=l8 lab=vdd}
T {short mirror, its pole sets most of this stage's delay} 240 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=mirror}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l13 lab=single}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 220 30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 220 0 0 0 {name=l16 lab=vss}
T {25 uA/um} 240 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=Mtail l=0.3u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 80 200 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 120 230 0 0 {name=l19 lab=tail_source}
C {lab_pin.sym} 120 200 0 0 {name=l20 lab=vss}
T {300 uA} 140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Mhold l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l21 lab=single}
C {lab_pin.sym} 380 0 0 0 {name=l22 lab=en_b}
C {lab_pin.sym} 420 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l24 lab=vss}
T {keeps reset low while disabled} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Menn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l25 lab=en_b}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=en}
C {lab_pin.sym} 620 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=Menp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l30 lab=en}
C {lab_pin.sym} 620 -170 0 0 {name=l31 lab=en_b}
C {lab_pin.sym} 620 -200 0 0 {name=l32 lab=vdd}
T {OUTPUT INVERTER AND ENABLE GATE} 0 380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Mian l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l33 lab=single_b}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=single}
C {lab_pin.sym} 20 630 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 450 0 0 {name=Miap l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} -20 450 0 0 {name=l38 lab=single}
C {lab_pin.sym} 20 480 0 0 {name=l39 lab=single_b}
C {lab_pin.sym} 20 450 0 0 {name=l40 lab=vdd}
T {small, the mirror node is slow} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=Mon1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l41 lab=out}
C {lab_pin.sym} 180 600 0 0 {name=l42 lab=single_b}
C {lab_pin.sym} 220 630 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=Mon2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l45 lab=out}
C {lab_pin.sym} 380 600 0 0 {name=l46 lab=en_b}
C {lab_pin.sym} 420 630 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 450 0 0 {name=Mop1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 420 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 180 450 0 0 {name=l50 lab=en_b}
C {lab_pin.sym} 220 480 0 0 {name=l51 lab=nor_mid}
C {lab_pin.sym} 220 450 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 450 0 0 {name=Mop2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 420 0 0 {name=l53 lab=nor_mid}
C {lab_pin.sym} 380 450 0 0 {name=l54 lab=single_b}
C {lab_pin.sym} 420 480 0 0 {name=l55 lab=out}
C {lab_pin.sym} 420 450 0 0 {name=l56 lab=vdd}
T {NOR into 20 fF, series PMOS three times wide} 440 490 0 0 0.2 0.2 {}
T {RESET DRIVER} 0 780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=Mrbn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l57 lab=reset_b}
C {lab_pin.sym} -20 1000 0 0 {name=l58 lab=single}
C {lab_pin.sym} 20 1030 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 850 0 0 {name=Mrbp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 820 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} -20 850 0 0 {name=l62 lab=single}
C {lab_pin.sym} 20 880 0 0 {name=l63 lab=reset_b}
C {lab_pin.sym} 20 850 0 0 {name=l64 lab=vdd}
T {own driver, kept off the 20 fF output, sized for the extracted reset lines of the core (about 15 and 10 fF)} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=Mrn l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l65 lab=reset}
C {lab_pin.sym} 180 1000 0 0 {name=l66 lab=reset_b}
C {lab_pin.sym} 220 1030 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 220 1000 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 850 0 0 {name=Mrp l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 820 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 180 850 0 0 {name=l70 lab=reset_b}
C {lab_pin.sym} 220 880 0 0 {name=l71 lab=reset}
C {lab_pin.sym} 220 850 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=Mtailen l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l73 lab=tail_source}
C {lab_pin.sym} 780 200 0 0 {name=l74 lab=en}
C {lab_pin.sym} 820 230 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l76 lab=vss}
T {series enable switch, about 5 mV} 840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=Mmirroren l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -170 0 0 {name=l77 lab=mirror_supply}
C {lab_pin.sym} 780 -200 0 0 {name=l78 lab=en_b}
C {lab_pin.sym} 820 -230 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 820 -200 0 0 {name=l80 lab=vdd}
T {mirror supply off while disabled, or the pair joins vdd to Mhold, about 10 mV} 840 -160 0 0 0.2 0.2 {}
