v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=tune}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=dump}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=cp_nbias}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=cp_pbias}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=en}
T {UP SOURCE} 0 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=Mup l=1.5u w=13.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 80 -200 0 0 {name=l2 lab=cp_pbias}
C {lab_pin.sym} 120 -170 0 0 {name=l3 lab=up_drain}
C {lab_pin.sym} 120 -200 0 0 {name=l4 lab=vdd}
T {24 uA, the bias tree's diode repeated, L=1.5u so its current moves less with tune over the corners} 140 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Muptune l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=up_drain}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=out_b}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=tune}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Mupdump l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=up_drain}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=out}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=dump}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=vdd}
T {to tune while out is high} 240 40 0 0 0.2 0.2 {}
T {DOWN SOURCE} 0 180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Mdntune l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l13 lab=tune}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=out_b}
C {lab_pin.sym} 20 330 0 0 {name=l15 lab=down_drain}
C {lab_pin.sym} 20 300 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=Mdndump l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l17 lab=dump}
C {lab_pin.sym} 180 300 0 0 {name=l18 lab=out}
C {lab_pin.sym} 220 330 0 0 {name=l19 lab=down_drain}
C {lab_pin.sym} 220 300 0 0 {name=l20 lab=vss}
T {from tune while out is low} 240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 500 0 0 {name=Mdown l=2u w=3.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 470 0 0 {name=l21 lab=down_drain}
C {lab_pin.sym} 80 500 0 0 {name=l22 lab=cp_nbias}
C {lab_pin.sym} 120 530 0 0 {name=l23 lab=down_source}
C {lab_pin.sym} 120 500 0 0 {name=l24 lab=vss}
T {6 % wider than its copy Mcpn, which centres the duty over the corners and samples after extraction} 140 540 0 0 0.2 0.2 {}
T {OUTPUT SENSE AND TUNE CAPACITOR} 600 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Minvn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l25 lab=out_b}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=out}
C {lab_pin.sym} 620 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=Minvp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l30 lab=out}
C {lab_pin.sym} 620 -170 0 0 {name=l31 lab=out_b}
C {lab_pin.sym} 620 -200 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=Ctune w=11.4u l=11.4u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l33 lab=tune}
C {lab_pin.sym} 800 30 0 0 {name=l34 lab=vss}
T {0.2 pF, so that the auto-tune loop settles the duty within 40 cycles of enable; faster loops lose phase to the one-cycle delay} 820 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 700 0 0 {name=Mdownen l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 670 0 0 {name=l35 lab=down_source}
C {lab_pin.sym} 80 700 0 0 {name=l36 lab=en}
C {lab_pin.sym} 120 730 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 120 700 0 0 {name=l38 lab=vss}
T {down source off while disabled, cp_nbias stays alive} 140 740 0 0 0.2 0.2 {}
