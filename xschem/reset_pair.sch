v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=in}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=inb}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=reset}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=reset_b}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=tune}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=src_bias}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=en}
T {SINK STEERED BETWEEN IN AND INB} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mstin l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=reset}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=sink_drain}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mstinb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=inb}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=reset_b}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=sink_drain}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {small steering pair, little charge into in and inb} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=Msink l=1u w=3.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l9 lab=sink_drain}
C {lab_pin.sym} 80 200 0 0 {name=l10 lab=tune}
C {lab_pin.sym} 120 230 0 0 {name=l11 lab=sink_source}
C {lab_pin.sym} 120 200 0 0 {name=l12 lab=vss}
T {32 uA near tune 0.6 V and 60 uA or more at the top of the tune span at every corner, long for matching} 140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 350 0 0 {name=Rsink w=0.5u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 320 0 0 {name=l13 lab=sink_source}
C {lab_pin.sym} 100 380 0 0 {name=l14 lab=sink_enable}
T {2 kOhm, tune gain near 0.1 mS} 120 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 500 0 0 {name=Msinken l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 470 0 0 {name=l15 lab=sink_enable}
C {lab_pin.sym} 80 500 0 0 {name=l16 lab=en}
C {lab_pin.sym} 120 530 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 120 500 0 0 {name=l18 lab=vss}
T {wide, a few mV in series} 140 540 0 0 0.2 0.2 {}
T {REPLICA SETS SRC_BIAS} 600 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=Mrepsw l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l19 lab=src_bias}
C {lab_pin.sym} 680 0 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 720 30 0 0 {name=l21 lab=replica_drain}
C {lab_pin.sym} 720 0 0 0 {name=l22 lab=vss}
T {steering switch held on} 740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=Mreplica l=1u w=3.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l23 lab=replica_drain}
C {lab_pin.sym} 680 200 0 0 {name=l24 lab=tune}
C {lab_pin.sym} 720 230 0 0 {name=l25 lab=replica_source}
C {lab_pin.sym} 720 200 0 0 {name=l26 lab=vss}
T {same as Msink, so the source follows tune} 740 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 350 0 0 {name=Rreplica w=0.5u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 320 0 0 {name=l27 lab=replica_source}
C {lab_pin.sym} 700 380 0 0 {name=l28 lab=replica_enable}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 500 0 0 {name=Mrepen l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 470 0 0 {name=l29 lab=replica_enable}
C {lab_pin.sym} 680 500 0 0 {name=l30 lab=en}
C {lab_pin.sym} 720 530 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 720 500 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -250 0 0 {name=Mdiode l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -280 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 880 -250 0 0 {name=l34 lab=src_bias}
C {lab_pin.sym} 920 -220 0 0 {name=l35 lab=src_bias}
C {lab_pin.sym} 920 -250 0 0 {name=l36 lab=vdd}
T {Msource at 1:1} 940 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 800 0 0 {name=Msource l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 770 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 680 800 0 0 {name=l40 lab=src_bias}
C {lab_pin.sym} 720 830 0 0 {name=l41 lab=inb}
C {lab_pin.sym} 720 800 0 0 {name=l42 lab=vdd}
T {same as Mdiode, below 0.25 V of saturation voltage at 32 uA at slow_cold, never switched, so the common mode sees no switching charge} 740 840 0 0 0.2 0.2 {}
