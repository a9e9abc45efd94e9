v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ballasted npn13G2 array and its replica} -200 -260 0 0 0.4 0.4 {}
T {array cell: Nx = 8 at 1.25 mA, 16 cells give 20 mA, far below the current of peak fT} -200 -200 0 0 0.25 0.25 {}
T {ballast rsil w = 2u l = 33.2u is 120 ohm, a 150 mV drop at 1.25 mA} -200 -170 0 0 0.25 0.25 {}
T {bypass cmim 100u x 100u, 15 pF, keeps the input conductance positive near the band} -200 -140 0 0 0.25 0.25 {}
T {base rppd w = 1u l = 1.08u, 350 ohm (22 ohm for the array), holds K above 1.2 to 20 GHz} -200 -110 0 0 0.25 0.25 {}
T {replica: 8 instances of Nx = 1 at 0.156 mA, the array's current density, 1/16 of its current} -200 340 0 0 0.25 0.25 {}
T {replica ballast rsil w = 2u l = 275.7u is 960 ohm, eight times the cell's, for the same 150 mV} -200 370 0 0 0.25 0.25 {}
T {replica base rppd w = 1u l = 10.56u, 2.8 kohm, eight times the cell's for the same base drop} -200 400 0 0 0.25 0.25 {}
C {devices/iopin.sym} -180 -60 0 0 {name=p1 lab=col}
C {devices/iopin.sym} -180 -30 0 0 {name=p2 lab=base}
C {devices/iopin.sym} -180 0 0 0 {name=p3 lab=rep_c}
C {devices/iopin.sym} -180 30 0 0 {name=p4 lab=rep_b}
C {devices/iopin.sym} -180 60 0 0 {name=p5 lab=vee}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QA0 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p11 lab=col}
C {devices/lab_pin.sym} -20 0 0 0 {name=p12 lab=bi0}
C {sg13g2_pr/rppd.sym} -60 120 0 0 {name=RB0 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -60 90 0 0 {name=p300 lab=base}
C {devices/lab_pin.sym} -60 150 0 0 {name=p301 lab=bi0}
C {devices/lab_pin.sym} 20 30 0 1 {name=p13 lab=ea0}
C {devices/lab_pin.sym} 20 0 0 1 {name=p14 lab=vee}
C {sg13g2_pr/rsil.sym} 20 120 0 0 {name=RA0 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 90 0 1 {name=p15 lab=ea0}
C {devices/lab_pin.sym} 20 150 0 1 {name=p16 lab=vee}
C {sg13g2_pr/cap_cmim.sym} 100 120 0 0 {name=CA0 model=cap_cmim w=100e-6 l=100e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 90 0 1 {name=p17 lab=ea0}
C {devices/lab_pin.sym} 100 150 0 1 {name=p18 lab=vee}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 220 -30 0 1 {name=p21 lab=col}
C {devices/lab_pin.sym} 180 0 0 0 {name=p22 lab=bi1}
C {sg13g2_pr/rppd.sym} 140 120 0 0 {name=RB1 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 140 90 0 0 {name=p302 lab=base}
C {devices/lab_pin.sym} 140 150 0 0 {name=p303 lab=bi1}
C {devices/lab_pin.sym} 220 30 0 1 {name=p23 lab=ea1}
C {devices/lab_pin.sym} 220 0 0 1 {name=p24 lab=vee}
C {sg13g2_pr/rsil.sym} 220 120 0 0 {name=RA1 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 220 90 0 1 {name=p25 lab=ea1}
C {devices/lab_pin.sym} 220 150 0 1 {name=p26 lab=vee}
C {sg13g2_pr/cap_cmim.sym} 300 120 0 0 {name=CA1 model=cap_cmim w=100e-6 l=100e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 90 0 1 {name=p27 lab=ea1}
C {devices/lab_pin.sym} 300 150 0 1 {name=p28 lab=vee}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QA2 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 420 -30 0 1 {name=p31 lab=col}
C {devices/lab_pin.sym} 380 0 0 0 {name=p32 lab=bi2}
C {sg13g2_pr/rppd.sym} 340 120 0 0 {name=RB2 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 340 90 0 0 {name=p304 lab=base}
C {devices/lab_pin.sym} 340 150 0 0 {name=p305 lab=bi2}
C {devices/lab_pin.sym} 420 30 0 1 {name=p33 lab=ea2}
C {devices/lab_pin.sym} 420 0 0 1 {name=p34 lab=vee}
C {sg13g2_pr/rsil.sym} 420 120 0 0 {name=RA2 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 90 0 1 {name=p35 lab=ea2}
C {devices/lab_pin.sym} 420 150 0 1 {name=p36 lab=vee}
C {sg13g2_pr/cap_cmim.sym} 500 120 0 0 {name=CA2 model=cap_cmim w=100e-6 l=100e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 90 0 1 {name=p37 lab=ea2}
C {devices/lab_pin.sym} 500 150 0 1 {name=p38 lab=vee}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QA3 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 620 -30 0 1 {name=p41 lab=col}
C {devices/lab_pin.sym} 580 0 0 0 {name=p42 lab=bi3}
C {sg13g2_pr/rppd.sym} 540 120 0 0 {name=RB3 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 540 90 0 0 {name=p306 lab=base}
C {devices/lab_pin.sym} 540 150 0 0 {name=p307 lab=bi3}
C {devices/lab_pin.sym} 620 30 0 1 {name=p43 lab=ea3}
C {devices/lab_pin.sym} 620 0 0 1 {name=p44 lab=vee}
C {sg13g2_pr/rsil.sym} 620 120 0 0 {name=RA3 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 620 90 0 1 {name=p45 lab=ea3}
C {devices/lab_pin.sym} 620 150 0 1 {name=p46 lab=vee}
C {sg13g2_pr/cap_cmim.sym} 700 120 0 0 {name=CA3 model=cap_cmim w=100e-6 l=100e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 90 0 1 {name=p47 lab=ea3}
C {devices/lab_pin.sym} 700 150 0 1 {name=p48 lab=vee}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=QA4 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 820 -30 0 1 {name=p51 lab=col}
C {devices/lab_pin.sym} 780 0 0 0 {name=p52 lab=bi4}
C {sg13g2_pr/rppd.sym} 740 120 0 0 {name=RB4 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 740 90 0 0 {name=p308 lab=base}
C {devices/lab_pin.sym} 740 150 0 0 {name=p309 lab=bi4}
C {devices/lab_pin.sym} 820 30 0 1 {name=p53 lab=ea4}
C {devices/lab_pin.sym} 820 0 0 1 {name=p54 lab=vee}
C {sg13g2_pr/rsil.sym} 820 120 0 0 {name=RA4 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 820 90 0 1 {name=p55 lab=ea4}
C {devices/lab_pin.sym} 820 150 0 1 {name=p56 lab=vee}
C {sg13g2_pr/cap_cmim.sym} 900 120 0 0 {name=CA4 model=cap_cmim w=100e-6 l=100e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 90 0 1 {name=p57 lab=ea4}
C {devices/lab_pin.sym} 900 150 0 1 {name=p58 lab=vee}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=QA5 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=p61 lab=col}
C {devices/lab_pin.sym} 980 0 0 0 {name=p62 lab=bi5}
C {sg13g2_pr/rppd.sym} 940 120 0 0 {name=RB5 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 940 90 0 0 {name=p310 lab=base}
C {devices/lab_pin.sym} 940 150 0 0 {name=p311 lab=bi5}
C {devices/lab_pin.sym} 1020 30 0 1 {name=p63 lab=ea5}
C {devices/lab_pin.sym} 1020 0 0 1 {name=p64 lab=vee}
C {sg13g2_pr/rsil.sym} 1020 120 0 0 {name=RA5 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1020 90 0 1 {name=p65 lab=ea5}
C {devices/lab_pin.sym} 1020 150 0 1 {name=p66 lab=vee}
C {sg13g2_pr/cap_cmim.sym} 1100 120 0 0 {name=CA5 model=cap_cmim w=100e-6 l=100e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 90 0 1 {name=p67 lab=ea5}
C {devices/lab_pin.sym} 1100 150 0 1 {name=p68 lab=vee}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QA6 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=p71 lab=col}
C {devices/lab_pin.sym} 1180 0 0 0 {name=p72 lab=bi6}
C {sg13g2_pr/rppd.sym} 1140 120 0 0 {name=RB6 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1140 90 0 0 {name=p312 lab=base}
C {devices/lab_pin.sym} 1140 150 0 0 {name=p313 lab=bi6}
C {devices/lab_pin.sym} 1220 30 0 1 {name=p73 lab=ea6}
C {devices/lab_pin.sym} 1220 0 0 1 {name=p74 lab=vee}
C {sg13g2_pr/rsil.sym} 1220 120 0 0 {name=RA6 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1220 90 0 1 {name=p75 lab=ea6}
C {devices/lab_pin.sym} 1220 150 0 1 {name=p76 lab=vee}
C {sg13g2_pr/cap_cmim.sym} 1300 120 0 0 {name=CA6 model=cap_cmim w=100e-6 l=100e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 90 0 1 {name=p77 lab=ea6}
C {devices/lab_pin.sym} 1300 150 0 1 {name=p78 lab=vee}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=QA7 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=p81 lab=col}
C {devices/lab_pin.sym} 1380 0 0 0 {name=p82 lab=bi7}
C {sg13g2_pr/rppd.sym} 1340 120 0 0 {name=RB7 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1340 90 0 0 {name=p314 lab=base}
C {devices/lab_pin.sym} 1340 150 0 0 {name=p315 lab=bi7}
C {devices/lab_pin.sym} 1420 30 0 1 {name=p83 lab=ea7}
C {devices/lab_pin.sym} 1420 0 0 1 {name=p84 lab=vee}
C {sg13g2_pr/rsil.sym} 1420 120 0 0 {name=RA7 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1420 90 0 1 {name=p85 lab=ea7}
C {devices/lab_pin.sym} 1420 150 0 1 {name=p86 lab=vee}
C {sg13g2_pr/cap_cmim.sym} 1500 120 0 0 {name=CA7 model=cap_cmim w=100e-6 l=100e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 90 0 1 {name=p87 lab=ea7}
C {devices/lab_pin.sym} 1500 150 0 1 {name=p88 lab=vee}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=QA8 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=p91 lab=col}
C {devices/lab_pin.sym} 1580 0 0 0 {name=p92 lab=bi8}
C {sg13g2_pr/rppd.sym} 1540 120 0 0 {name=RB8 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1540 90 0 0 {name=p316 lab=base}
C {devices/lab_pin.sym} 1540 150 0 0 {name=p317 lab=bi8}
C {devices/lab_pin.sym} 1620 30 0 1 {name=p93 lab=ea8}
C {devices/lab_pin.sym} 1620 0 0 1 {name=p94 lab=vee}
C {sg13g2_pr/rsil.sym} 1620 120 0 0 {name=RA8 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1620 90 0 1 {name=p95 lab=ea8}
C {devices/lab_pin.sym} 1620 150 0 1 {name=p96 lab=vee}
C {sg13g2_pr/cap_cmim.sym} 1700 120 0 0 {name=CA8 model=cap_cmim w=100e-6 l=100e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 90 0 1 {name=p97 lab=ea8}
C {devices/lab_pin.sym} 1700 150 0 1 {name=p98 lab=vee}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=QA9 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=p101 lab=col}
C {devices/lab_pin.sym} 1780 0 0 0 {name=p102 lab=bi9}
C {sg13g2_pr/rppd.sym} 1740 120 0 0 {name=RB9 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1740 90 0 0 {name=p318 lab=base}
C {devices/lab_pin.sym} 1740 150 0 0 {name=p319 lab=bi9}
C {devices/lab_pin.sym} 1820 30 0 1 {name=p103 lab=ea9}
C {devices/lab_pin.sym} 1820 0 0 1 {name=p104 lab=vee}
C {sg13g2_pr/rsil.sym} 1820 120 0 0 {name=RA9 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1820 90 0 1 {name=p105 lab=ea9}
C {devices/lab_pin.sym} 1820 150 0 1 {name=p106 lab=vee}
C {sg13g2_pr/cap_cmim.sym} 1900 120 0 0 {name=CA9 model=cap_cmim w=100e-6 l=100e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 90 0 1 {name=p107 lab=ea9}
C {devices/lab_pin.sym} 1900 150 0 1 {name=p108 lab=vee}
C {sg13g2_pr/npn13G2.sym} 2000 0 0 0 {name=QA10 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=p111 lab=col}
C {devices/lab_pin.sym} 1980 0 0 0 {name=p112 lab=bi10}
C {sg13g2_pr/rppd.sym} 1940 120 0 0 {name=RB10 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1940 90 0 0 {name=p320 lab=base}
C {devices/lab_pin.sym} 1940 150 0 0 {name=p321 lab=bi10}
C {devices/lab_pin.sym} 2020 30 0 1 {name=p113 lab=ea10}
C {devices/lab_pin.sym} 2020 0 0 1 {name=p114 lab=vee}
C {sg13g2_pr/rsil.sym} 2020 120 0 0 {name=RA10 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2020 90 0 1 {name=p115 lab=ea10}
C {devices/lab_pin.sym} 2020 150 0 1 {name=p116 lab=vee}
C {sg13g2_pr/cap_cmim.sym} 2100 120 0 0 {name=CA10 model=cap_cmim w=100e-6 l=100e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 90 0 1 {name=p117 lab=ea10}
C {devices/lab_pin.sym} 2100 150 0 1 {name=p118 lab=vee}
C {sg13g2_pr/npn13G2.sym} 2200 0 0 0 {name=QA11 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=p121 lab=col}
C {devices/lab_pin.sym} 2180 0 0 0 {name=p122 lab=bi11}
C {sg13g2_pr/rppd.sym} 2140 120 0 0 {name=RB11 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2140 90 0 0 {name=p322 lab=base}
C {devices/lab_pin.sym} 2140 150 0 0 {name=p323 lab=bi11}
C {devices/lab_pin.sym} 2220 30 0 1 {name=p123 lab=ea11}
C {devices/lab_pin.sym} 2220 0 0 1 {name=p124 lab=vee}
C {sg13g2_pr/rsil.sym} 2220 120 0 0 {name=RA11 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2220 90 0 1 {name=p125 lab=ea11}
C {devices/lab_pin.sym} 2220 150 0 1 {name=p126 lab=vee}
C {sg13g2_pr/cap_cmim.sym} 2300 120 0 0 {name=CA11 model=cap_cmim w=100e-6 l=100e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 90 0 1 {name=p127 lab=ea11}
C {devices/lab_pin.sym} 2300 150 0 1 {name=p128 lab=vee}
C {sg13g2_pr/npn13G2.sym} 2400 0 0 0 {name=QA12 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=p131 lab=col}
C {devices/lab_pin.sym} 2380 0 0 0 {name=p132 lab=bi12}
C {sg13g2_pr/rppd.sym} 2340 120 0 0 {name=RB12 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2340 90 0 0 {name=p324 lab=base}
C {devices/lab_pin.sym} 2340 150 0 0 {name=p325 lab=bi12}
C {devices/lab_pin.sym} 2420 30 0 1 {name=p133 lab=ea12}
C {devices/lab_pin.sym} 2420 0 0 1 {name=p134 lab=vee}
C {sg13g2_pr/rsil.sym} 2420 120 0 0 {name=RA12 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2420 90 0 1 {name=p135 lab=ea12}
C {devices/lab_pin.sym} 2420 150 0 1 {name=p136 lab=vee}
C {sg13g2_pr/cap_cmim.sym} 2500 120 0 0 {name=CA12 model=cap_cmim w=100e-6 l=100e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 90 0 1 {name=p137 lab=ea12}
C {devices/lab_pin.sym} 2500 150 0 1 {name=p138 lab=vee}
C {sg13g2_pr/npn13G2.sym} 2600 0 0 0 {name=QA13 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=p141 lab=col}
C {devices/lab_pin.sym} 2580 0 0 0 {name=p142 lab=bi13}
C {sg13g2_pr/rppd.sym} 2540 120 0 0 {name=RB13 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2540 90 0 0 {name=p326 lab=base}
C {devices/lab_pin.sym} 2540 150 0 0 {name=p327 lab=bi13}
C {devices/lab_pin.sym} 2620 30 0 1 {name=p143 lab=ea13}
C {devices/lab_pin.sym} 2620 0 0 1 {name=p144 lab=vee}
C {sg13g2_pr/rsil.sym} 2620 120 0 0 {name=RA13 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2620 90 0 1 {name=p145 lab=ea13}
C {devices/lab_pin.sym} 2620 150 0 1 {name=p146 lab=vee}
C {sg13g2_pr/cap_cmim.sym} 2700 120 0 0 {name=CA13 model=cap_cmim w=100e-6 l=100e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 90 0 1 {name=p147 lab=ea13}
C {devices/lab_pin.sym} 2700 150 0 1 {name=p148 lab=vee}
C {sg13g2_pr/npn13G2.sym} 2800 0 0 0 {name=QA14 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=p151 lab=col}
C {devices/lab_pin.sym} 2780 0 0 0 {name=p152 lab=bi14}
C {sg13g2_pr/rppd.sym} 2740 120 0 0 {name=RB14 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2740 90 0 0 {name=p328 lab=base}
C {devices/lab_pin.sym} 2740 150 0 0 {name=p329 lab=bi14}
C {devices/lab_pin.sym} 2820 30 0 1 {name=p153 lab=ea14}
C {devices/lab_pin.sym} 2820 0 0 1 {name=p154 lab=vee}
C {sg13g2_pr/rsil.sym} 2820 120 0 0 {name=RA14 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2820 90 0 1 {name=p155 lab=ea14}
C {devices/lab_pin.sym} 2820 150 0 1 {name=p156 lab=vee}
C {sg13g2_pr/cap_cmim.sym} 2900 120 0 0 {name=CA14 model=cap_cmim w=100e-6 l=100e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2900 90 0 1 {name=p157 lab=ea14}
C {devices/lab_pin.sym} 2900 150 0 1 {name=p158 lab=vee}
C {sg13g2_pr/npn13G2.sym} 3000 0 0 0 {name=QA15 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=p161 lab=col}
C {devices/lab_pin.sym} 2980 0 0 0 {name=p162 lab=bi15}
C {sg13g2_pr/rppd.sym} 2940 120 0 0 {name=RB15 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2940 90 0 0 {name=p330 lab=base}
C {devices/lab_pin.sym} 2940 150 0 0 {name=p331 lab=bi15}
C {devices/lab_pin.sym} 3020 30 0 1 {name=p163 lab=ea15}
C {devices/lab_pin.sym} 3020 0 0 1 {name=p164 lab=vee}
C {sg13g2_pr/rsil.sym} 3020 120 0 0 {name=RA15 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3020 90 0 1 {name=p165 lab=ea15}
C {devices/lab_pin.sym} 3020 150 0 1 {name=p166 lab=vee}
C {sg13g2_pr/cap_cmim.sym} 3100 120 0 0 {name=CA15 model=cap_cmim w=100e-6 l=100e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3100 90 0 1 {name=p167 lab=ea15}
C {devices/lab_pin.sym} 3100 150 0 1 {name=p168 lab=vee}
C {sg13g2_pr/npn13G2.sym} 0 440 0 0 {name=QR0 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 410 0 1 {name=p171 lab=rep_c}
C {devices/lab_pin.sym} -20 440 0 0 {name=p172 lab=br0}
C {sg13g2_pr/rppd.sym} -60 560 0 0 {name=RBR0 w=1e-6 l=10.56e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -60 530 0 0 {name=p332 lab=rep_b}
C {devices/lab_pin.sym} -60 590 0 0 {name=p333 lab=br0}
C {devices/lab_pin.sym} 20 470 0 1 {name=p173 lab=er0}
C {devices/lab_pin.sym} 20 440 0 1 {name=p174 lab=vee}
C {sg13g2_pr/rsil.sym} 20 560 0 0 {name=RR0 w=2e-6 l=275.7e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 530 0 1 {name=p175 lab=er0}
C {devices/lab_pin.sym} 20 590 0 1 {name=p176 lab=vee}
C {sg13g2_pr/npn13G2.sym} 200 440 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 410 0 1 {name=p181 lab=rep_c}
C {devices/lab_pin.sym} 180 440 0 0 {name=p182 lab=br1}
C {sg13g2_pr/rppd.sym} 140 560 0 0 {name=RBR1 w=1e-6 l=10.56e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 140 530 0 0 {name=p334 lab=rep_b}
C {devices/lab_pin.sym} 140 590 0 0 {name=p335 lab=br1}
C {devices/lab_pin.sym} 220 470 0 1 {name=p183 lab=er1}
C {devices/lab_pin.sym} 220 440 0 1 {name=p184 lab=vee}
C {sg13g2_pr/rsil.sym} 220 560 0 0 {name=RR1 w=2e-6 l=275.7e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 220 530 0 1 {name=p185 lab=er1}
C {devices/lab_pin.sym} 220 590 0 1 {name=p186 lab=vee}
C {sg13g2_pr/npn13G2.sym} 400 440 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 410 0 1 {name=p191 lab=rep_c}
C {devices/lab_pin.sym} 380 440 0 0 {name=p192 lab=br2}
C {sg13g2_pr/rppd.sym} 340 560 0 0 {name=RBR2 w=1e-6 l=10.56e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 340 530 0 0 {name=p336 lab=rep_b}
C {devices/lab_pin.sym} 340 590 0 0 {name=p337 lab=br2}
C {devices/lab_pin.sym} 420 470 0 1 {name=p193 lab=er2}
C {devices/lab_pin.sym} 420 440 0 1 {name=p194 lab=vee}
C {sg13g2_pr/rsil.sym} 420 560 0 0 {name=RR2 w=2e-6 l=275.7e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 530 0 1 {name=p195 lab=er2}
C {devices/lab_pin.sym} 420 590 0 1 {name=p196 lab=vee}
C {sg13g2_pr/npn13G2.sym} 600 440 0 0 {name=QR3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 410 0 1 {name=p201 lab=rep_c}
C {devices/lab_pin.sym} 580 440 0 0 {name=p202 lab=br3}
C {sg13g2_pr/rppd.sym} 540 560 0 0 {name=RBR3 w=1e-6 l=10.56e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 540 530 0 0 {name=p338 lab=rep_b}
C {devices/lab_pin.sym} 540 590 0 0 {name=p339 lab=br3}
C {devices/lab_pin.sym} 620 470 0 1 {name=p203 lab=er3}
C {devices/lab_pin.sym} 620 440 0 1 {name=p204 lab=vee}
C {sg13g2_pr/rsil.sym} 620 560 0 0 {name=RR3 w=2e-6 l=275.7e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 620 530 0 1 {name=p205 lab=er3}
C {devices/lab_pin.sym} 620 590 0 1 {name=p206 lab=vee}
C {sg13g2_pr/npn13G2.sym} 800 440 0 0 {name=QR4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 410 0 1 {name=p211 lab=rep_c}
C {devices/lab_pin.sym} 780 440 0 0 {name=p212 lab=br4}
C {sg13g2_pr/rppd.sym} 740 560 0 0 {name=RBR4 w=1e-6 l=10.56e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 740 530 0 0 {name=p340 lab=rep_b}
C {devices/lab_pin.sym} 740 590 0 0 {name=p341 lab=br4}
C {devices/lab_pin.sym} 820 470 0 1 {name=p213 lab=er4}
C {devices/lab_pin.sym} 820 440 0 1 {name=p214 lab=vee}
C {sg13g2_pr/rsil.sym} 820 560 0 0 {name=RR4 w=2e-6 l=275.7e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 820 530 0 1 {name=p215 lab=er4}
C {devices/lab_pin.sym} 820 590 0 1 {name=p216 lab=vee}
C {sg13g2_pr/npn13G2.sym} 1000 440 0 0 {name=QR5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 410 0 1 {name=p221 lab=rep_c}
C {devices/lab_pin.sym} 980 440 0 0 {name=p222 lab=br5}
C {sg13g2_pr/rppd.sym} 940 560 0 0 {name=RBR5 w=1e-6 l=10.56e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 940 530 0 0 {name=p342 lab=rep_b}
C {devices/lab_pin.sym} 940 590 0 0 {name=p343 lab=br5}
C {devices/lab_pin.sym} 1020 470 0 1 {name=p223 lab=er5}
C {devices/lab_pin.sym} 1020 440 0 1 {name=p224 lab=vee}
C {sg13g2_pr/rsil.sym} 1020 560 0 0 {name=RR5 w=2e-6 l=275.7e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1020 530 0 1 {name=p225 lab=er5}
C {devices/lab_pin.sym} 1020 590 0 1 {name=p226 lab=vee}
C {sg13g2_pr/npn13G2.sym} 1200 440 0 0 {name=QR6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 410 0 1 {name=p231 lab=rep_c}
C {devices/lab_pin.sym} 1180 440 0 0 {name=p232 lab=br6}
C {sg13g2_pr/rppd.sym} 1140 560 0 0 {name=RBR6 w=1e-6 l=10.56e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1140 530 0 0 {name=p344 lab=rep_b}
C {devices/lab_pin.sym} 1140 590 0 0 {name=p345 lab=br6}
C {devices/lab_pin.sym} 1220 470 0 1 {name=p233 lab=er6}
C {devices/lab_pin.sym} 1220 440 0 1 {name=p234 lab=vee}
C {sg13g2_pr/rsil.sym} 1220 560 0 0 {name=RR6 w=2e-6 l=275.7e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1220 530 0 1 {name=p235 lab=er6}
C {devices/lab_pin.sym} 1220 590 0 1 {name=p236 lab=vee}
C {sg13g2_pr/npn13G2.sym} 1400 440 0 0 {name=QR7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 410 0 1 {name=p241 lab=rep_c}
C {devices/lab_pin.sym} 1380 440 0 0 {name=p242 lab=br7}
C {sg13g2_pr/rppd.sym} 1340 560 0 0 {name=RBR7 w=1e-6 l=10.56e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1340 530 0 0 {name=p346 lab=rep_b}
C {devices/lab_pin.sym} 1340 590 0 0 {name=p347 lab=br7}
C {devices/lab_pin.sym} 1420 470 0 1 {name=p243 lab=er7}
C {devices/lab_pin.sym} 1420 440 0 1 {name=p244 lab=vee}
C {sg13g2_pr/rsil.sym} 1420 560 0 0 {name=RR7 w=2e-6 l=275.7e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1420 530 0 1 {name=p245 lab=er7}
C {devices/lab_pin.sym} 1420 590 0 1 {name=p246 lab=vee}
