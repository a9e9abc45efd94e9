v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {own pmos diode at 100 uA, so switching kicks settle in tens of ns and stay off the reference} 0 -600 0 0 0.25 0.25 {}
T {binary weighted pmos dac, lsb 18.1 uA, with its sense share at 1/25} -400 -400 0 0 0.4 0.4 {}
T {sense sources one finger each, sized for a 25th of the effective width of their bit, because the kit widens every finger by about 87 nm at tt} 0 -230 0 0 0.25 0.25 {}
T {lsb cell two 14.5u fingers, each bit doubles the fingers} 0 -200 0 0 0.25 0.25 {}
T {switch gates shifted to vbias: nmos pull-down on the bit, 5 uA pull-up} 0 -170 0 0 0.25 0.25 {}
T {sense share 1/25 of each bit, small switches} 0 -140 0 0 0.25 0.25 {}
T {bit switches 4u per lsb at l = 0.5u, under 60 mV at the msb} 0 -110 0 0 0.25 0.25 {}
T {half lsb: an lsb copy divided by 50 in an nmos mirror, sunk from sense while en is high} 0 440 0 0 0.25 0.25 {}
T {iref_side steers the same sink onto iref, whose diode matches the sense diode, for the check at code 31} 0 470 0 0 0.25 0.25 {}
T {series switch opens the sense path while iref_side is high, both switches sized like the sense switch, gate pulled up by 5 uA like the bit switches} 900 440 0 0 0.25 0.25 {}
T {estimated wire loads} 7200 -200 0 0 0.25 0.25 {}
T {1.16u less 0.92 x 87 nm, against two fingers of MS0} 240 -90 0 0 0.2 0.2 {}
T {2.32u less 0.84 x 87 nm, against four fingers} 1640 -90 0 0 0.2 0.2 {}
T {4.64u less 0.68 x 87 nm, against eight fingers} 3040 -90 0 0 0.2 0.2 {}
T {9.28u less 0.36 x 87 nm, against 16 fingers} 4440 -90 0 0 0.2 0.2 {}
T {18.56u plus 0.28 x 87 nm, one finger against 32} 5840 -90 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -2060 0 0 {name=p1 lab=vbias}
C {devices/iopin.sym} -400 -2030 0 0 {name=p2 lab=gnd}
C {devices/iopin.sym} -400 -2000 0 0 {name=p3 lab=ng}
C {devices/iopin.sym} -400 -1970 0 0 {name=p4 lab=b0}
C {devices/iopin.sym} -400 -1940 0 0 {name=p5 lab=b1}
C {devices/iopin.sym} -400 -1910 0 0 {name=p6 lab=b2}
C {devices/iopin.sym} -400 -1880 0 0 {name=p7 lab=b3}
C {devices/iopin.sym} -400 -1850 0 0 {name=p8 lab=b4}
C {devices/iopin.sym} -400 -1820 0 0 {name=p9 lab=en}
C {devices/iopin.sym} -400 -1790 0 0 {name=p10 lab=out}
C {devices/iopin.sym} -400 -1760 0 0 {name=p11 lab=sense}
C {devices/iopin.sym} -400 -1730 0 0 {name=p12 lab=iref}
C {devices/iopin.sym} -400 -1700 0 0 {name=p13 lab=iref_side}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 800 0 0 {name=MNM format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=38.4u l=2u ng=8 m=1 as=8.016p ad=8.016p ps=46.54u pd=46.54u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 770 0 1 {name=l1 lab=pg}
C {devices/lab_pin.sym} -320 800 0 0 {name=l2 lab=ng}
C {devices/lab_pin.sym} -280 830 0 1 {name=l3 lab=gnd}
C {devices/lab_pin.sym} -280 800 0 1 {name=l4 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 600 0 0 {name=MDD format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=160u l=4u ng=16 m=1 as=31.9p ad=31.9p ps=176.4u pd=176.4u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 570 0 1 {name=l5 lab=vbias}
C {devices/lab_pin.sym} -320 600 0 0 {name=l6 lab=pg}
C {devices/lab_pin.sym} -280 630 0 1 {name=l7 lab=pg}
C {devices/lab_pin.sym} -280 600 0 1 {name=l8 lab=vbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MS0 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=29u l=4u ng=2 m=1 as=7.685p ad=7.685p ps=44.56u pd=44.56u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 lab=vbias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=pg}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 lab=d0}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 lab=vbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MW0 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l13 lab=d0}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 lab=g0}
C {devices/lab_pin.sym} 20 230 0 1 {name=l15 lab=out}
C {devices/lab_pin.sym} 20 200 0 1 {name=l16 lab=vbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MSS0 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=1.08u l=4u ng=1 m=1 as=0.3672p ad=0.3672p ps=2.84u pd=2.84u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l17 lab=vbias}
C {devices/lab_pin.sym} 280 0 0 0 {name=l18 lab=pg}
C {devices/lab_pin.sym} 320 30 0 1 {name=l19 lab=e0}
C {devices/lab_pin.sym} 320 0 0 1 {name=l20 lab=vbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 200 0 0 {name=MSW0 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=l21 lab=e0}
C {devices/lab_pin.sym} 280 200 0 0 {name=l22 lab=g0}
C {devices/lab_pin.sym} 320 230 0 1 {name=l23 lab=sense}
C {devices/lab_pin.sym} 320 200 0 1 {name=l24 lab=vbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MU0 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=8u l=4u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l25 lab=vbias}
C {devices/lab_pin.sym} 580 0 0 0 {name=l26 lab=pg}
C {devices/lab_pin.sym} 620 30 0 1 {name=l27 lab=g0}
C {devices/lab_pin.sym} 620 0 0 1 {name=l28 lab=vbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MD0 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l29 lab=g0}
C {devices/lab_pin.sym} 580 200 0 0 {name=l30 lab=b0}
C {devices/lab_pin.sym} 620 230 0 1 {name=l31 lab=gnd}
C {devices/lab_pin.sym} 620 200 0 1 {name=l32 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MS1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=58u l=4u ng=4 m=1 as=13.2p ad=13.2p ps=74.32u pd=74.32u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l33 lab=vbias}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l34 lab=pg}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l35 lab=d1}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l36 lab=vbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 200 0 0 {name=MW1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=8u l=0.5u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l37 lab=d1}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l38 lab=g1}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l39 lab=out}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l40 lab=vbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 0 0 0 {name=MSS1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=2.245u l=4u ng=1 m=1 as=0.7633p ad=0.7633p ps=5.17u pd=5.17u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l41 lab=vbias}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l42 lab=pg}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l43 lab=e1}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l44 lab=vbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 200 0 0 {name=MSW1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 170 0 1 {name=l45 lab=e1}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l46 lab=g1}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l47 lab=sense}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l48 lab=vbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MU1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=8u l=4u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l49 lab=vbias}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l50 lab=pg}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l51 lab=g1}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l52 lab=vbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 200 0 0 {name=MD1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l53 lab=g1}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l54 lab=b1}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l55 lab=gnd}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l56 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=MS2 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=116u l=4u ng=8 m=1 as=24.22p ad=24.22p ps=133.8u pd=133.8u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l57 lab=vbias}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l58 lab=pg}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l59 lab=d2}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l60 lab=vbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 200 0 0 {name=MW2 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=16u l=0.5u ng=2 m=1 as=4.24p ad=4.24p ps=25.06u pd=25.06u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 170 0 1 {name=l61 lab=d2}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l62 lab=g2}
C {devices/lab_pin.sym} 2820 230 0 1 {name=l63 lab=out}
C {devices/lab_pin.sym} 2820 200 0 1 {name=l64 lab=vbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 0 0 0 {name=MSS2 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=4.58u l=4u ng=1 m=1 as=1.557p ad=1.557p ps=9.84u pd=9.84u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3120 -30 0 1 {name=l65 lab=vbias}
C {devices/lab_pin.sym} 3080 0 0 0 {name=l66 lab=pg}
C {devices/lab_pin.sym} 3120 30 0 1 {name=l67 lab=e2}
C {devices/lab_pin.sym} 3120 0 0 1 {name=l68 lab=vbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 200 0 0 {name=MSW2 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3120 170 0 1 {name=l69 lab=e2}
C {devices/lab_pin.sym} 3080 200 0 0 {name=l70 lab=g2}
C {devices/lab_pin.sym} 3120 230 0 1 {name=l71 lab=sense}
C {devices/lab_pin.sym} 3120 200 0 1 {name=l72 lab=vbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 0 0 0 {name=MU2 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=8u l=4u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 -30 0 1 {name=l73 lab=vbias}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l74 lab=pg}
C {devices/lab_pin.sym} 3420 30 0 1 {name=l75 lab=g2}
C {devices/lab_pin.sym} 3420 0 0 1 {name=l76 lab=vbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 200 0 0 {name=MD2 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 170 0 1 {name=l77 lab=g2}
C {devices/lab_pin.sym} 3380 200 0 0 {name=l78 lab=b2}
C {devices/lab_pin.sym} 3420 230 0 1 {name=l79 lab=gnd}
C {devices/lab_pin.sym} 3420 200 0 1 {name=l80 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 0 0 0 {name=MS3 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=232u l=4u ng=16 m=1 as=46.26p ad=46.26p ps=252.9u pd=252.9u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 -30 0 1 {name=l81 lab=vbias}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l82 lab=pg}
C {devices/lab_pin.sym} 4220 30 0 1 {name=l83 lab=d3}
C {devices/lab_pin.sym} 4220 0 0 1 {name=l84 lab=vbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 200 0 0 {name=MW3 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=32u l=0.5u ng=4 m=1 as=7.28p ad=7.28p ps=41.82u pd=41.82u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 170 0 1 {name=l85 lab=d3}
C {devices/lab_pin.sym} 4180 200 0 0 {name=l86 lab=g3}
C {devices/lab_pin.sym} 4220 230 0 1 {name=l87 lab=out}
C {devices/lab_pin.sym} 4220 200 0 1 {name=l88 lab=vbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 0 0 0 {name=MSS3 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=9.25u l=4u ng=1 m=1 as=3.145p ad=3.145p ps=19.18u pd=19.18u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4520 -30 0 1 {name=l89 lab=vbias}
C {devices/lab_pin.sym} 4480 0 0 0 {name=l90 lab=pg}
C {devices/lab_pin.sym} 4520 30 0 1 {name=l91 lab=e3}
C {devices/lab_pin.sym} 4520 0 0 1 {name=l92 lab=vbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 200 0 0 {name=MSW3 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4520 170 0 1 {name=l93 lab=e3}
C {devices/lab_pin.sym} 4480 200 0 0 {name=l94 lab=g3}
C {devices/lab_pin.sym} 4520 230 0 1 {name=l95 lab=sense}
C {devices/lab_pin.sym} 4520 200 0 1 {name=l96 lab=vbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 0 0 0 {name=MU3 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=8u l=4u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4820 -30 0 1 {name=l97 lab=vbias}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l98 lab=pg}
C {devices/lab_pin.sym} 4820 30 0 1 {name=l99 lab=g3}
C {devices/lab_pin.sym} 4820 0 0 1 {name=l100 lab=vbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 200 0 0 {name=MD3 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4820 170 0 1 {name=l101 lab=g3}
C {devices/lab_pin.sym} 4780 200 0 0 {name=l102 lab=b3}
C {devices/lab_pin.sym} 4820 230 0 1 {name=l103 lab=gnd}
C {devices/lab_pin.sym} 4820 200 0 1 {name=l104 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 0 0 0 {name=MS4 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=464u l=4u ng=32 m=1 as=90.33p ad=90.33p ps=491u pd=491u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5620 -30 0 1 {name=l105 lab=vbias}
C {devices/lab_pin.sym} 5580 0 0 0 {name=l106 lab=pg}
C {devices/lab_pin.sym} 5620 30 0 1 {name=l107 lab=d4}
C {devices/lab_pin.sym} 5620 0 0 1 {name=l108 lab=vbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 200 0 0 {name=MW4 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=64u l=0.5u ng=8 m=1 as=13.36p ad=13.36p ps=75.34u pd=75.34u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5620 170 0 1 {name=l109 lab=d4}
C {devices/lab_pin.sym} 5580 200 0 0 {name=l110 lab=g4}
C {devices/lab_pin.sym} 5620 230 0 1 {name=l111 lab=out}
C {devices/lab_pin.sym} 5620 200 0 1 {name=l112 lab=vbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 5900 0 0 0 {name=MSS4 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=18.585u l=4u ng=1 m=1 as=6.319p ad=6.319p ps=37.85u pd=37.85u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5920 -30 0 1 {name=l113 lab=vbias}
C {devices/lab_pin.sym} 5880 0 0 0 {name=l114 lab=pg}
C {devices/lab_pin.sym} 5920 30 0 1 {name=l115 lab=e4}
C {devices/lab_pin.sym} 5920 0 0 1 {name=l116 lab=vbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 5900 200 0 0 {name=MSW4 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5920 170 0 1 {name=l117 lab=e4}
C {devices/lab_pin.sym} 5880 200 0 0 {name=l118 lab=g4}
C {devices/lab_pin.sym} 5920 230 0 1 {name=l119 lab=sense}
C {devices/lab_pin.sym} 5920 200 0 1 {name=l120 lab=vbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 6200 0 0 0 {name=MU4 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=8u l=4u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6220 -30 0 1 {name=l121 lab=vbias}
C {devices/lab_pin.sym} 6180 0 0 0 {name=l122 lab=pg}
C {devices/lab_pin.sym} 6220 30 0 1 {name=l123 lab=g4}
C {devices/lab_pin.sym} 6220 0 0 1 {name=l124 lab=vbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 6200 200 0 0 {name=MD4 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6220 170 0 1 {name=l125 lab=g4}
C {devices/lab_pin.sym} 6180 200 0 0 {name=l126 lab=b4}
C {devices/lab_pin.sym} 6220 230 0 1 {name=l127 lab=gnd}
C {devices/lab_pin.sym} 6220 200 0 1 {name=l128 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MH format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=29u l=4u ng=2 m=1 as=7.685p ad=7.685p ps=44.56u pd=44.56u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l129 lab=vbias}
C {devices/lab_pin.sym} -20 600 0 0 {name=l130 lab=pg}
C {devices/lab_pin.sym} 20 630 0 1 {name=l131 lab=hd}
C {devices/lab_pin.sym} 20 600 0 1 {name=l132 lab=vbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 600 0 0 {name=MHD format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=50u l=2u ng=50 m=1 as=9.65p ad=9.65p ps=70.3u pd=70.3u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l133 lab=hd}
C {devices/lab_pin.sym} 280 600 0 0 {name=l134 lab=hd}
C {devices/lab_pin.sym} 320 630 0 1 {name=l135 lab=gnd}
C {devices/lab_pin.sym} 320 600 0 1 {name=l136 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 800 0 0 {name=MHO format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 1 {name=l137 lab=hs}
C {devices/lab_pin.sym} 580 800 0 0 {name=l138 lab=hd}
C {devices/lab_pin.sym} 620 830 0 1 {name=l139 lab=gnd}
C {devices/lab_pin.sym} 620 800 0 1 {name=l140 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MHW format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 1 {name=l141 lab=sense}
C {devices/lab_pin.sym} 580 600 0 0 {name=l142 lab=en}
C {devices/lab_pin.sym} 620 630 0 1 {name=l143 lab=hw}
C {devices/lab_pin.sym} 620 600 0 1 {name=l144 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 7200 0 0 0 {name=CW0 model=cparasitic C=40f spiceprefix=X}
C {devices/lab_pin.sym} 7200 -30 0 1 {name=l145 lab=out}
C {devices/lab_pin.sym} 7200 30 0 1 {name=l146 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 7320 0 0 0 {name=CW1 model=cparasitic C=40f spiceprefix=X}
C {devices/lab_pin.sym} 7320 -30 0 1 {name=l147 lab=sense}
C {devices/lab_pin.sym} 7320 30 0 1 {name=l148 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 7440 0 0 0 {name=CW2 model=cparasitic C=60f spiceprefix=X}
C {devices/lab_pin.sym} 7440 -30 0 1 {name=l149 lab=pg}
C {devices/lab_pin.sym} 7440 30 0 1 {name=l150 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 7560 0 0 0 {name=CW3 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 7560 -30 0 1 {name=l151 lab=ng}
C {devices/lab_pin.sym} 7560 30 0 1 {name=l152 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 7680 0 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 7680 -30 0 1 {name=l153 lab=hd}
C {devices/lab_pin.sym} 7680 30 0 1 {name=l154 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 7800 0 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 7800 -30 0 1 {name=l155 lab=hs}
C {devices/lab_pin.sym} 7800 30 0 1 {name=l156 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 7920 0 0 0 {name=CW6 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 7920 -30 0 1 {name=l157 lab=en}
C {devices/lab_pin.sym} 7920 30 0 1 {name=l158 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 8040 0 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 8040 -30 0 1 {name=l159 lab=d0}
C {devices/lab_pin.sym} 8040 30 0 1 {name=l160 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 8160 0 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 8160 -30 0 1 {name=l161 lab=e0}
C {devices/lab_pin.sym} 8160 30 0 1 {name=l162 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 8280 0 0 0 {name=CW9 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 8280 -30 0 1 {name=l163 lab=g0}
C {devices/lab_pin.sym} 8280 30 0 1 {name=l164 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 7200 200 0 0 {name=CW10 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 7200 170 0 1 {name=l165 lab=b0}
C {devices/lab_pin.sym} 7200 230 0 1 {name=l166 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 7320 200 0 0 {name=CW11 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 7320 170 0 1 {name=l167 lab=d1}
C {devices/lab_pin.sym} 7320 230 0 1 {name=l168 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 7440 200 0 0 {name=CW12 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 7440 170 0 1 {name=l169 lab=e1}
C {devices/lab_pin.sym} 7440 230 0 1 {name=l170 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 7560 200 0 0 {name=CW13 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 7560 170 0 1 {name=l171 lab=g1}
C {devices/lab_pin.sym} 7560 230 0 1 {name=l172 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 7680 200 0 0 {name=CW14 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 7680 170 0 1 {name=l173 lab=b1}
C {devices/lab_pin.sym} 7680 230 0 1 {name=l174 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 7800 200 0 0 {name=CW15 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 7800 170 0 1 {name=l175 lab=d2}
C {devices/lab_pin.sym} 7800 230 0 1 {name=l176 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 7920 200 0 0 {name=CW16 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 7920 170 0 1 {name=l177 lab=e2}
C {devices/lab_pin.sym} 7920 230 0 1 {name=l178 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 8040 200 0 0 {name=CW17 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 8040 170 0 1 {name=l179 lab=g2}
C {devices/lab_pin.sym} 8040 230 0 1 {name=l180 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 8160 200 0 0 {name=CW18 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 8160 170 0 1 {name=l181 lab=b2}
C {devices/lab_pin.sym} 8160 230 0 1 {name=l182 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 8280 200 0 0 {name=CW19 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 8280 170 0 1 {name=l183 lab=d3}
C {devices/lab_pin.sym} 8280 230 0 1 {name=l184 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 7200 400 0 0 {name=CW20 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 7200 370 0 1 {name=l185 lab=e3}
C {devices/lab_pin.sym} 7200 430 0 1 {name=l186 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 7320 400 0 0 {name=CW21 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 7320 370 0 1 {name=l187 lab=g3}
C {devices/lab_pin.sym} 7320 430 0 1 {name=l188 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 7440 400 0 0 {name=CW22 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 7440 370 0 1 {name=l189 lab=b3}
C {devices/lab_pin.sym} 7440 430 0 1 {name=l190 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 7560 400 0 0 {name=CW23 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 7560 370 0 1 {name=l191 lab=d4}
C {devices/lab_pin.sym} 7560 430 0 1 {name=l192 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 7680 400 0 0 {name=CW24 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 7680 370 0 1 {name=l193 lab=e4}
C {devices/lab_pin.sym} 7680 430 0 1 {name=l194 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 7800 400 0 0 {name=CW25 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 7800 370 0 1 {name=l195 lab=g4}
C {devices/lab_pin.sym} 7800 430 0 1 {name=l196 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 7920 400 0 0 {name=CW26 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 7920 370 0 1 {name=l197 lab=b4}
C {devices/lab_pin.sym} 7920 430 0 1 {name=l198 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=MHWS format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 1 {name=l301 lab=hw}
C {devices/lab_pin.sym} 880 600 0 0 {name=l401 lab=hg}
C {devices/lab_pin.sym} 920 630 0 1 {name=l501 lab=hs}
C {devices/lab_pin.sym} 920 600 0 1 {name=l601 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 800 0 0 {name=MHI format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 1 {name=l306 lab=iref}
C {devices/lab_pin.sym} 880 800 0 0 {name=l406 lab=iref_side}
C {devices/lab_pin.sym} 920 830 0 1 {name=l506 lab=hs}
C {devices/lab_pin.sym} 920 800 0 1 {name=l606 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MUH format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=8u l=4u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l311 lab=vbias}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l411 lab=pg}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l511 lab=hg}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l611 lab=vbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=MDH format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l316 lab=hg}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l416 lab=iref_side}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l516 lab=gnd}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l616 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 8040 400 0 0 {name=CW27 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 8040 370 0 1 {name=l700 lab=hw}
C {devices/lab_pin.sym} 8040 430 0 1 {name=l710 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 8160 400 0 0 {name=CW28 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 8160 370 0 1 {name=l701 lab=hg}
C {devices/lab_pin.sym} 8160 430 0 1 {name=l711 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 8280 400 0 0 {name=CW29 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 8280 370 0 1 {name=l702 lab=iref_side}
C {devices/lab_pin.sym} 8280 430 0 1 {name=l712 lab=gnd}
