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
L 4 80 -40 80 180 {}
L 4 80 180 -80 180 {}
L 4 -80 180 -80 -40 {}
L 4 0 -60 0 -40 {}
L 4 0 180 0 200 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
L 4 -100 140 -80 140 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vbias dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=gnd dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=ng dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=b0 dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=b1 dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=b2 dir=inout}
B 5 -102.5 77.5 -97.5 82.5 {name=b3 dir=inout}
B 5 -102.5 97.5 -97.5 102.5 {name=b4 dir=inout}
B 5 -102.5 117.5 -97.5 122.5 {name=en dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=sense dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=iref dir=inout}
B 5 -102.5 137.5 -97.5 142.5 {name=iref_side dir=inout}
T {vbias} 0 -35 0 0 0.2 0.2 {hcenter=true}
T {gnd} 0 165 0 0 0.2 0.2 {hcenter=true}
T {ng} -75 -4 0 0 0.2 0.2 {}
T {b0} -75 16 0 0 0.2 0.2 {}
T {b1} -75 36 0 0 0.2 0.2 {}
T {b2} -75 56 0 0 0.2 0.2 {}
T {b3} -75 76 0 0 0.2 0.2 {}
T {b4} -75 96 0 0 0.2 0.2 {}
T {en} -75 116 0 0 0.2 0.2 {}
T {out} 75 -4 0 1 0.2 0.2 {}
T {sense} 75 16 0 1 0.2 0.2 {}
T {iref} 75 36 0 1 0.2 0.2 {}
T {iref_side} -75 136 0 0 0.2 0.2 {}
T {@symname} 0 70 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} -80 -55 0 0 0.2 0.2 {}
