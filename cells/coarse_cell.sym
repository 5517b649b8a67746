v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -30 -30 30 -30 {}
L 4 30 -30 30 30 {}
L 4 30 30 -30 30 {}
L 4 -30 30 -30 -30 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
L 4 30 20 50 20 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=node dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=sw dir=inout}
B 5 47.5 17.5 52.5 22.5 {name=vss dir=inout}
T {@symname} -25 -10 0 0 0.15 0.15 {}
T {@name} 5 -45 0 0 0.15 0.15 {}
T {node} 3 -28 0 0 0.12 0.12 {}
T {sw} 3 16 0 0 0.12 0.12 {}
