v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ptat reference, 50 uA in the dense branch} -400 -400 0 0 0.4 0.4 {}
T {8 unit instances at 50 uA, diode connected, vce = vbe} 0 -160 0 0 0.25 0.25 {}
T {64 unit instances at 12.5 uA, area ratio 8 and current ratio 4 give vt ln 32} 0 240 0 0 0.25 0.25 {}
T {rsil sets 12.5 uA from vt ln 32, its tc keeps the current near flat} 3400 -160 0 0 0.25 0.25 {}
T {pmos sources l = 4u, 10u fingers at 6.25 uA each} 3700 -160 0 0 0.25 0.25 {}
T {cascode holds the sparse collectors near 1 v} 3700 240 0 0 0.25 0.25 {}
T {two diodes give the cascode gate} 4100 240 0 0 0.25 0.25 {}
T {nmos mirror diode, 25 uA, 8 um long so that the gate feeds match it} 4500 240 0 0 0.25 0.25 {}
T {start-up, pulls pd down while cg is low} 3700 840 0 0 0.25 0.25 {}
T {estimated wire loads} 5000 -160 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -2060 0 0 {name=p1 lab=vbias}
C {devices/iopin.sym} -400 -2030 0 0 {name=p2 lab=gnd}
C {devices/iopin.sym} -400 -2000 0 0 {name=p3 lab=pd}
C {devices/iopin.sym} -400 -1970 0 0 {name=p4 lab=pg}
C {devices/iopin.sym} -400 -1940 0 0 {name=p5 lab=ng}
C {devices/iopin.sym} -400 -1910 0 0 {name=p6 lab=cmp_bias}
C {devices/iopin.sym} -400 -1880 0 0 {name=p7 lab=sleep}
C {devices/iopin.sym} -400 -1850 0 0 {name=p8 lab=wake}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QA0 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vb}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=gnd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=vb}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=vb}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=gnd}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QA2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=vb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=vb}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=gnd}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QA3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 lab=vb}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=vb}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=gnd}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=QA4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 lab=vb}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=vb}
C {devices/lab_pin.sym} 820 30 0 1 {name=l19 lab=gnd}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=QA5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l21 lab=vb}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=vb}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l23 lab=gnd}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l24 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QA6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l25 lab=vb}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=vb}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l27 lab=gnd}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l28 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=QA7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l29 lab=vb}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 lab=vb}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l31 lab=gnd}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l32 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=QB0 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 370 0 1 {name=l33 lab=cb}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 lab=vb}
C {devices/lab_pin.sym} 20 430 0 1 {name=l35 lab=ve}
C {devices/lab_pin.sym} 20 400 0 1 {name=l36 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 400 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 370 0 1 {name=l37 lab=cb}
C {devices/lab_pin.sym} 180 400 0 0 {name=l38 lab=vb}
C {devices/lab_pin.sym} 220 430 0 1 {name=l39 lab=ve}
C {devices/lab_pin.sym} 220 400 0 1 {name=l40 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 400 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 370 0 1 {name=l41 lab=cb}
C {devices/lab_pin.sym} 380 400 0 0 {name=l42 lab=vb}
C {devices/lab_pin.sym} 420 430 0 1 {name=l43 lab=ve}
C {devices/lab_pin.sym} 420 400 0 1 {name=l44 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 600 400 0 0 {name=QB3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 370 0 1 {name=l45 lab=cb}
C {devices/lab_pin.sym} 580 400 0 0 {name=l46 lab=vb}
C {devices/lab_pin.sym} 620 430 0 1 {name=l47 lab=ve}
C {devices/lab_pin.sym} 620 400 0 1 {name=l48 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 400 0 0 {name=QB4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 370 0 1 {name=l49 lab=cb}
C {devices/lab_pin.sym} 780 400 0 0 {name=l50 lab=vb}
C {devices/lab_pin.sym} 820 430 0 1 {name=l51 lab=ve}
C {devices/lab_pin.sym} 820 400 0 1 {name=l52 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1000 400 0 0 {name=QB5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l53 lab=cb}
C {devices/lab_pin.sym} 980 400 0 0 {name=l54 lab=vb}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l55 lab=ve}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l56 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1200 400 0 0 {name=QB6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l57 lab=cb}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l58 lab=vb}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l59 lab=ve}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l60 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1400 400 0 0 {name=QB7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l61 lab=cb}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l62 lab=vb}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l63 lab=ve}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l64 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1600 400 0 0 {name=QB8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l65 lab=cb}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l66 lab=vb}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l67 lab=ve}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l68 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1800 400 0 0 {name=QB9 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l69 lab=cb}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l70 lab=vb}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l71 lab=ve}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l72 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2000 400 0 0 {name=QB10 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l73 lab=cb}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l74 lab=vb}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l75 lab=ve}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l76 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2200 400 0 0 {name=QB11 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2220 370 0 1 {name=l77 lab=cb}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l78 lab=vb}
C {devices/lab_pin.sym} 2220 430 0 1 {name=l79 lab=ve}
C {devices/lab_pin.sym} 2220 400 0 1 {name=l80 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2400 400 0 0 {name=QB12 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2420 370 0 1 {name=l81 lab=cb}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l82 lab=vb}
C {devices/lab_pin.sym} 2420 430 0 1 {name=l83 lab=ve}
C {devices/lab_pin.sym} 2420 400 0 1 {name=l84 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2600 400 0 0 {name=QB13 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2620 370 0 1 {name=l85 lab=cb}
C {devices/lab_pin.sym} 2580 400 0 0 {name=l86 lab=vb}
C {devices/lab_pin.sym} 2620 430 0 1 {name=l87 lab=ve}
C {devices/lab_pin.sym} 2620 400 0 1 {name=l88 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2800 400 0 0 {name=QB14 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2820 370 0 1 {name=l89 lab=cb}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l90 lab=vb}
C {devices/lab_pin.sym} 2820 430 0 1 {name=l91 lab=ve}
C {devices/lab_pin.sym} 2820 400 0 1 {name=l92 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3000 400 0 0 {name=QB15 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3020 370 0 1 {name=l93 lab=cb}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l94 lab=vb}
C {devices/lab_pin.sym} 3020 430 0 1 {name=l95 lab=ve}
C {devices/lab_pin.sym} 3020 400 0 1 {name=l96 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=QB16 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 570 0 1 {name=l97 lab=cb}
C {devices/lab_pin.sym} -20 600 0 0 {name=l98 lab=vb}
C {devices/lab_pin.sym} 20 630 0 1 {name=l99 lab=ve}
C {devices/lab_pin.sym} 20 600 0 1 {name=l100 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 600 0 0 {name=QB17 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 570 0 1 {name=l101 lab=cb}
C {devices/lab_pin.sym} 180 600 0 0 {name=l102 lab=vb}
C {devices/lab_pin.sym} 220 630 0 1 {name=l103 lab=ve}
C {devices/lab_pin.sym} 220 600 0 1 {name=l104 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 600 0 0 {name=QB18 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 570 0 1 {name=l105 lab=cb}
C {devices/lab_pin.sym} 380 600 0 0 {name=l106 lab=vb}
C {devices/lab_pin.sym} 420 630 0 1 {name=l107 lab=ve}
C {devices/lab_pin.sym} 420 600 0 1 {name=l108 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 600 600 0 0 {name=QB19 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 570 0 1 {name=l109 lab=cb}
C {devices/lab_pin.sym} 580 600 0 0 {name=l110 lab=vb}
C {devices/lab_pin.sym} 620 630 0 1 {name=l111 lab=ve}
C {devices/lab_pin.sym} 620 600 0 1 {name=l112 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 600 0 0 {name=QB20 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 570 0 1 {name=l113 lab=cb}
C {devices/lab_pin.sym} 780 600 0 0 {name=l114 lab=vb}
C {devices/lab_pin.sym} 820 630 0 1 {name=l115 lab=ve}
C {devices/lab_pin.sym} 820 600 0 1 {name=l116 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1000 600 0 0 {name=QB21 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l117 lab=cb}
C {devices/lab_pin.sym} 980 600 0 0 {name=l118 lab=vb}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l119 lab=ve}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l120 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1200 600 0 0 {name=QB22 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l121 lab=cb}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l122 lab=vb}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l123 lab=ve}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l124 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1400 600 0 0 {name=QB23 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l125 lab=cb}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l126 lab=vb}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l127 lab=ve}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l128 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1600 600 0 0 {name=QB24 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l129 lab=cb}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l130 lab=vb}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l131 lab=ve}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l132 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1800 600 0 0 {name=QB25 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l133 lab=cb}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l134 lab=vb}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l135 lab=ve}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l136 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2000 600 0 0 {name=QB26 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l137 lab=cb}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l138 lab=vb}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l139 lab=ve}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l140 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2200 600 0 0 {name=QB27 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2220 570 0 1 {name=l141 lab=cb}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l142 lab=vb}
C {devices/lab_pin.sym} 2220 630 0 1 {name=l143 lab=ve}
C {devices/lab_pin.sym} 2220 600 0 1 {name=l144 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2400 600 0 0 {name=QB28 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l145 lab=cb}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l146 lab=vb}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l147 lab=ve}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l148 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2600 600 0 0 {name=QB29 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2620 570 0 1 {name=l149 lab=cb}
C {devices/lab_pin.sym} 2580 600 0 0 {name=l150 lab=vb}
C {devices/lab_pin.sym} 2620 630 0 1 {name=l151 lab=ve}
C {devices/lab_pin.sym} 2620 600 0 1 {name=l152 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2800 600 0 0 {name=QB30 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2820 570 0 1 {name=l153 lab=cb}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l154 lab=vb}
C {devices/lab_pin.sym} 2820 630 0 1 {name=l155 lab=ve}
C {devices/lab_pin.sym} 2820 600 0 1 {name=l156 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3000 600 0 0 {name=QB31 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3020 570 0 1 {name=l157 lab=cb}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l158 lab=vb}
C {devices/lab_pin.sym} 3020 630 0 1 {name=l159 lab=ve}
C {devices/lab_pin.sym} 3020 600 0 1 {name=l160 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 800 0 0 {name=QB32 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 770 0 1 {name=l161 lab=cb}
C {devices/lab_pin.sym} -20 800 0 0 {name=l162 lab=vb}
C {devices/lab_pin.sym} 20 830 0 1 {name=l163 lab=ve}
C {devices/lab_pin.sym} 20 800 0 1 {name=l164 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 800 0 0 {name=QB33 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 770 0 1 {name=l165 lab=cb}
C {devices/lab_pin.sym} 180 800 0 0 {name=l166 lab=vb}
C {devices/lab_pin.sym} 220 830 0 1 {name=l167 lab=ve}
C {devices/lab_pin.sym} 220 800 0 1 {name=l168 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 800 0 0 {name=QB34 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 770 0 1 {name=l169 lab=cb}
C {devices/lab_pin.sym} 380 800 0 0 {name=l170 lab=vb}
C {devices/lab_pin.sym} 420 830 0 1 {name=l171 lab=ve}
C {devices/lab_pin.sym} 420 800 0 1 {name=l172 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 600 800 0 0 {name=QB35 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 770 0 1 {name=l173 lab=cb}
C {devices/lab_pin.sym} 580 800 0 0 {name=l174 lab=vb}
C {devices/lab_pin.sym} 620 830 0 1 {name=l175 lab=ve}
C {devices/lab_pin.sym} 620 800 0 1 {name=l176 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 800 0 0 {name=QB36 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 770 0 1 {name=l177 lab=cb}
C {devices/lab_pin.sym} 780 800 0 0 {name=l178 lab=vb}
C {devices/lab_pin.sym} 820 830 0 1 {name=l179 lab=ve}
C {devices/lab_pin.sym} 820 800 0 1 {name=l180 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1000 800 0 0 {name=QB37 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l181 lab=cb}
C {devices/lab_pin.sym} 980 800 0 0 {name=l182 lab=vb}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l183 lab=ve}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l184 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1200 800 0 0 {name=QB38 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l185 lab=cb}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l186 lab=vb}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l187 lab=ve}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l188 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1400 800 0 0 {name=QB39 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l189 lab=cb}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l190 lab=vb}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l191 lab=ve}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l192 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1600 800 0 0 {name=QB40 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l193 lab=cb}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l194 lab=vb}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l195 lab=ve}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l196 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1800 800 0 0 {name=QB41 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l197 lab=cb}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l198 lab=vb}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l199 lab=ve}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l200 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2000 800 0 0 {name=QB42 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l201 lab=cb}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l202 lab=vb}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l203 lab=ve}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l204 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2200 800 0 0 {name=QB43 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2220 770 0 1 {name=l205 lab=cb}
C {devices/lab_pin.sym} 2180 800 0 0 {name=l206 lab=vb}
C {devices/lab_pin.sym} 2220 830 0 1 {name=l207 lab=ve}
C {devices/lab_pin.sym} 2220 800 0 1 {name=l208 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2400 800 0 0 {name=QB44 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2420 770 0 1 {name=l209 lab=cb}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l210 lab=vb}
C {devices/lab_pin.sym} 2420 830 0 1 {name=l211 lab=ve}
C {devices/lab_pin.sym} 2420 800 0 1 {name=l212 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2600 800 0 0 {name=QB45 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2620 770 0 1 {name=l213 lab=cb}
C {devices/lab_pin.sym} 2580 800 0 0 {name=l214 lab=vb}
C {devices/lab_pin.sym} 2620 830 0 1 {name=l215 lab=ve}
C {devices/lab_pin.sym} 2620 800 0 1 {name=l216 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2800 800 0 0 {name=QB46 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2820 770 0 1 {name=l217 lab=cb}
C {devices/lab_pin.sym} 2780 800 0 0 {name=l218 lab=vb}
C {devices/lab_pin.sym} 2820 830 0 1 {name=l219 lab=ve}
C {devices/lab_pin.sym} 2820 800 0 1 {name=l220 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3000 800 0 0 {name=QB47 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3020 770 0 1 {name=l221 lab=cb}
C {devices/lab_pin.sym} 2980 800 0 0 {name=l222 lab=vb}
C {devices/lab_pin.sym} 3020 830 0 1 {name=l223 lab=ve}
C {devices/lab_pin.sym} 3020 800 0 1 {name=l224 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 1000 0 0 {name=QB48 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 970 0 1 {name=l225 lab=cb}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l226 lab=vb}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l227 lab=ve}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l228 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 1000 0 0 {name=QB49 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 970 0 1 {name=l229 lab=cb}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l230 lab=vb}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l231 lab=ve}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l232 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 1000 0 0 {name=QB50 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 970 0 1 {name=l233 lab=cb}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l234 lab=vb}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l235 lab=ve}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l236 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 600 1000 0 0 {name=QB51 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 970 0 1 {name=l237 lab=cb}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l238 lab=vb}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l239 lab=ve}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l240 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 1000 0 0 {name=QB52 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 970 0 1 {name=l241 lab=cb}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l242 lab=vb}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l243 lab=ve}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l244 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1000 1000 0 0 {name=QB53 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 970 0 1 {name=l245 lab=cb}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l246 lab=vb}
C {devices/lab_pin.sym} 1020 1030 0 1 {name=l247 lab=ve}
C {devices/lab_pin.sym} 1020 1000 0 1 {name=l248 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1200 1000 0 0 {name=QB54 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l249 lab=cb}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l250 lab=vb}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l251 lab=ve}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l252 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1400 1000 0 0 {name=QB55 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l253 lab=cb}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l254 lab=vb}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l255 lab=ve}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l256 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1600 1000 0 0 {name=QB56 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l257 lab=cb}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l258 lab=vb}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=l259 lab=ve}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=l260 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1800 1000 0 0 {name=QB57 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l261 lab=cb}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l262 lab=vb}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l263 lab=ve}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l264 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2000 1000 0 0 {name=QB58 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2020 970 0 1 {name=l265 lab=cb}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l266 lab=vb}
C {devices/lab_pin.sym} 2020 1030 0 1 {name=l267 lab=ve}
C {devices/lab_pin.sym} 2020 1000 0 1 {name=l268 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2200 1000 0 0 {name=QB59 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2220 970 0 1 {name=l269 lab=cb}
C {devices/lab_pin.sym} 2180 1000 0 0 {name=l270 lab=vb}
C {devices/lab_pin.sym} 2220 1030 0 1 {name=l271 lab=ve}
C {devices/lab_pin.sym} 2220 1000 0 1 {name=l272 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2400 1000 0 0 {name=QB60 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2420 970 0 1 {name=l273 lab=cb}
C {devices/lab_pin.sym} 2380 1000 0 0 {name=l274 lab=vb}
C {devices/lab_pin.sym} 2420 1030 0 1 {name=l275 lab=ve}
C {devices/lab_pin.sym} 2420 1000 0 1 {name=l276 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2600 1000 0 0 {name=QB61 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2620 970 0 1 {name=l277 lab=cb}
C {devices/lab_pin.sym} 2580 1000 0 0 {name=l278 lab=vb}
C {devices/lab_pin.sym} 2620 1030 0 1 {name=l279 lab=ve}
C {devices/lab_pin.sym} 2620 1000 0 1 {name=l280 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2800 1000 0 0 {name=QB62 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2820 970 0 1 {name=l281 lab=cb}
C {devices/lab_pin.sym} 2780 1000 0 0 {name=l282 lab=vb}
C {devices/lab_pin.sym} 2820 1030 0 1 {name=l283 lab=ve}
C {devices/lab_pin.sym} 2820 1000 0 1 {name=l284 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3000 1000 0 0 {name=QB63 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3020 970 0 1 {name=l285 lab=cb}
C {devices/lab_pin.sym} 2980 1000 0 0 {name=l286 lab=vb}
C {devices/lab_pin.sym} 3020 1030 0 1 {name=l287 lab=ve}
C {devices/lab_pin.sym} 3020 1000 0 1 {name=l288 lab=gnd}
C {sg13g2_pr/rsil.sym} 3400 0 0 0 {name=RP w=1e-6 l=106.5e-6 model=rsil body=gnd spiceprefix=X b=9 m=1}
C {devices/lab_pin.sym} 3400 -30 0 1 {name=l289 lab=ve}
C {devices/lab_pin.sym} 3400 30 0 1 {name=l290 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 0 0 0 {name=MPB format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=20u l=4u ng=2 m=1 as=5.3p ad=5.3p ps=31.06u pd=31.06u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 -30 0 1 {name=l291 lab=vbias}
C {devices/lab_pin.sym} 3780 0 0 0 {name=l292 lab=pg}
C {devices/lab_pin.sym} 3820 30 0 1 {name=l293 lab=pd}
C {devices/lab_pin.sym} 3820 0 0 1 {name=l294 lab=vbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 0 0 0 {name=MPA format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=80u l=4u ng=8 m=1 as=16.7p ad=16.7p ps=93.34u pd=93.34u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4020 -30 0 1 {name=l295 lab=vbias}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l296 lab=pg}
C {devices/lab_pin.sym} 4020 30 0 1 {name=l297 lab=vb}
C {devices/lab_pin.sym} 4020 0 0 1 {name=l298 lab=vbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 0 0 0 {name=MPC format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=10u l=4u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 -30 0 1 {name=l299 lab=vbias}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l300 lab=pg}
C {devices/lab_pin.sym} 4220 30 0 1 {name=l301 lab=cg}
C {devices/lab_pin.sym} 4220 0 0 1 {name=l302 lab=vbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 0 0 0 {name=MPD format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=40u l=4u ng=4 m=1 as=9.1p ad=9.1p ps=51.82u pd=51.82u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4420 -30 0 1 {name=l303 lab=vbias}
C {devices/lab_pin.sym} 4380 0 0 0 {name=l304 lab=pg}
C {devices/lab_pin.sym} 4420 30 0 1 {name=l305 lab=ng}
C {devices/lab_pin.sym} 4420 0 0 1 {name=l306 lab=vbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 4600 0 0 0 {name=MPO format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=80u l=4u ng=8 m=1 as=16.7p ad=16.7p ps=93.34u pd=93.34u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4620 -30 0 1 {name=l307 lab=vbias}
C {devices/lab_pin.sym} 4580 0 0 0 {name=l308 lab=pg}
C {devices/lab_pin.sym} 4620 30 0 1 {name=l309 lab=cmp_bias}
C {devices/lab_pin.sym} 4620 0 0 1 {name=l310 lab=vbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 400 0 0 {name=MNB format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=10u l=1u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 370 0 1 {name=l311 lab=pd}
C {devices/lab_pin.sym} 3780 400 0 0 {name=l312 lab=cg}
C {devices/lab_pin.sym} 3820 430 0 1 {name=l313 lab=cb}
C {devices/lab_pin.sym} 3820 400 0 1 {name=l314 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 400 0 0 {name=MNC1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 370 0 1 {name=l315 lab=cg}
C {devices/lab_pin.sym} 4180 400 0 0 {name=l316 lab=cg}
C {devices/lab_pin.sym} 4220 430 0 1 {name=l317 lab=cm}
C {devices/lab_pin.sym} 4220 400 0 1 {name=l318 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 600 0 0 {name=MNC2 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 570 0 1 {name=l319 lab=cm}
C {devices/lab_pin.sym} 4180 600 0 0 {name=l320 lab=cm}
C {devices/lab_pin.sym} 4220 630 0 1 {name=l321 lab=gnd}
C {devices/lab_pin.sym} 4220 600 0 1 {name=l322 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 400 0 0 {name=MND format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=10u l=8u ng=2 m=1 as=2.65p ad=2.65p ps=16.06u pd=16.06u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4620 370 0 1 {name=l323 lab=ng}
C {devices/lab_pin.sym} 4580 400 0 0 {name=l324 lab=ng}
C {devices/lab_pin.sym} 4620 430 0 1 {name=l325 lab=gnd}
C {devices/lab_pin.sym} 4620 400 0 1 {name=l326 lab=gnd}
C {sg13g2_pr/rhigh.sym} 3800 1000 0 0 {name=RSU w=0.5e-6 l=46e-6 model=rhigh body=gnd spiceprefix=X b=7 m=1}
C {devices/lab_pin.sym} 3800 970 0 1 {name=l327 lab=sut}
C {devices/lab_pin.sym} 3800 1030 0 1 {name=l328 lab=su}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 1000 0 0 {name=MNS1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4020 970 0 1 {name=l329 lab=su}
C {devices/lab_pin.sym} 3980 1000 0 0 {name=l330 lab=cg}
C {devices/lab_pin.sym} 4020 1030 0 1 {name=l331 lab=gnd}
C {devices/lab_pin.sym} 4020 1000 0 1 {name=l332 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 1000 0 0 {name=MNS2 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 970 0 1 {name=l333 lab=pd}
C {devices/lab_pin.sym} 4180 1000 0 0 {name=l334 lab=su}
C {devices/lab_pin.sym} 4220 1030 0 1 {name=l335 lab=vb}
C {devices/lab_pin.sym} 4220 1000 0 1 {name=l336 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 5000 0 0 0 {name=CW0 model=cparasitic C=40f spiceprefix=X}
C {devices/lab_pin.sym} 5000 -30 0 1 {name=l337 lab=vb}
C {devices/lab_pin.sym} 5000 30 0 1 {name=l338 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 5120 0 0 0 {name=CW1 model=cparasitic C=40f spiceprefix=X}
C {devices/lab_pin.sym} 5120 -30 0 1 {name=l339 lab=cb}
C {devices/lab_pin.sym} 5120 30 0 1 {name=l340 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 5240 0 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 5240 -30 0 1 {name=l341 lab=ve}
C {devices/lab_pin.sym} 5240 30 0 1 {name=l342 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 5360 0 0 0 {name=CW3 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 5360 -30 0 1 {name=l343 lab=pd}
C {devices/lab_pin.sym} 5360 30 0 1 {name=l344 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 5480 0 0 0 {name=CW4 model=cparasitic C=60f spiceprefix=X}
C {devices/lab_pin.sym} 5480 -30 0 1 {name=l345 lab=pg}
C {devices/lab_pin.sym} 5480 30 0 1 {name=l346 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 5600 0 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 5600 -30 0 1 {name=l347 lab=cg}
C {devices/lab_pin.sym} 5600 30 0 1 {name=l348 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 5720 0 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 5720 -30 0 1 {name=l349 lab=cm}
C {devices/lab_pin.sym} 5720 30 0 1 {name=l350 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 5840 0 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 5840 -30 0 1 {name=l351 lab=su}
C {devices/lab_pin.sym} 5840 30 0 1 {name=l352 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 5960 0 0 0 {name=CW8 model=cparasitic C=40f spiceprefix=X}
C {devices/lab_pin.sym} 5960 -30 0 1 {name=l353 lab=ng}
C {devices/lab_pin.sym} 5960 30 0 1 {name=l354 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 6080 0 0 0 {name=CW9 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 6080 -30 0 1 {name=l355 lab=cmp_bias}
C {devices/lab_pin.sym} 6080 30 0 1 {name=l356 lab=gnd}
T {power-down: sources off, start-up opened, cascode and nmos gates held low} -400 1300 0 0 0.4 0.4 {}
T {level shifter from vcc logic, static, holds its state while vcc is absent} 0 1400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=MLS1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l_MLS1_d lab=wake_hv}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l_MLS1_g lab=sleep}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l_MLS1_s lab=gnd}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l_MLS1_b lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1600 0 0 {name=MLS2 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1570 0 1 {name=l_MLS2_d lab=sleep_hv}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l_MLS2_g lab=wake}
C {devices/lab_pin.sym} 320 1630 0 1 {name=l_MLS2_s lab=gnd}
C {devices/lab_pin.sym} 320 1600 0 1 {name=l_MLS2_b lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1900 0 0 {name=MLS3 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1930 0 1 {name=l_MLS3_d lab=sleep_hv}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l_MLS3_g lab=wake_hv}
C {devices/lab_pin.sym} 20 1870 0 1 {name=l_MLS3_s lab=vbias}
C {devices/lab_pin.sym} 20 1900 0 1 {name=l_MLS3_b lab=vbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1900 0 0 {name=MLS4 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1930 0 1 {name=l_MLS4_d lab=wake_hv}
C {devices/lab_pin.sym} 280 1900 0 0 {name=l_MLS4_g lab=sleep_hv}
C {devices/lab_pin.sym} 320 1870 0 1 {name=l_MLS4_s lab=vbias}
C {devices/lab_pin.sym} 320 1900 0 1 {name=l_MLS4_b lab=vbias}
T {weak cross-coupled loads, the 1.14 V gates win at slow_cold} 0 2000 0 0 0.25 0.25 {}
T {lifts pg to vbias, every pmos source off} 840 1520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1600 0 0 {name=MPP format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=10u l=0.5u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1630 0 1 {name=l_MPP_d lab=pg}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l_MPP_g lab=awake}
C {devices/lab_pin.sym} 920 1570 0 1 {name=l_MPP_s lab=vbias}
C {devices/lab_pin.sym} 920 1600 0 1 {name=l_MPP_b lab=vbias}
T {cascode gate low, start-up sense low} 1240 1520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1600 0 0 {name=MCG format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 1570 0 1 {name=l_MCG_d lab=cg}
C {devices/lab_pin.sym} 1280 1600 0 0 {name=l_MCG_g lab=sleep_hv}
C {devices/lab_pin.sym} 1320 1630 0 1 {name=l_MCG_s lab=gnd}
C {devices/lab_pin.sym} 1320 1600 0 1 {name=l_MCG_b lab=gnd}
T {nmos gate line low, dac and follower tail off} 1640 1520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1600 0 0 {name=MNG format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 1570 0 1 {name=l_MNG_d lab=ng}
C {devices/lab_pin.sym} 1680 1600 0 0 {name=l_MNG_g lab=sleep_hv}
C {devices/lab_pin.sym} 1720 1630 0 1 {name=l_MNG_s lab=gnd}
C {devices/lab_pin.sym} 1720 1600 0 1 {name=l_MNG_b lab=gnd}
T {opens the start-up resistor, 5.5 uA at 3.6 V} 2040 1520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1600 0 0 {name=MSW format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1630 0 1 {name=l_MSW_d lab=sut}
C {devices/lab_pin.sym} 2080 1600 0 0 {name=l_MSW_g lab=sleep_hv}
C {devices/lab_pin.sym} 2120 1570 0 1 {name=l_MSW_s lab=vbias}
C {devices/lab_pin.sym} 2120 1600 0 1 {name=l_MSW_b lab=vbias}
T {keeps MNS2 off while pg sits at vbias} 2440 1520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 1600 0 0 {name=MSL format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 1570 0 1 {name=l_MSL_d lab=su}
C {devices/lab_pin.sym} 2480 1600 0 0 {name=l_MSL_g lab=sleep_hv}
C {devices/lab_pin.sym} 2520 1630 0 1 {name=l_MSL_s lab=gnd}
C {devices/lab_pin.sym} 2520 1600 0 1 {name=l_MSL_b lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 5000 400 0 0 {name=CW10 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 5000 370 0 1 {name=l_CW10_a lab=sleep_hv}
C {devices/lab_pin.sym} 5000 430 0 1 {name=l_CW10_b lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 5120 400 0 0 {name=CW11 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 5120 370 0 1 {name=l_CW11_a lab=wake_hv}
C {devices/lab_pin.sym} 5120 430 0 1 {name=l_CW11_b lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 5240 400 0 0 {name=CW12 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 5240 370 0 1 {name=l_CW12_a lab=sut}
C {devices/lab_pin.sym} 5240 430 0 1 {name=l_CW12_b lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1900 0 0 {name=MAP format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1930 0 1 {name=l_MAP_d lab=awake}
C {devices/lab_pin.sym} 680 1900 0 0 {name=l_MAP_g lab=sleep_hv}
C {devices/lab_pin.sym} 720 1870 0 1 {name=l_MAP_s lab=vbias}
C {devices/lab_pin.sym} 720 1900 0 1 {name=l_MAP_b lab=vbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 2100 0 0 {name=MAN format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 2070 0 1 {name=l_MAN_d lab=awake}
C {devices/lab_pin.sym} 680 2100 0 0 {name=l_MAN_g lab=sleep_hv}
C {devices/lab_pin.sym} 720 2130 0 1 {name=l_MAN_s lab=gnd}
C {devices/lab_pin.sym} 720 2100 0 1 {name=l_MAN_b lab=gnd}
T {inverter drives MPP, whose gate must not hang on the weak side of the shifter} 600 2200 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 5360 400 0 0 {name=CW13 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 5360 370 0 1 {name=l_CW13_a lab=awake}
C {devices/lab_pin.sym} 5360 430 0 1 {name=l_CW13_b lab=gnd}
