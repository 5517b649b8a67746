v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 40 -50 40 50 {}
L 4 40 50 -40 50 {}
L 4 -40 50 -40 -50 {}
L 4 0 -70 0 -50 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 20 -70 20 -50 {}
L 4 20 50 20 70 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=node dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=u dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=ub dir=in}
B 5 17.5 -72.5 22.5 -67.5 {name=vdd dir=inout}
B 5 17.5 67.5 22.5 72.5 {name=vss dir=inout}
T {@symname} -35 20 0 0 0.15 0.15 {}
T {@name} 5 -45 0 0 0.15 0.15 {}
T {u} -36 -26 0 0 0.12 0.12 {}
T {ub} -36 -6 0 0 0.12 0.12 {}
