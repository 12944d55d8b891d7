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
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 7 0 80 0 100 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=in}
L 7 -100 -40 -80 -40 {}
T {inp} -75 -45 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=inn dir=in}
L 7 -100 0 -80 0 {}
T {inn} -75 -5 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=outp dir=out}
L 7 80 -40 100 -40 {}
T {outp} 75 -45 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=outn dir=out}
L 7 80 0 100 0 {}
T {outn} 75 -5 0 1 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=nbias dir=in}
L 7 -100 40 -80 40 {}
T {nbias} -75 35 0 0 0.2 0.2 {}
T {@symname} -40 -70 0 0 0.25 0.25 {}
T {@name} -40 55 0 0 0.25 0.25 {}
B 5 -102.5 57.5 -97.5 62.5 {name=en dir=in}
L 7 -100 60 -80 60 {}
T {en} -75 55 0 0 0.2 0.2 {}
B 5 37.5 -102.5 42.5 -97.5 {name=pkeep dir=in}
L 7 40 -100 40 -80 {}
T {pkeep} 35 -75 0 0 0.2 0.2 {}
