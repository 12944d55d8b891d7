v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=in}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=inb}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=vcm}
C {opin.sym} -600 -250 0 0 {name=p6 lab=cm_sense}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=src_bias}
C {ipin.sym} -600 -190 0 0 {name=p8 lab=reset}
C {ipin.sym} -600 -160 0 0 {name=p9 lab=reset_b}
C {ipin.sym} -600 -130 0 0 {name=p10 lab=out}
C {iopin.sym} -600 -100 0 0 {name=p11 lab=tune}
C {iopin.sym} -600 -70 0 0 {name=p12 lab=dump}
C {ipin.sym} -600 -40 0 0 {name=p13 lab=cp_nbias}
C {ipin.sym} -600 -10 0 0 {name=p14 lab=cp_pbias}
C {ipin.sym} -600 20 0 0 {name=p15 lab=en}
C {ipin.sym} -600 50 0 0 {name=p16 lab=nbias}
C {input_bias.sym} 0 0 0 0 {name=xbias}
C {lab_pin.sym} 0 100 0 0 {name=l1 lab=vss}
C {lab_pin.sym} -100 -40 0 0 {name=l2 lab=in}
C {lab_pin.sym} -100 0 0 0 {name=l3 lab=inb}
C {lab_pin.sym} -100 40 0 0 {name=l4 lab=vcm}
C {lab_pin.sym} 100 -40 0 0 {name=l5 lab=cm_sense}
C {lab_pin.sym} 100 0 0 0 {name=l6 lab=nbias}
C {reset_pair.sym} 400 0 0 0 {name=xreset}
C {lab_pin.sym} 400 -120 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 400 120 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 520 -60 0 0 {name=l9 lab=in}
C {lab_pin.sym} 520 -20 0 0 {name=l10 lab=inb}
C {lab_pin.sym} 280 -60 0 0 {name=l11 lab=reset}
C {lab_pin.sym} 280 -20 0 0 {name=l12 lab=reset_b}
C {lab_pin.sym} 280 20 0 0 {name=l13 lab=tune}
C {lab_pin.sym} 520 20 0 0 {name=l14 lab=src_bias}
C {lab_pin.sym} 280 60 0 0 {name=l15 lab=en}
C {autotune.sym} 800 0 0 0 {name=xtune}
C {lab_pin.sym} 800 -120 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 800 120 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 680 -40 0 0 {name=l18 lab=out}
C {lab_pin.sym} 920 -40 0 0 {name=l19 lab=tune}
C {lab_pin.sym} 920 0 0 0 {name=l20 lab=dump}
C {lab_pin.sym} 680 0 0 0 {name=l21 lab=cp_nbias}
C {lab_pin.sym} 680 40 0 0 {name=l22 lab=cp_pbias}
C {lab_pin.sym} 680 80 0 0 {name=l23 lab=en}
C {lab_pin.sym} 100 40 0 0 {name=l24 lab=en}
