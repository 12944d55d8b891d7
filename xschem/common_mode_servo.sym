v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 7 0 -100 0 -80 {}
T {vdd} 5 -78 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 7 0 80 0 100 {}
T {vss} 5 62 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=cm_sense dir=in}
L 7 -100 -40 -80 -40 {}
T {cm_sense} -75 -45 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vcm dir=in}
L 7 -100 -10 -80 -10 {}
T {vcm} -75 -15 0 0 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=src_bias dir=out}
L 7 80 -10 100 -10 {}
T {src_bias} 75 -15 0 1 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=nbias dir=in}
L 7 -100 20 -80 20 {}
T {nbias} -75 15 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=en dir=in}
L 7 -100 50 -80 50 {}
T {en} -75 45 0 0 0.2 0.2 {}
T {@symname} -60 -60 0 0 0.25 0.25 {}
T {@name} -60 60 0 0 0.25 0.25 {}
