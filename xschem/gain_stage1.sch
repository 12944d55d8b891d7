v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -180 0 0 {name=p5 lab=outp}
C {opin.sym} -400 -150 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=nbias}
C {ipin.sym} -400 -90 0 0 {name=p8 lab=en}
C {ipin.sym} -400 -60 0 0 {name=p9 lab=pkeep}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R1 w=1u l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=outn}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=R2 w=1u l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 200 -170 0 0 {name=l4 lab=outp}
T {1.5 kOhm, 0.3 V drop with the whole tail} 220 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=6.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=gate_p}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=6.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=gate_n}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=vss}
T {pair about 6.5 um for 100 uA a side, near 15 uA/um, inside 25 fF per input with Miller} 240 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=Mtail l=0.3u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 80 200 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 120 230 0 0 {name=l15 lab=tail_source}
C {lab_pin.sym} 120 200 0 0 {name=l16 lab=vss}
T {200 uA, ten times the reference diode} 140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=Mtailen l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=l17 lab=tail_source}
C {lab_pin.sym} 80 400 0 0 {name=l18 lab=en}
C {lab_pin.sym} 120 430 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 120 400 0 0 {name=l20 lab=vss}
T {series enable switch, about 5 mV, so nbias stays alive while disabled} 140 440 0 0 0.2 0.2 {}
T {LEVEL SHIFT TO THE PAIR GATES} 600 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Mshift1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=pkeep}
C {lab_pin.sym} 620 30 0 0 {name=l23 lab=gate_p}
C {lab_pin.sym} 620 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=Mshift2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l26 lab=pkeep}
C {lab_pin.sym} 820 30 0 0 {name=l27 lab=gate_n}
C {lab_pin.sym} 820 0 0 0 {name=l28 lab=vdd}
T {about 0.5 uA, copies of the keeper diode, on while disabled so the shift is in place at enable} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 200 0 0 {name=Rshift1 w=0.5u l=200u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 0 {name=l29 lab=gate_p}
C {lab_pin.sym} 600 230 0 0 {name=l30 lab=inp}
C {sg13g2_pr/rhigh.sym} 800 200 0 0 {name=Rshift2 w=0.5u l=200u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 170 0 0 {name=l31 lab=gate_n}
C {lab_pin.sym} 800 230 0 0 {name=l32 lab=inn}
T {about 540 kOhm, the gates sit some 0.27 V above in and inb, so the tail keeps its headroom at 1.08 V} 820 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=Cshift1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l33 lab=inp}
C {lab_pin.sym} 1000 230 0 0 {name=l34 lab=gate_p}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=Cshift2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l35 lab=inn}
C {lab_pin.sym} 1200 230 0 0 {name=l36 lab=gate_n}
T {about 100 fF across each resistor, five times the pair's gate, so the edge passes at once} 1220 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=Mreturn1 l=3.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l37 lab=inp}
C {lab_pin.sym} 580 400 0 0 {name=l38 lab=nbias}
C {lab_pin.sym} 620 430 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=Mreturn2 l=3.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l41 lab=inn}
C {lab_pin.sym} 780 400 0 0 {name=l42 lab=nbias}
C {lab_pin.sym} 820 430 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l44 lab=vss}
T {same as the keeper reference Mkn, so it takes the shift current back out of in and inb, never switched} 840 440 0 0 0.2 0.2 {}
