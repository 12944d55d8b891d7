v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -750 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -720 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -690 0 0 {name=p3 lab=cm_sense}
C {ipin.sym} -400 -660 0 0 {name=p4 lab=vcm}
C {opin.sym} -400 -630 0 0 {name=p5 lab=src_bias}
C {ipin.sym} -400 -600 0 0 {name=p6 lab=nbias}
C {ipin.sym} -400 -570 0 0 {name=p7 lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {about 4 uA/um at typical, so the pair works with its gates near 0.6 V at slow_cold. Small gate area: a light load on cm_sense, and little channel charge drawn from vcm_ref (M2) at enable} -20 55 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=mirror1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=cm_sense}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=degeneration1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M1} 680 55 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -30 0 1 {name=l5 lab=out1}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=vcm}
C {lab_pin.sym} 720 30 0 1 {name=l7 lab=degeneration2}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=M3 l=1u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {the pair keeps about 0.4 V of drain-source voltage at the lock point at slow_cold} -20 -195 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -280 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 -250 0 0 {name=l10 lab=mirror1}
C {lab_pin.sym} 20 -220 0 1 {name=l11 lab=mirror1}
C {lab_pin.sym} 20 -250 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -250 0 0 {name=M4 l=1u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches M3} 680 -195 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -280 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 680 -250 0 0 {name=l14 lab=mirror1}
C {lab_pin.sym} 720 -220 0 1 {name=l15 lab=out1}
C {lab_pin.sym} 720 -250 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=M5 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {about 16 uA at typical, and 10 uA at slow_cold, where it sits in triode at 0.05 V. The more current, with R1, R2 and Rz smaller and C1 larger for the same loop gain, the less noise this stage and Rz put on src_bias} -20 305 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 220 0 1 {name=l17 lab=tail1}
C {lab_pin.sym} -20 250 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 20 280 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 250 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=M6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {opens the tail with en low} -20 505 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 420 0 1 {name=l21 lab=source1}
C {lab_pin.sym} -20 450 0 0 {name=l22 lab=en}
C {lab_pin.sym} 20 480 0 1 {name=l23 lab=tail1}
C {lab_pin.sym} 20 450 0 1 {name=l24 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 -250 0 0 {name=C1 model=cap_cmim w=26.5u l=26.5u m=1 spiceprefix=X}
T {about 1.06 pF, crossover 16 to 21 MHz at the lock point and 10 to 29 MHz at the crossings, fast enough that the trim built during acquisition from vdd unwinds before the window; bottom plate on the diode side} 1380 -195 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 -280 0 1 {name=l25 lab=zero}
C {sg13g2_pr/rppd.sym} 1700 -250 0 0 {name=Rz w=1.5u l=26u model=rppd body=vss spiceprefix=X b=0 m=1}
T {about 4.5 kOhm, a zero near 33 MHz with C1 that gives back the phase which the gain stages' load on in and inb takes near the crossover. Above the zero its noise reaches src_bias through M9 and M10} 1680 -195 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 -280 0 0 {name=l105 lab=out1}
C {lab_pin.sym} 1700 -220 0 0 {name=l106 lab=zero}
C {lab_pin.sym} 1400 -220 0 1 {name=l26 lab=mirror1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 250 0 0 {name=M7 l=1u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {about 34 uA at typical, L=1u holds it over corners. The trim bound is this current either way} 1380 305 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 220 0 1 {name=l27 lab=tail2}
C {lab_pin.sym} 1380 250 0 0 {name=l28 lab=nbias}
C {lab_pin.sym} 1420 280 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1420 250 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 450 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wide, drop under 20 mV} 1380 505 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 420 0 1 {name=l31 lab=source2}
C {lab_pin.sym} 1380 450 0 0 {name=l32 lab=en}
C {lab_pin.sym} 1420 480 0 1 {name=l33 lab=tail2}
C {lab_pin.sym} 1420 450 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M9 l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak inversion for gm, tail keeps 0.3 V at slow_cold} 1380 55 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -30 0 1 {name=l35 lab=up_mirror}
C {lab_pin.sym} 1380 0 0 0 {name=l36 lab=out1}
C {lab_pin.sym} 1420 30 0 1 {name=l37 lab=source2}
C {lab_pin.sym} 1420 0 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M10 l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M9} 2080 55 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 -30 0 1 {name=l39 lab=down_mirror}
C {lab_pin.sym} 2080 0 0 0 {name=l40 lab=mirror1}
C {lab_pin.sym} 2120 30 0 1 {name=l41 lab=source2}
C {lab_pin.sym} 2120 0 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -500 0 0 {name=M11 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode, about 0.7 uA/um} 1380 -445 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -530 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1380 -500 0 0 {name=l44 lab=up_mirror}
C {lab_pin.sym} 1420 -470 0 1 {name=l45 lab=up_mirror}
C {lab_pin.sym} 1420 -500 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -500 0 0 {name=M12 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy of M11 at 1:1} 2080 -445 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 -530 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 2080 -500 0 0 {name=l48 lab=up_mirror}
C {lab_pin.sym} 2120 -470 0 1 {name=l49 lab=src_bias}
C {lab_pin.sym} 2120 -500 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -500 0 0 {name=M13 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches M11} 2780 -445 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 -530 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 2780 -500 0 0 {name=l52 lab=down_mirror}
C {lab_pin.sym} 2820 -470 0 1 {name=l53 lab=down_mirror}
C {lab_pin.sym} 2820 -500 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -500 0 0 {name=M14 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copies M13 into M15} 3480 -445 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 -530 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 3480 -500 0 0 {name=l56 lab=down_mirror}
C {lab_pin.sym} 3520 -470 0 1 {name=l57 lab=sink_mirror}
C {lab_pin.sym} 3520 -500 0 1 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 250 0 0 {name=M15 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode, about 1.5 uA/um, L=1u so the sink bound moves little with src_bias} 2780 305 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 220 0 1 {name=l59 lab=sink_mirror}
C {lab_pin.sym} 2780 250 0 0 {name=l60 lab=sink_mirror}
C {lab_pin.sym} 2820 280 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 2820 250 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 250 0 0 {name=M16 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of M15} 3480 305 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 220 0 1 {name=l63 lab=src_bias}
C {lab_pin.sym} 3480 250 0 0 {name=l64 lab=sink_mirror}
C {lab_pin.sym} 3520 280 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 3520 250 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -750 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS gates to vdd with en low} -20 -695 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -780 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} -20 -750 0 0 {name=l68 lab=en}
C {lab_pin.sym} 20 -720 0 1 {name=l69 lab=mirror1}
C {lab_pin.sym} 20 -750 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -750 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M17} 1380 -695 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -780 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1380 -750 0 0 {name=l72 lab=en}
C {lab_pin.sym} 1420 -720 0 1 {name=l73 lab=up_mirror}
C {lab_pin.sym} 1420 -750 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -750 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M17} 2780 -695 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 -780 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 2780 -750 0 0 {name=l76 lab=en}
C {lab_pin.sym} 2820 -720 0 1 {name=l77 lab=down_mirror}
C {lab_pin.sym} 2820 -750 0 1 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -750 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M17, so out1 starts level with mirror1} 680 -695 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -780 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 680 -750 0 0 {name=l80 lab=en}
C {lab_pin.sym} 720 -720 0 1 {name=l81 lab=out1}
C {lab_pin.sym} 720 -750 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -1000 0 0 {name=M21 l=1u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gate load on out1 like M3 on mirror1, so that out1 falls closer to mirror1 from vdd at enable: the servo starts about 5 mV off balance instead of 12} 680 -945 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -1030 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 680 -1000 0 0 {name=l84 lab=out1}
C {lab_pin.sym} 720 -970 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 720 -1000 0 1 {name=l86 lab=vdd}
C {sg13g2_pr/rhigh.sym} 300 100 0 0 {name=R1 w=1.5u l=16u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 70 0 0 {name=l101 lab=degeneration1}
C {lab_pin.sym} 300 130 0 0 {name=l102 lab=source1}
C {sg13g2_pr/rhigh.sym} 450 100 0 0 {name=R2 w=1.5u l=16u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 70 0 0 {name=l103 lab=degeneration2}
C {lab_pin.sym} 450 130 0 0 {name=l104 lab=source1}
T {15 kOhm each, cuts the pair's transconductance to about 40 % and drops 0.13 V at typical} 470 100 0 0 0.2 0.2 {}
