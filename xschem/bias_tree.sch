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
C {opin.sym} -400 -130 0 0 {name=p10 lab=pkeep}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=Mcpn l=2u w=3.69u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l37 lab=cp_pbias}
C {lab_pin.sym} 380 400 0 0 {name=l38 lab=cp_nbias}
C {lab_pin.sym} 420 430 0 0 {name=l39 lab=cp_source}
C {lab_pin.sym} 420 400 0 0 {name=l40 lab=vss}
T {24 uA, 6 % under the down source (3.9 um), which centres the duty over the corners and samples} 440 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=Mcpp l=1.5u w=13.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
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
C {sg13g2_pr/cap_cmim.sym} 800 1250 0 0 {name=Cvcm_ref model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1220 0 0 {name=l83 lab=vcm_ref}
C {lab_pin.sym} 800 1280 0 0 {name=l84 lab=vss}
T {unloaded, so the servo compares against a level the bias resistors cannot drag} 820 1250 0 0 0.2 0.2 {}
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
C {sg13g2_pr/cap_cmim.sym} 400 -300 0 0 {name=Cnbias model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -330 0 0 {name=l131 lab=nbias}
C {lab_pin.sym} 400 -270 0 0 {name=l132 lab=vss}
T {1.4 pF absorbs the tails' channel charge at enable, so the tail current starts within a few percent} 420 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -300 0 0 {name=Ccp_nbias model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=l133 lab=cp_nbias}
C {lab_pin.sym} 600 -270 0 0 {name=l134 lab=vss}
T {same for the down source} 620 -300 0 0 0.2 0.2 {}
T {INPUT COMMON MODE, A FIXED SHARE OF VDD} 1200 780 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 1200 900 0 0 {name=Rvcm_top w=0.5u l=240u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 870 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 1200 930 0 0 {name=l142 lab=vcm}
C {sg13g2_pr/rhigh.sym} 1200 1050 0 0 {name=Rvcm_bottom w=0.5u l=300u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1020 0 0 {name=l143 lab=vcm}
C {lab_pin.sym} 1200 1080 0 0 {name=l144 lab=vss}
T {0.55 vdd, room for the sink below and the source above, under 1 uA and never switched} 1220 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1000 0 0 {name=Cvcm_in model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 970 0 0 {name=l145 lab=vcm}
C {lab_pin.sym} 1400 1030 0 0 {name=l146 lab=vss}
T {2 pF, holds vcm still above 0.5 MHz, so the servo sees the bias resistors alone} 1420 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 900 0 0 {name=Rref_top w=0.5u l=480u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 870 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1600 930 0 0 {name=l148 lab=vcm_ref}
C {sg13g2_pr/rhigh.sym} 1600 1050 0 0 {name=Rref_bottom w=0.5u l=600u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1020 0 0 {name=l149 lab=vcm_ref}
C {lab_pin.sym} 1600 1080 0 0 {name=l150 lab=vss}
T {vcm divider at half the current, unloaded} 1620 1090 0 0 0.2 0.2 {}
T {LEVEL-SHIFT BIAS, ALIVE WHILE DISABLED} 0 780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=Mkn l=3.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l49 lab=pkeep}
C {lab_pin.sym} -20 1000 0 0 {name=l50 lab=iref}
C {lab_pin.sym} 20 1030 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l52 lab=vss}
T {about 0.5 uA, never switched, long for matching} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 850 0 0 {name=Mkp l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 820 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} -20 850 0 0 {name=l54 lab=pkeep}
C {lab_pin.sym} 20 880 0 0 {name=l55 lab=pkeep}
C {lab_pin.sym} 20 850 0 0 {name=l56 lab=vdd}
T {diode of the level-shift sources} 40 890 0 0 0.2 0.2 {}
