v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica loop: fixed source, cascode, follower, base filter, sense copy} -400 -400 0 0 0.4 0.4 {}
T {1.0 mA, 20 x the reference, 160 fingers} 0 -200 0 0 0.25 0.25 {}
T {sense copy 40 uA, 1/25 of the fixed share, six fingers near the 10u of MF, 64u plus 0.4 x 87 nm for the kit's finger widening} 300 -200 0 0 0.25 0.25 {}
T {sense cascode, gate on feed, so the sense sources sit at the drain voltage of MF and the dac and not at the sense diode} 250 330 0 0 0.25 0.25 {}
T {28u/1u for a vsg near the vgs of MFO at 35 to 75 uA, own well on its source} 250 360 0 0 0.25 0.25 {}
T {cascode at 125 x the gate diode density, source sits at vcc} 600 -200 0 0 0.25 0.25 {}
T {gate diode on vcc, 10 uA} 900 400 0 0 0.25 0.25 {}
T {follower, wide for a low vgs at slow_cold} 1200 -200 0 0 0.25 0.25 {}
T {0.5 mA sink, 20 x the nmos diode} 1200 240 0 0 0.25 0.25 {}
T {dominant pole of the replica loop} 1500 -200 0 0 0.25 0.25 {}
T {base filter, under 0.5 mV of base current drop} 1800 -200 0 0 0.25 0.25 {}
T {supply sequencing: clamps held on from vbias until vcc is present} -400 700 0 0 0.4 0.4 {}
T {1.25 uA pull-up, 1/800 of MF, all the clamps cost in mission mode} 0 800 0 0 0.25 0.25 {}
T {vcc detector, beats the pull-up from vcc 0.6 to 0.8 V} 0 1000 0 0 0.25 0.25 {}
T {vcc_ok from det, sleep_hv and ramp, det low gives hold low} 300 800 0 0 0.25 0.25 {}
T {weak pull-up into CH: the core ramps down over tens of ns without ringing the supply, hold falls in a few ns} 600 800 0 0 0.25 0.25 {}
T {out clamp, under 0.1 V against MF and the dac at slow_hot, discharges CC from 2.2 V in about 40 ns} 900 800 0 0 0.25 0.25 {}
T {feed clamp, holds the bases and drains the 20 pF cold-end decoupling} 900 1150 0 0 0.25 0.25 {}
T {cgate clamp, takes MG's 12.5 uA so that MGD never feeds a vcc pin at 0 V} 1200 800 0 0 0.25 0.25 {}
T {soft release: MKS takes over from MKO and lets go over about 1 us, so the loop closes without overshoot} -400 1450 0 0 0.3 0.3 {}
T {25 uA, only while vcc is absent} 0 1550 0 0 0.25 0.25 {}
T {switch, off in mission mode} 0 1750 0 0 0.25 0.25 {}
T {diode, MKS mirrors it at 100 to 1, 2.5 mA against 1.6 mA of MF and the dac} 300 1550 0 0 0.25 0.25 {}
T {20 pF sets the decay of MKS} 600 1550 0 0 0.25 0.25 {}
T {about 50 kohm, ends the subthreshold tail of soft within 5 us} 300 1800 0 0 0.25 0.25 {}
T {soft clamp on out} 900 1550 0 0 0.25 0.25 {}
T {estimated wire loads} 2400 -200 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -2060 0 0 {name=p1 lab=vbias}
C {devices/iopin.sym} -400 -2030 0 0 {name=p2 lab=vcc}
C {devices/iopin.sym} -400 -2000 0 0 {name=p3 lab=gnd}
C {devices/iopin.sym} -400 -1970 0 0 {name=p4 lab=pg}
C {devices/iopin.sym} -400 -1940 0 0 {name=p5 lab=ng}
C {devices/iopin.sym} -400 -1910 0 0 {name=p6 lab=rep_c}
C {devices/iopin.sym} -400 -1880 0 0 {name=p7 lab=rep_b}
C {devices/iopin.sym} -400 -1850 0 0 {name=p8 lab=feed}
C {devices/iopin.sym} -400 -1820 0 0 {name=p9 lab=out}
C {devices/iopin.sym} -400 -1790 0 0 {name=p10 lab=sense}
C {devices/iopin.sym} -400 -1760 0 0 {name=p11 lab=copy}
C {devices/iopin.sym} -400 -1730 0 0 {name=p12 lab=sleep}
C {devices/iopin.sym} -400 -1700 0 0 {name=p13 lab=wake}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MF format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=1600u l=4u ng=160 m=1 as=305.5p ad=305.5p ps=1671u pd=1671u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vbias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pg}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=out}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MSN format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=64.035u l=4u ng=6 m=1 as=13.77p ad=13.77p ps=77.29u pd=77.29u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=vbias}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=pg}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=copy}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 250 0 0 {name=MSC format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=28u l=1u ng=2 m=1 as=7.42p ad=7.42p ps=43.06u pd=43.06u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 1 {name=l_MSC_s lab=copy}
C {devices/lab_pin.sym} 280 250 0 0 {name=l_MSC_g lab=feed}
C {devices/lab_pin.sym} 320 280 0 1 {name=l_MSC_d lab=sense}
C {devices/lab_pin.sym} 320 250 0 1 {name=l_MSC_b lab=copy}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MC format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=250u l=0.5u ng=25 m=1 as=49p ad=49p ps=269.8u pd=269.8u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l9 lab=out}
C {devices/lab_pin.sym} 580 200 0 0 {name=l10 lab=cgate}
C {devices/lab_pin.sym} 620 230 0 1 {name=l11 lab=rep_c}
C {devices/lab_pin.sym} 620 200 0 1 {name=l12 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MG format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=16u l=4u ng=2 m=1 as=4.24p ad=4.24p ps=25.06u pd=25.06u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=vbias}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=pg}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 lab=cgate}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=vbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=MGD format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 1 {name=l17 lab=cgate}
C {devices/lab_pin.sym} 880 200 0 0 {name=l18 lab=cgate}
C {devices/lab_pin.sym} 920 230 0 1 {name=l19 lab=vcc}
C {devices/lab_pin.sym} 920 200 0 1 {name=l20 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MFO format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=100u l=0.5u ng=10 m=1 as=20.5p ad=20.5p ps=114.1u pd=114.1u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l21 lab=vbias}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 lab=out}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l23 lab=feed}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l24 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MFS format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=200u l=2u ng=20 m=1 as=39.5p ad=39.5p ps=217.9u pd=217.9u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l25 lab=feed}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l26 lab=ng}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l27 lab=gnd}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l28 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=CC model=cap_cmim w=200e-6 l=200e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l29 lab=out}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l30 lab=gnd}
C {sg13g2_pr/rsil.sym} 1800 0 0 0 {name=RB w=1e-6 l=28e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l31 lab=feed}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l32 lab=rep_b}
C {sg13g2_pr/cap_cmim.sym} 1800 200 0 0 {name=CB model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 170 0 1 {name=l33 lab=rep_b}
C {devices/lab_pin.sym} 1800 230 0 1 {name=l34 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2400 0 0 0 {name=CW0 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 0 1 {name=l35 lab=out}
C {devices/lab_pin.sym} 2400 30 0 1 {name=l36 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2520 0 0 0 {name=CW1 model=cparasitic C=40f spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l37 lab=sense}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l38 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2640 0 0 0 {name=CW2 model=cparasitic C=80f spiceprefix=X}
C {devices/lab_pin.sym} 2640 -30 0 1 {name=l39 lab=pg}
C {devices/lab_pin.sym} 2640 30 0 1 {name=l40 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2760 0 0 0 {name=CW3 model=cparasitic C=40f spiceprefix=X}
C {devices/lab_pin.sym} 2760 -30 0 1 {name=l41 lab=ng}
C {devices/lab_pin.sym} 2760 30 0 1 {name=l42 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2880 0 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 2880 -30 0 1 {name=l43 lab=cgate}
C {devices/lab_pin.sym} 2880 30 0 1 {name=l44 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 3000 0 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 3000 -30 0 1 {name=l45 lab=rep_c}
C {devices/lab_pin.sym} 3000 30 0 1 {name=l46 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 3120 0 0 0 {name=CW6 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 3120 -30 0 1 {name=l47 lab=rep_b}
C {devices/lab_pin.sym} 3120 30 0 1 {name=l48 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 3240 0 0 0 {name=CW7 model=cparasitic C=60f spiceprefix=X}
C {devices/lab_pin.sym} 3240 -30 0 1 {name=l49 lab=feed}
C {devices/lab_pin.sym} 3240 30 0 1 {name=l50 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MPU format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l_MPU_s lab=vbias}
C {devices/lab_pin.sym} -20 900 0 0 {name=l_MPU_g lab=pg}
C {devices/lab_pin.sym} 20 930 0 1 {name=l_MPU_d lab=det}
C {devices/lab_pin.sym} 20 900 0 1 {name=l_MPU_b lab=vbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=MND format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l_MND_d lab=det}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l_MND_g lab=vcc}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l_MND_s lab=gnd}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l_MND_b lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 900 0 0 {name=MI1P format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 1 {name=l_MI1P_s lab=vbias}
C {devices/lab_pin.sym} 280 900 0 0 {name=l_MI1P_g lab=det}
C {devices/lab_pin.sym} 320 930 0 1 {name=l_MI1P_d lab=n_det}
C {devices/lab_pin.sym} 320 900 0 1 {name=l_MI1P_b lab=vbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1100 0 0 {name=MI1N format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l_MI1N_d lab=vcc_ok}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l_MI1N_g lab=det}
C {devices/lab_pin.sym} 320 1130 0 1 {name=l_MI1N_s lab=gnd}
C {devices/lab_pin.sym} 320 1100 0 1 {name=l_MI1N_b lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 900 0 0 {name=MI2P format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=1u l=8u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 1 {name=l_MI2P_s lab=vbias}
C {devices/lab_pin.sym} 580 900 0 0 {name=l_MI2P_g lab=vcc_ok}
C {devices/lab_pin.sym} 620 930 0 1 {name=l_MI2P_d lab=hold}
C {devices/lab_pin.sym} 620 900 0 1 {name=l_MI2P_b lab=vbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1100 0 0 {name=MI2N format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l_MI2N_d lab=hold}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l_MI2N_g lab=vcc_ok}
C {devices/lab_pin.sym} 620 1130 0 1 {name=l_MI2N_s lab=gnd}
C {devices/lab_pin.sym} 620 1100 0 1 {name=l_MI2N_b lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 900 0 0 {name=MKO format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=40u l=0.5u ng=4 m=1 as=9.1p ad=9.1p ps=51.82u pd=51.82u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 870 0 1 {name=l_MKO_d lab=out}
C {devices/lab_pin.sym} 880 900 0 0 {name=l_MKO_g lab=hold}
C {devices/lab_pin.sym} 920 930 0 1 {name=l_MKO_s lab=gnd}
C {devices/lab_pin.sym} 920 900 0 1 {name=l_MKO_b lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1250 0 0 {name=MKF format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=20u l=0.5u ng=2 m=1 as=5.3p ad=5.3p ps=31.06u pd=31.06u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1220 0 1 {name=l_MKF_d lab=feed}
C {devices/lab_pin.sym} 880 1250 0 0 {name=l_MKF_g lab=hold}
C {devices/lab_pin.sym} 920 1280 0 1 {name=l_MKF_s lab=gnd}
C {devices/lab_pin.sym} 920 1250 0 1 {name=l_MKF_b lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 900 0 0 {name=MKG format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l_MKG_d lab=cgate}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l_MKG_g lab=hold}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l_MKG_s lab=gnd}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l_MKG_b lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 3360 0 0 0 {name=CW8 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 3360 -30 0 1 {name=l51 lab=hold}
C {devices/lab_pin.sym} 3360 30 0 1 {name=l52 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 3480 0 0 0 {name=CW9 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 3480 -30 0 1 {name=l53 lab=det}
C {devices/lab_pin.sym} 3480 30 0 1 {name=l54 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 3600 0 0 0 {name=CW10 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 3600 -30 0 1 {name=l55 lab=copy}
C {devices/lab_pin.sym} 3600 30 0 1 {name=l56 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1650 0 0 {name=MSP1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=40u l=4u ng=4 m=1 as=9.1p ad=9.1p ps=51.82u pd=51.82u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1620 0 1 {name=l_MSP1_s lab=vbias}
C {devices/lab_pin.sym} -20 1650 0 0 {name=l_MSP1_g lab=pg}
C {devices/lab_pin.sym} 20 1680 0 1 {name=l_MSP1_d lab=sp}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l_MSP1_b lab=vbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1850 0 0 {name=MSP2 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l_MSP2_s lab=sp}
C {devices/lab_pin.sym} -20 1850 0 0 {name=l_MSP2_g lab=vcc_ok}
C {devices/lab_pin.sym} 20 1880 0 1 {name=l_MSP2_d lab=soft}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l_MSP2_b lab=vbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1650 0 0 {name=MSD format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1620 0 1 {name=l_MSD_d lab=soft}
C {devices/lab_pin.sym} 280 1650 0 0 {name=l_MSD_g lab=soft}
C {devices/lab_pin.sym} 320 1680 0 1 {name=l_MSD_s lab=gnd}
C {devices/lab_pin.sym} 320 1650 0 1 {name=l_MSD_b lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1900 0 0 {name=MSR format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=0.5u l=7u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1870 0 1 {name=l_MSR_d lab=soft}
C {devices/lab_pin.sym} 280 1900 0 0 {name=l_MSR_g lab=vcc_ok}
C {devices/lab_pin.sym} 320 1930 0 1 {name=l_MSR_s lab=gnd}
C {devices/lab_pin.sym} 320 1900 0 1 {name=l_MSR_b lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1650 0 0 {name=MKS format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=100u l=0.5u ng=10 m=1 as=20.5p ad=20.5p ps=114.1u pd=114.1u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1620 0 1 {name=l_MKS_d lab=out}
C {devices/lab_pin.sym} 880 1650 0 0 {name=l_MKS_g lab=soft}
C {devices/lab_pin.sym} 920 1680 0 1 {name=l_MKS_s lab=gnd}
C {devices/lab_pin.sym} 920 1650 0 1 {name=l_MKS_b lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 600 1650 0 0 {name=CS model=cap_cmim w=115e-6 l=115e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1620 0 1 {name=l_CS_a lab=soft}
C {devices/lab_pin.sym} 600 1680 0 1 {name=l_CS_b lab=gnd}
T {power-down and wake: clamps held while asleep and until the wake timer has run} -400 2100 0 0 0.4 0.4 {}
T {level shifter from vcc logic, static, holds its state while vcc is absent} 0 2200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2400 0 0 {name=MLS1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l_MLS1_d lab=wake_hv}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l_MLS1_g lab=sleep}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l_MLS1_s lab=gnd}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l_MLS1_b lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2400 0 0 {name=MLS2 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 2370 0 1 {name=l_MLS2_d lab=sleep_hv}
C {devices/lab_pin.sym} 280 2400 0 0 {name=l_MLS2_g lab=wake}
C {devices/lab_pin.sym} 320 2430 0 1 {name=l_MLS2_s lab=gnd}
C {devices/lab_pin.sym} 320 2400 0 1 {name=l_MLS2_b lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2700 0 0 {name=MLS3 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2730 0 1 {name=l_MLS3_d lab=sleep_hv}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l_MLS3_g lab=wake_hv}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l_MLS3_s lab=vbias}
C {devices/lab_pin.sym} 20 2700 0 1 {name=l_MLS3_b lab=vbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2700 0 0 {name=MLS4 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 2730 0 1 {name=l_MLS4_d lab=wake_hv}
C {devices/lab_pin.sym} 280 2700 0 0 {name=l_MLS4_g lab=sleep_hv}
C {devices/lab_pin.sym} 320 2670 0 1 {name=l_MLS4_s lab=vbias}
C {devices/lab_pin.sym} 320 2700 0 1 {name=l_MLS4_b lab=vbias}
T {vcc_ok is a nor of det, sleep_hv and ramp} 900 2200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2400 0 0 {name=MI1Q format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 2430 0 1 {name=l_MI1Q_d lab=n_sleep}
C {devices/lab_pin.sym} 880 2400 0 0 {name=l_MI1Q_g lab=sleep_hv}
C {devices/lab_pin.sym} 920 2370 0 1 {name=l_MI1Q_s lab=n_det}
C {devices/lab_pin.sym} 920 2400 0 1 {name=l_MI1Q_b lab=vbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2600 0 0 {name=MI1R format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 2630 0 1 {name=l_MI1R_d lab=vcc_ok}
C {devices/lab_pin.sym} 880 2600 0 0 {name=l_MI1R_g lab=ramp}
C {devices/lab_pin.sym} 920 2570 0 1 {name=l_MI1R_s lab=n_sleep}
C {devices/lab_pin.sym} 920 2600 0 1 {name=l_MI1R_b lab=vbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2400 0 0 {name=MI1M format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2370 0 1 {name=l_MI1M_d lab=vcc_ok}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l_MI1M_g lab=sleep_hv}
C {devices/lab_pin.sym} 1220 2430 0 1 {name=l_MI1M_s lab=gnd}
C {devices/lab_pin.sym} 1220 2400 0 1 {name=l_MI1M_b lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2600 0 0 {name=MI1L format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2570 0 1 {name=l_MI1L_d lab=vcc_ok}
C {devices/lab_pin.sym} 1180 2600 0 0 {name=l_MI1L_g lab=ramp}
C {devices/lab_pin.sym} 1220 2630 0 1 {name=l_MI1L_s lab=gnd}
C {devices/lab_pin.sym} 1220 2600 0 1 {name=l_MI1L_b lab=gnd}
T {wake timer: ramp falls from vbias once the nmos line returns, the soft clamp charges meanwhile} 1800 2200 0 0 0.25 0.25 {}
T {lifts ramp to vbias while asleep} 1740 2320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2400 0 0 {name=MRP format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2430 0 1 {name=l_MRP_d lab=ramp}
C {devices/lab_pin.sym} 1780 2400 0 0 {name=l_MRP_g lab=awake}
C {devices/lab_pin.sym} 1820 2370 0 1 {name=l_MRP_s lab=vbias}
C {devices/lab_pin.sym} 1820 2400 0 1 {name=l_MRP_b lab=vbias}
T {0.86 pF} 2040 2350 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2100 2430 0 0 {name=CR model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 2400 0 1 {name=l_CR_a lab=ramp}
C {devices/lab_pin.sym} 2100 2460 0 1 {name=l_CR_b lab=gnd}
T {1.25 uA, a 20th of the nmos diode} 2340 2320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 2400 0 0 {name=MRN format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=0.5u l=2u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 2370 0 1 {name=l_MRN_d lab=ramp}
C {devices/lab_pin.sym} 2380 2400 0 0 {name=l_MRN_g lab=ng}
C {devices/lab_pin.sym} 2420 2430 0 1 {name=l_MRN_s lab=gnd}
C {devices/lab_pin.sym} 2420 2400 0 1 {name=l_MRN_b lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2400 400 0 0 {name=CW11 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2400 370 0 1 {name=l_CW11_a lab=sleep_hv}
C {devices/lab_pin.sym} 2400 430 0 1 {name=l_CW11_b lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2520 400 0 0 {name=CW12 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2520 370 0 1 {name=l_CW12_a lab=wake_hv}
C {devices/lab_pin.sym} 2520 430 0 1 {name=l_CW12_b lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2640 400 0 0 {name=CW13 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2640 370 0 1 {name=l_CW13_a lab=ramp}
C {devices/lab_pin.sym} 2640 430 0 1 {name=l_CW13_b lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 2760 400 0 0 {name=CW14 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2760 370 0 1 {name=l_CW14_a lab=awake}
C {devices/lab_pin.sym} 2760 430 0 1 {name=l_CW14_b lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 2400 0 0 {name=MAP format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 2430 0 1 {name=l_MAP_d lab=awake}
C {devices/lab_pin.sym} 2780 2400 0 0 {name=l_MAP_g lab=sleep_hv}
C {devices/lab_pin.sym} 2820 2370 0 1 {name=l_MAP_s lab=vbias}
C {devices/lab_pin.sym} 2820 2400 0 1 {name=l_MAP_b lab=vbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 2600 0 0 {name=MAN format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 2570 0 1 {name=l_MAN_d lab=awake}
C {devices/lab_pin.sym} 2780 2600 0 0 {name=l_MAN_g lab=sleep_hv}
C {devices/lab_pin.sym} 2820 2630 0 1 {name=l_MAN_s lab=gnd}
C {devices/lab_pin.sym} 2820 2600 0 1 {name=l_MAN_b lab=gnd}
T {inverter, a gate that stays high under gmin stepping} 2740 2320 0 0 0.25 0.25 {}
T {the ramp drives the nor directly, since an inverter's high output sits low under gmin stepping and held the clamps} 1800 2850 0 0 0.25 0.25 {}
T {1 pF on hold, the weak pull-up turns the clamps on over about 50 ns} 540 1120 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 600 1200 0 0 {name=CH model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1170 0 1 {name=l_CH_a lab=hold}
C {devices/lab_pin.sym} 600 1230 0 1 {name=l_CH_b lab=gnd}
