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
B 5 117.5 -62.5 122.5 -57.5 {name=in dir=inout}
L 7 100 -60 120 -60 {}
T {in} 95 -65 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=inb dir=inout}
L 7 100 -20 120 -20 {}
T {inb} 95 -25 0 1 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=reset dir=in}
L 7 -120 -60 -100 -60 {}
T {reset} -95 -65 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=reset_b dir=in}
L 7 -120 -20 -100 -20 {}
T {reset_b} -95 -25 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=tune dir=in}
L 7 -120 20 -100 20 {}
T {tune} -95 15 0 0 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=src_bias dir=inout}
L 7 100 20 120 20 {}
T {src_bias} 95 15 0 1 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=en dir=in}
L 7 -120 60 -100 60 {}
T {en} -95 55 0 0 0.2 0.2 {}
T {@symname} -40 -85 0 0 0.25 0.25 {}
T {@name} -40 75 0 0 0.25 0.25 {}
