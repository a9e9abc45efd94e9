v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two-stage comparator on vbias: sense and iref diodes, nmos pair, pmos second stage, nor to vcc logic} -200 -420 0 0 0.3 0.3 {}
C {devices/iopin.sym} -180 -300 0 0 {name=p1 lab=vbias}
C {devices/iopin.sym} -180 -270 0 0 {name=p2 lab=vcc}
C {devices/iopin.sym} -180 -240 0 0 {name=p3 lab=gnd}
C {devices/iopin.sym} -180 -210 0 0 {name=p4 lab=en}
C {devices/iopin.sym} -180 -180 0 0 {name=p5 lab=ibias}
C {devices/iopin.sym} -180 -150 0 0 {name=p6 lab=sense}
C {devices/iopin.sym} -180 -120 0 0 {name=p7 lab=iref}
C {devices/iopin.sym} -180 -90 0 0 {name=p8 lab=out}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=40u l=5u ng=4 m=1 as=10.2p ad=6.8p ps=62.04u pd=41.36u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=gnd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=ibias}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=gnd}
T {bias diode, 50 uA at w/l 8} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MBOFF format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=ibias}
C {devices/lab_pin.sym} 220 30 0 0 {name=l6 lab=gnd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 lab=en_b}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=gnd}
T {holds the bias line low when off} 140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MDS format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=56u l=28u ng=4 m=1 as=14.28p ad=9.52p ps=86.04u pd=57.36u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=sense}
C {devices/lab_pin.sym} 420 30 0 0 {name=l10 lab=gnd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l11 lab=sense}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MDR format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=56u l=28u ng=4 m=1 as=14.28p ad=9.52p ps=86.04u pd=57.36u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=iref}
C {devices/lab_pin.sym} 620 30 0 0 {name=l14 lab=gnd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 lab=iref}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=gnd}
T {matched diodes, 1570 um2 each for 0.06% sigma} 540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MPS format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=2u l=50u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=sense}
C {devices/lab_pin.sym} 820 30 0 0 {name=l18 lab=gnd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l19 lab=ibias}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MPR format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=2u l=50u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 lab=iref}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l22 lab=gnd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l23 lab=ibias}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=gnd}
T {weak matched pull-downs, 0.25 uA, so an open iref reads zero} 940 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=480u l=5u ng=48 m=1 as=85p ad=81.6p ps=517u pd=496.3u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 lab=d1}
C {devices/lab_pin.sym} 20 330 0 0 {name=l26 lab=tail}
C {devices/lab_pin.sym} -20 300 0 0 {name=l27 lab=sense}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=M2 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=480u l=5u ng=48 m=1 as=85p ad=81.6p ps=517u pd=496.3u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l29 lab=o1}
C {devices/lab_pin.sym} 220 330 0 0 {name=l30 lab=tail}
C {devices/lab_pin.sym} 180 300 0 0 {name=l31 lab=iref}
C {devices/lab_pin.sym} 220 300 0 0 {name=l32 lab=gnd}
T {input pair 2400 um2 each, near weak inversion} 140 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MT format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=80u l=5u ng=8 m=1 as=17p ad=13.6p ps=103.4u pd=82.72u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l33 lab=tail}
C {devices/lab_pin.sym} 420 330 0 0 {name=l34 lab=gnd}
C {devices/lab_pin.sym} 380 300 0 0 {name=l35 lab=ibias}
C {devices/lab_pin.sym} 420 300 0 0 {name=l36 lab=gnd}
T {tail 100 uA} 340 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 300 0 0 {name=M3 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=20u l=5u ng=2 m=1 as=6.8p ad=3.4p ps=41.36u pd=20.68u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 330 0 0 {name=l37 lab=d1}
C {devices/lab_pin.sym} 620 270 0 0 {name=l38 lab=vbias}
C {devices/lab_pin.sym} 580 300 0 0 {name=l39 lab=d1}
C {devices/lab_pin.sym} 620 300 0 0 {name=l40 lab=vbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 300 0 0 {name=M4 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=20u l=5u ng=2 m=1 as=6.8p ad=3.4p ps=41.36u pd=20.68u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 0 {name=l41 lab=o1}
C {devices/lab_pin.sym} 820 270 0 0 {name=l42 lab=vbias}
C {devices/lab_pin.sym} 780 300 0 0 {name=l43 lab=d1}
C {devices/lab_pin.sym} 820 300 0 0 {name=l44 lab=vbias}
T {mirror load, 100 um2 each} 740 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 300 0 0 {name=R1 w=1e-6 l=70e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l45 lab=d1}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l46 lab=o1}
T {100k across the load limits the swing of o1 for fast recovery} 940 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=M5 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=20u l=5u ng=2 m=1 as=6.8p ad=3.4p ps=41.36u pd=20.68u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l47 lab=o2}
C {devices/lab_pin.sym} 20 570 0 0 {name=l48 lab=vbias}
C {devices/lab_pin.sym} -20 600 0 0 {name=l49 lab=o1}
C {devices/lab_pin.sym} 20 600 0 0 {name=l50 lab=vbias}
T {copy of the load, trips at o1 = d1} -60 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=M6 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=40u l=5u ng=4 m=1 as=10.2p ad=6.8p ps=62.04u pd=41.36u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l51 lab=o2}
C {devices/lab_pin.sym} 220 630 0 0 {name=l52 lab=gnd}
C {devices/lab_pin.sym} 180 600 0 0 {name=l53 lab=ibias}
C {devices/lab_pin.sym} 220 600 0 0 {name=l54 lab=gnd}
T {sink 50 uA, half the tail} 140 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MEP format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 0 {name=l55 lab=en_b}
C {devices/lab_pin.sym} 420 570 0 0 {name=l56 lab=vcc}
C {devices/lab_pin.sym} 380 600 0 0 {name=l57 lab=en}
C {devices/lab_pin.sym} 420 600 0 0 {name=l58 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MEN format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l59 lab=en_b}
C {devices/lab_pin.sym} 620 630 0 0 {name=l60 lab=gnd}
C {devices/lab_pin.sym} 580 600 0 0 {name=l61 lab=en}
C {devices/lab_pin.sym} 620 600 0 0 {name=l62 lab=gnd}
T {en inverter} 540 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=MOP1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 630 0 0 {name=l63 lab=nor_x}
C {devices/lab_pin.sym} 820 570 0 0 {name=l64 lab=vcc}
C {devices/lab_pin.sym} 780 600 0 0 {name=l65 lab=en_b}
C {devices/lab_pin.sym} 820 600 0 0 {name=l66 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 600 0 0 {name=MOP2 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l67 lab=out}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l68 lab=nor_x}
C {devices/lab_pin.sym} 980 600 0 0 {name=l69 lab=o2}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l70 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=MON1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l71 lab=out}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l72 lab=gnd}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l73 lab=en_b}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l74 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 600 0 0 {name=MON2 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l75 lab=out}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l76 lab=gnd}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l77 lab=o2}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l78 lab=gnd}
T {hv nor on vcc shifts o2 down and holds out low when off} 1340 645 0 0 0.2 0.2 {}
T {estimated wire loads} 0 860 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 950 0 0 {name=CW0 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 0 920 0 0 {name=l79 lab=sense}
C {devices/lab_pin.sym} 0 980 0 0 {name=l80 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 200 950 0 0 {name=CW1 model=cparasitic C=40f spiceprefix=X}
C {devices/lab_pin.sym} 200 920 0 0 {name=l81 lab=iref}
C {devices/lab_pin.sym} 200 980 0 0 {name=l82 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 400 950 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 400 920 0 0 {name=l83 lab=ibias}
C {devices/lab_pin.sym} 400 980 0 0 {name=l84 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 600 950 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 600 920 0 0 {name=l85 lab=tail}
C {devices/lab_pin.sym} 600 980 0 0 {name=l86 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 800 950 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 800 920 0 0 {name=l87 lab=d1}
C {devices/lab_pin.sym} 800 980 0 0 {name=l88 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1000 950 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1000 920 0 0 {name=l89 lab=o1}
C {devices/lab_pin.sym} 1000 980 0 0 {name=l90 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1200 950 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1200 920 0 0 {name=l91 lab=o2}
C {devices/lab_pin.sym} 1200 980 0 0 {name=l92 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1400 950 0 0 {name=CW7 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1400 920 0 0 {name=l93 lab=en}
C {devices/lab_pin.sym} 1400 980 0 0 {name=l94 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1600 950 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1600 920 0 0 {name=l95 lab=en_b}
C {devices/lab_pin.sym} 1600 980 0 0 {name=l96 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1800 950 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1800 920 0 0 {name=l97 lab=nor_x}
C {devices/lab_pin.sym} 1800 980 0 0 {name=l98 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2000 950 0 0 {name=CW10 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2000 920 0 0 {name=l99 lab=out}
C {devices/lab_pin.sym} 2000 980 0 0 {name=l100 lab=gnd}
