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
T {vdd} 5 -95 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 7 0 80 0 100 {}
T {vss} 5 75 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=tune dir=in}
L 7 -100 -60 -80 -60 {}
T {tune} -75 -65 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=dump dir=out}
L 7 80 0 100 0 {}
T {dump} 75 -5 0 1 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=feedback dir=in}
L 7 -100 -20 -80 -20 {}
T {feedback} -75 -25 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=nbias dir=in}
L 7 -100 20 -80 20 {}
T {nbias} -75 15 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=en dir=in}
L 7 -100 60 -80 60 {}
T {en} -75 55 0 0 0.2 0.2 {}
T {@symname} -30 -40 0 0 0.25 0.25 {}
T {@name} -30 30 0 0 0.25 0.25 {}
