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
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 7 0 80 0 100 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=in dir=inout}
L 7 -100 -40 -80 -40 {}
T {in} -75 -45 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=inb dir=inout}
L 7 -100 0 -80 0 {}
T {inb} -75 -5 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vcm dir=in}
L 7 -100 40 -80 40 {}
T {vcm} -75 35 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=cm_sense dir=out}
L 7 80 -40 100 -40 {}
T {cm_sense} 75 -45 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=nbias dir=in}
L 7 80 0 100 0 {}
T {nbias} 75 -5 0 1 0.2 0.2 {}
T {@symname} -40 -70 0 0 0.25 0.25 {}
T {@name} -40 55 0 0 0.25 0.25 {}
B 5 97.5 37.5 102.5 42.5 {name=en dir=in}
L 7 80 40 100 40 {}
T {en} 75 35 0 1 0.2 0.2 {}
