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
L 4 80 -40 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -40 {}
L 4 0 -60 0 -40 {}
L 4 0 80 0 100 {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vbias dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=gnd dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=pd dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=pg dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=ng dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=cmp_bias dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=sleep dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=wake dir=inout}
T {vbias} 0 -35 0 0 0.2 0.2 {hcenter=true}
T {gnd} 0 65 0 0 0.2 0.2 {hcenter=true}
T {pd} -75 -4 0 0 0.2 0.2 {}
T {pg} 75 -4 0 1 0.2 0.2 {}
T {ng} 75 16 0 1 0.2 0.2 {}
T {cmp_bias} 75 36 0 1 0.2 0.2 {}
T {sleep} -75 36 0 0 0.2 0.2 {}
T {wake} -75 56 0 0 0.2 0.2 {}
T {@symname} 0 20 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} -80 -55 0 0 0.2 0.2 {}
