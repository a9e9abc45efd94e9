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
L 4 80 -40 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -40 {}
L 4 -20 -60 -20 -40 {}
L 4 20 -60 20 -40 {}
L 4 0 100 0 120 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 -100 40 -80 40 {}
L 4 80 60 100 60 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 80 80 100 80 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vbias dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=vcc dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=gnd dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=pg dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=ng dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=rep_c dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=rep_b dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=feed dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=out dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=sense dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=copy dir=inout}
B 5 -102.5 77.5 -97.5 82.5 {name=sleep dir=inout}
B 5 97.5 77.5 102.5 82.5 {name=wake dir=inout}
T {vbias} -20 -35 0 0 0.2 0.2 {hcenter=true}
T {vcc} 20 -35 0 0 0.2 0.2 {hcenter=true}
T {gnd} 0 85 0 0 0.2 0.2 {hcenter=true}
T {pg} -75 -4 0 0 0.2 0.2 {}
T {ng} -75 16 0 0 0.2 0.2 {}
T {rep_c} 75 -4 0 1 0.2 0.2 {}
T {rep_b} 75 16 0 1 0.2 0.2 {}
T {feed} 75 36 0 1 0.2 0.2 {}
T {out} -75 36 0 0 0.2 0.2 {}
T {sense} 75 56 0 1 0.2 0.2 {}
T {copy} -75 56 0 0 0.2 0.2 {}
T {sleep} -75 76 0 0 0.2 0.2 {}
T {wake} 75 76 0 1 0.2 0.2 {}
T {@symname} 0 30 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} -80 -55 0 0 0.2 0.2 {}
