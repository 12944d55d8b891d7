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
B 5 -122.5 -42.5 -117.5 -37.5 {name=iref dir=in}
L 7 -120 -40 -100 -40 {}
T {iref} -95 -45 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=en dir=in}
L 7 -120 40 -100 40 {}
T {en} -95 35 0 0 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=nbias dir=out}
L 7 100 -60 120 -60 {}
T {nbias} 95 -65 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=vcm dir=out}
L 7 100 -20 120 -20 {}
T {vcm} 95 -25 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=vcm_ref dir=out}
L 7 100 0 120 0 {}
T {vcm_ref} 95 -5 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=cp_nbias dir=out}
L 7 100 20 120 20 {}
T {cp_nbias} 95 15 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=cp_pbias dir=out}
L 7 100 60 120 60 {}
T {cp_pbias} 95 55 0 1 0.2 0.2 {}
T {@symname} -40 -85 0 0 0.25 0.25 {}
T {@name} -40 70 0 0 0.25 0.25 {}
B 5 117.5 77.5 122.5 82.5 {name=pkeep dir=out}
L 7 100 80 120 80 {}
T {pkeep} 95 75 0 1 0.2 0.2 {}
