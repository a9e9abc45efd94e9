v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -40 {}
L 4 80 0 100 0 {}
L 4 -100 0 -80 0 {}
L 4 80 20 100 20 {}
L 4 -100 20 -80 20 {}
L 4 0 60 0 80 {}
B 5 97.5 -2.5 102.5 2.5 {name=col dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=base dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=rep_c dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=rep_b dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vee dir=inout}
T {col} 75 -4 0 1 0.2 0.2 {}
T {base} -75 -4 0 0 0.2 0.2 {}
T {rep_c} 75 16 0 1 0.2 0.2 {}
T {rep_b} -75 16 0 0 0.2 0.2 {}
T {vee} 0 45 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 10 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} -80 -55 0 0 0.2 0.2 {}
