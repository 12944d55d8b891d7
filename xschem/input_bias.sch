v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=in}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=inb}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=vcm}
C {opin.sym} -400 -180 0 0 {name=p5 lab=cm_sense}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=nbias}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=en}
T {BIAS TO VCM} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=Rbias1 w=0.5u l=25u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vcm}
C {sg13g2_pr/rhigh.sym} 200 0 0 0 {name=Rbias2 w=0.5u l=25u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=inb}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=vcm}
T {75 kOhm each, 2.5 ns or more with the input capacitance} 220 0 0 0 0.2 0.2 {}
T {COMMON MODE SENSE} 0 130 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 250 0 0 {name=Rsense1 w=0.5u l=50u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 220 0 0 {name=l5 lab=in}
C {lab_pin.sym} 0 280 0 0 {name=l6 lab=cm_sense}
C {sg13g2_pr/rhigh.sym} 200 250 0 0 {name=Rsense2 w=0.5u l=50u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 220 0 0 {name=l7 lab=inb}
C {lab_pin.sym} 200 280 0 0 {name=l8 lab=cm_sense}
T {150 kOhm each, twice the bias so it loads the input little} 220 250 0 0 0.2 0.2 {}
T {OFFSET} 0 380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=Moffset l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l9 lab=in}
C {lab_pin.sym} -20 500 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 20 530 0 0 {name=l11 lab=offset_source}
C {lab_pin.sym} 20 500 0 0 {name=l12 lab=vss}
T {long and narrow for about 0.5 uA, so the output rests low in the dark} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=Moffseten l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l13 lab=offset_source}
C {lab_pin.sym} 180 500 0 0 {name=l14 lab=en}
C {lab_pin.sym} 220 530 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 500 0 0 {name=l16 lab=vss}
T {off while disabled, or it loads the vcm keeper} 240 540 0 0 0.2 0.2 {}
