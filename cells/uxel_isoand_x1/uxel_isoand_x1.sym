v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
lvs_format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=ISO dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=Y dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {A} -55 -26 0 0 0.2 0.2 {}
T {ISO} -55 14 0 0 0.2 0.2 {}
T {Y} 55 -6 0 1 0.2 0.2 {}
T {VDD} 0 -56 0 0 0.15 0.15 {hcenter=true}
T {VSS} 0 44 0 0 0.15 0.15 {hcenter=true}
T {@symname} 8 64 0 0 0.2 0.2 {}
T {@name} -62 -78 0 1 0.2 0.2 {}
