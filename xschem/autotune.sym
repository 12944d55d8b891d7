v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 7 0 -120 0 -100 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 7 0 100 0 120 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=out dir=in}
L 7 -120 -40 -100 -40 {}
T {out} -95 -45 0 0 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=tune dir=inout}
L 7 100 -40 120 -40 {}
T {tune} 95 -45 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=dump dir=inout}
L 7 100 0 120 0 {}
T {dump} 95 -5 0 1 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=cp_nbias dir=in}
L 7 -120 0 -100 0 {}
T {cp_nbias} -95 -5 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=cp_pbias dir=in}
L 7 -120 40 -100 40 {}
T {cp_pbias} -95 35 0 0 0.2 0.2 {}
T {@symname} -40 -85 0 0 0.25 0.25 {}
T {@name} -40 75 0 0 0.25 0.25 {}
B 5 -122.5 77.5 -117.5 82.5 {name=en dir=in}
L 7 -120 80 -100 80 {}
T {en} -95 75 0 0 0.2 0.2 {}
