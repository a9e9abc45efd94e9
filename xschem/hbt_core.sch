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
T {replica ballast: eight rsil units w = 2u l = 33.2u in series, 960 ohm, eight times the cell's for the same 150 mV} -200 370 0 0 0.25 0.25 {}
T {replica base: eight rppd units w = 1u l = 1.08u in series, 2.8 kohm, eight times the cell's for the same base drop} -200 400 0 0 0.25 0.25 {}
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
C {devices/lab_pin.sym} 20 470 0 1 {name=p173 lab=er0}
C {devices/lab_pin.sym} 20 440 0 1 {name=p174 lab=vee}
C {sg13g2_pr/npn13G2.sym} 200 440 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 410 0 1 {name=p181 lab=rep_c}
C {devices/lab_pin.sym} 180 440 0 0 {name=p182 lab=br1}
C {devices/lab_pin.sym} 220 470 0 1 {name=p183 lab=er1}
C {devices/lab_pin.sym} 220 440 0 1 {name=p184 lab=vee}
C {sg13g2_pr/npn13G2.sym} 400 440 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 410 0 1 {name=p191 lab=rep_c}
C {devices/lab_pin.sym} 380 440 0 0 {name=p192 lab=br2}
C {devices/lab_pin.sym} 420 470 0 1 {name=p193 lab=er2}
C {devices/lab_pin.sym} 420 440 0 1 {name=p194 lab=vee}
C {sg13g2_pr/npn13G2.sym} 600 440 0 0 {name=QR3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 410 0 1 {name=p201 lab=rep_c}
C {devices/lab_pin.sym} 580 440 0 0 {name=p202 lab=br3}
C {devices/lab_pin.sym} 620 470 0 1 {name=p203 lab=er3}
C {devices/lab_pin.sym} 620 440 0 1 {name=p204 lab=vee}
C {sg13g2_pr/npn13G2.sym} 800 440 0 0 {name=QR4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 410 0 1 {name=p211 lab=rep_c}
C {devices/lab_pin.sym} 780 440 0 0 {name=p212 lab=br4}
C {devices/lab_pin.sym} 820 470 0 1 {name=p213 lab=er4}
C {devices/lab_pin.sym} 820 440 0 1 {name=p214 lab=vee}
C {sg13g2_pr/npn13G2.sym} 1000 440 0 0 {name=QR5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 410 0 1 {name=p221 lab=rep_c}
C {devices/lab_pin.sym} 980 440 0 0 {name=p222 lab=br5}
C {devices/lab_pin.sym} 1020 470 0 1 {name=p223 lab=er5}
C {devices/lab_pin.sym} 1020 440 0 1 {name=p224 lab=vee}
C {sg13g2_pr/npn13G2.sym} 1200 440 0 0 {name=QR6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 410 0 1 {name=p231 lab=rep_c}
C {devices/lab_pin.sym} 1180 440 0 0 {name=p232 lab=br6}
C {devices/lab_pin.sym} 1220 470 0 1 {name=p233 lab=er6}
C {devices/lab_pin.sym} 1220 440 0 1 {name=p234 lab=vee}
C {sg13g2_pr/npn13G2.sym} 1400 440 0 0 {name=QR7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 410 0 1 {name=p241 lab=rep_c}
C {devices/lab_pin.sym} 1380 440 0 0 {name=p242 lab=br7}
C {devices/lab_pin.sym} 1420 470 0 1 {name=p243 lab=er7}
C {devices/lab_pin.sym} 1420 440 0 1 {name=p244 lab=vee}
C {sg13g2_pr/rppd.sym} -60 560 0 0 {name=RBR0_0 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -60 530 0 0 {name=p1000 lab=rep_b}
C {devices/lab_pin.sym} -60 590 0 0 {name=p1001 lab=br0_1}
C {sg13g2_pr/rppd.sym} -60 640 0 0 {name=RBR0_1 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -60 610 0 0 {name=p1002 lab=br0_1}
C {devices/lab_pin.sym} -60 670 0 0 {name=p1003 lab=br0_2}
C {sg13g2_pr/rppd.sym} -60 720 0 0 {name=RBR0_2 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -60 690 0 0 {name=p1004 lab=br0_2}
C {devices/lab_pin.sym} -60 750 0 0 {name=p1005 lab=br0_3}
C {sg13g2_pr/rppd.sym} -60 800 0 0 {name=RBR0_3 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -60 770 0 0 {name=p1006 lab=br0_3}
C {devices/lab_pin.sym} -60 830 0 0 {name=p1007 lab=br0_4}
C {sg13g2_pr/rppd.sym} -60 880 0 0 {name=RBR0_4 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -60 850 0 0 {name=p1008 lab=br0_4}
C {devices/lab_pin.sym} -60 910 0 0 {name=p1009 lab=br0_5}
C {sg13g2_pr/rppd.sym} -60 960 0 0 {name=RBR0_5 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -60 930 0 0 {name=p1010 lab=br0_5}
C {devices/lab_pin.sym} -60 990 0 0 {name=p1011 lab=br0_6}
C {sg13g2_pr/rppd.sym} -60 1040 0 0 {name=RBR0_6 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -60 1010 0 0 {name=p1012 lab=br0_6}
C {devices/lab_pin.sym} -60 1070 0 0 {name=p1013 lab=br0_7}
C {sg13g2_pr/rppd.sym} -60 1120 0 0 {name=RBR0_7 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -60 1090 0 0 {name=p1014 lab=br0_7}
C {devices/lab_pin.sym} -60 1150 0 0 {name=p1015 lab=br0}
C {sg13g2_pr/rsil.sym} 20 560 0 0 {name=RR0_0 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 530 0 1 {name=p1016 lab=er0}
C {devices/lab_pin.sym} 20 590 0 1 {name=p1017 lab=er0_1}
C {sg13g2_pr/rsil.sym} 20 640 0 0 {name=RR0_1 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 610 0 1 {name=p1018 lab=er0_1}
C {devices/lab_pin.sym} 20 670 0 1 {name=p1019 lab=er0_2}
C {sg13g2_pr/rsil.sym} 20 720 0 0 {name=RR0_2 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 690 0 1 {name=p1020 lab=er0_2}
C {devices/lab_pin.sym} 20 750 0 1 {name=p1021 lab=er0_3}
C {sg13g2_pr/rsil.sym} 20 800 0 0 {name=RR0_3 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 770 0 1 {name=p1022 lab=er0_3}
C {devices/lab_pin.sym} 20 830 0 1 {name=p1023 lab=er0_4}
C {sg13g2_pr/rsil.sym} 20 880 0 0 {name=RR0_4 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 850 0 1 {name=p1024 lab=er0_4}
C {devices/lab_pin.sym} 20 910 0 1 {name=p1025 lab=er0_5}
C {sg13g2_pr/rsil.sym} 20 960 0 0 {name=RR0_5 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 930 0 1 {name=p1026 lab=er0_5}
C {devices/lab_pin.sym} 20 990 0 1 {name=p1027 lab=er0_6}
C {sg13g2_pr/rsil.sym} 20 1040 0 0 {name=RR0_6 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 1010 0 1 {name=p1028 lab=er0_6}
C {devices/lab_pin.sym} 20 1070 0 1 {name=p1029 lab=er0_7}
C {sg13g2_pr/rsil.sym} 20 1120 0 0 {name=RR0_7 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 1090 0 1 {name=p1030 lab=er0_7}
C {devices/lab_pin.sym} 20 1150 0 1 {name=p1031 lab=vee}
C {sg13g2_pr/rppd.sym} 140 560 0 0 {name=RBR1_0 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 140 530 0 0 {name=p1032 lab=rep_b}
C {devices/lab_pin.sym} 140 590 0 0 {name=p1033 lab=br1_1}
C {sg13g2_pr/rppd.sym} 140 640 0 0 {name=RBR1_1 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 140 610 0 0 {name=p1034 lab=br1_1}
C {devices/lab_pin.sym} 140 670 0 0 {name=p1035 lab=br1_2}
C {sg13g2_pr/rppd.sym} 140 720 0 0 {name=RBR1_2 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 140 690 0 0 {name=p1036 lab=br1_2}
C {devices/lab_pin.sym} 140 750 0 0 {name=p1037 lab=br1_3}
C {sg13g2_pr/rppd.sym} 140 800 0 0 {name=RBR1_3 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 140 770 0 0 {name=p1038 lab=br1_3}
C {devices/lab_pin.sym} 140 830 0 0 {name=p1039 lab=br1_4}
C {sg13g2_pr/rppd.sym} 140 880 0 0 {name=RBR1_4 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 140 850 0 0 {name=p1040 lab=br1_4}
C {devices/lab_pin.sym} 140 910 0 0 {name=p1041 lab=br1_5}
C {sg13g2_pr/rppd.sym} 140 960 0 0 {name=RBR1_5 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 140 930 0 0 {name=p1042 lab=br1_5}
C {devices/lab_pin.sym} 140 990 0 0 {name=p1043 lab=br1_6}
C {sg13g2_pr/rppd.sym} 140 1040 0 0 {name=RBR1_6 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 140 1010 0 0 {name=p1044 lab=br1_6}
C {devices/lab_pin.sym} 140 1070 0 0 {name=p1045 lab=br1_7}
C {sg13g2_pr/rppd.sym} 140 1120 0 0 {name=RBR1_7 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 140 1090 0 0 {name=p1046 lab=br1_7}
C {devices/lab_pin.sym} 140 1150 0 0 {name=p1047 lab=br1}
C {sg13g2_pr/rsil.sym} 220 560 0 0 {name=RR1_0 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 220 530 0 1 {name=p1048 lab=er1}
C {devices/lab_pin.sym} 220 590 0 1 {name=p1049 lab=er1_1}
C {sg13g2_pr/rsil.sym} 220 640 0 0 {name=RR1_1 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 220 610 0 1 {name=p1050 lab=er1_1}
C {devices/lab_pin.sym} 220 670 0 1 {name=p1051 lab=er1_2}
C {sg13g2_pr/rsil.sym} 220 720 0 0 {name=RR1_2 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 220 690 0 1 {name=p1052 lab=er1_2}
C {devices/lab_pin.sym} 220 750 0 1 {name=p1053 lab=er1_3}
C {sg13g2_pr/rsil.sym} 220 800 0 0 {name=RR1_3 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 220 770 0 1 {name=p1054 lab=er1_3}
C {devices/lab_pin.sym} 220 830 0 1 {name=p1055 lab=er1_4}
C {sg13g2_pr/rsil.sym} 220 880 0 0 {name=RR1_4 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 220 850 0 1 {name=p1056 lab=er1_4}
C {devices/lab_pin.sym} 220 910 0 1 {name=p1057 lab=er1_5}
C {sg13g2_pr/rsil.sym} 220 960 0 0 {name=RR1_5 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 220 930 0 1 {name=p1058 lab=er1_5}
C {devices/lab_pin.sym} 220 990 0 1 {name=p1059 lab=er1_6}
C {sg13g2_pr/rsil.sym} 220 1040 0 0 {name=RR1_6 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 220 1010 0 1 {name=p1060 lab=er1_6}
C {devices/lab_pin.sym} 220 1070 0 1 {name=p1061 lab=er1_7}
C {sg13g2_pr/rsil.sym} 220 1120 0 0 {name=RR1_7 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 220 1090 0 1 {name=p1062 lab=er1_7}
C {devices/lab_pin.sym} 220 1150 0 1 {name=p1063 lab=vee}
C {sg13g2_pr/rppd.sym} 340 560 0 0 {name=RBR2_0 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 340 530 0 0 {name=p1064 lab=rep_b}
C {devices/lab_pin.sym} 340 590 0 0 {name=p1065 lab=br2_1}
C {sg13g2_pr/rppd.sym} 340 640 0 0 {name=RBR2_1 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 340 610 0 0 {name=p1066 lab=br2_1}
C {devices/lab_pin.sym} 340 670 0 0 {name=p1067 lab=br2_2}
C {sg13g2_pr/rppd.sym} 340 720 0 0 {name=RBR2_2 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 340 690 0 0 {name=p1068 lab=br2_2}
C {devices/lab_pin.sym} 340 750 0 0 {name=p1069 lab=br2_3}
C {sg13g2_pr/rppd.sym} 340 800 0 0 {name=RBR2_3 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 340 770 0 0 {name=p1070 lab=br2_3}
C {devices/lab_pin.sym} 340 830 0 0 {name=p1071 lab=br2_4}
C {sg13g2_pr/rppd.sym} 340 880 0 0 {name=RBR2_4 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 340 850 0 0 {name=p1072 lab=br2_4}
C {devices/lab_pin.sym} 340 910 0 0 {name=p1073 lab=br2_5}
C {sg13g2_pr/rppd.sym} 340 960 0 0 {name=RBR2_5 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 340 930 0 0 {name=p1074 lab=br2_5}
C {devices/lab_pin.sym} 340 990 0 0 {name=p1075 lab=br2_6}
C {sg13g2_pr/rppd.sym} 340 1040 0 0 {name=RBR2_6 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 340 1010 0 0 {name=p1076 lab=br2_6}
C {devices/lab_pin.sym} 340 1070 0 0 {name=p1077 lab=br2_7}
C {sg13g2_pr/rppd.sym} 340 1120 0 0 {name=RBR2_7 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 340 1090 0 0 {name=p1078 lab=br2_7}
C {devices/lab_pin.sym} 340 1150 0 0 {name=p1079 lab=br2}
C {sg13g2_pr/rsil.sym} 420 560 0 0 {name=RR2_0 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 530 0 1 {name=p1080 lab=er2}
C {devices/lab_pin.sym} 420 590 0 1 {name=p1081 lab=er2_1}
C {sg13g2_pr/rsil.sym} 420 640 0 0 {name=RR2_1 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 610 0 1 {name=p1082 lab=er2_1}
C {devices/lab_pin.sym} 420 670 0 1 {name=p1083 lab=er2_2}
C {sg13g2_pr/rsil.sym} 420 720 0 0 {name=RR2_2 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 690 0 1 {name=p1084 lab=er2_2}
C {devices/lab_pin.sym} 420 750 0 1 {name=p1085 lab=er2_3}
C {sg13g2_pr/rsil.sym} 420 800 0 0 {name=RR2_3 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 770 0 1 {name=p1086 lab=er2_3}
C {devices/lab_pin.sym} 420 830 0 1 {name=p1087 lab=er2_4}
C {sg13g2_pr/rsil.sym} 420 880 0 0 {name=RR2_4 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 850 0 1 {name=p1088 lab=er2_4}
C {devices/lab_pin.sym} 420 910 0 1 {name=p1089 lab=er2_5}
C {sg13g2_pr/rsil.sym} 420 960 0 0 {name=RR2_5 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 930 0 1 {name=p1090 lab=er2_5}
C {devices/lab_pin.sym} 420 990 0 1 {name=p1091 lab=er2_6}
C {sg13g2_pr/rsil.sym} 420 1040 0 0 {name=RR2_6 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 1010 0 1 {name=p1092 lab=er2_6}
C {devices/lab_pin.sym} 420 1070 0 1 {name=p1093 lab=er2_7}
C {sg13g2_pr/rsil.sym} 420 1120 0 0 {name=RR2_7 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 1090 0 1 {name=p1094 lab=er2_7}
C {devices/lab_pin.sym} 420 1150 0 1 {name=p1095 lab=vee}
C {sg13g2_pr/rppd.sym} 540 560 0 0 {name=RBR3_0 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 540 530 0 0 {name=p1096 lab=rep_b}
C {devices/lab_pin.sym} 540 590 0 0 {name=p1097 lab=br3_1}
C {sg13g2_pr/rppd.sym} 540 640 0 0 {name=RBR3_1 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 540 610 0 0 {name=p1098 lab=br3_1}
C {devices/lab_pin.sym} 540 670 0 0 {name=p1099 lab=br3_2}
C {sg13g2_pr/rppd.sym} 540 720 0 0 {name=RBR3_2 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 540 690 0 0 {name=p1100 lab=br3_2}
C {devices/lab_pin.sym} 540 750 0 0 {name=p1101 lab=br3_3}
C {sg13g2_pr/rppd.sym} 540 800 0 0 {name=RBR3_3 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 540 770 0 0 {name=p1102 lab=br3_3}
C {devices/lab_pin.sym} 540 830 0 0 {name=p1103 lab=br3_4}
C {sg13g2_pr/rppd.sym} 540 880 0 0 {name=RBR3_4 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 540 850 0 0 {name=p1104 lab=br3_4}
C {devices/lab_pin.sym} 540 910 0 0 {name=p1105 lab=br3_5}
C {sg13g2_pr/rppd.sym} 540 960 0 0 {name=RBR3_5 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 540 930 0 0 {name=p1106 lab=br3_5}
C {devices/lab_pin.sym} 540 990 0 0 {name=p1107 lab=br3_6}
C {sg13g2_pr/rppd.sym} 540 1040 0 0 {name=RBR3_6 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 540 1010 0 0 {name=p1108 lab=br3_6}
C {devices/lab_pin.sym} 540 1070 0 0 {name=p1109 lab=br3_7}
C {sg13g2_pr/rppd.sym} 540 1120 0 0 {name=RBR3_7 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 540 1090 0 0 {name=p1110 lab=br3_7}
C {devices/lab_pin.sym} 540 1150 0 0 {name=p1111 lab=br3}
C {sg13g2_pr/rsil.sym} 620 560 0 0 {name=RR3_0 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 620 530 0 1 {name=p1112 lab=er3}
C {devices/lab_pin.sym} 620 590 0 1 {name=p1113 lab=er3_1}
C {sg13g2_pr/rsil.sym} 620 640 0 0 {name=RR3_1 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 620 610 0 1 {name=p1114 lab=er3_1}
C {devices/lab_pin.sym} 620 670 0 1 {name=p1115 lab=er3_2}
C {sg13g2_pr/rsil.sym} 620 720 0 0 {name=RR3_2 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 620 690 0 1 {name=p1116 lab=er3_2}
C {devices/lab_pin.sym} 620 750 0 1 {name=p1117 lab=er3_3}
C {sg13g2_pr/rsil.sym} 620 800 0 0 {name=RR3_3 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 620 770 0 1 {name=p1118 lab=er3_3}
C {devices/lab_pin.sym} 620 830 0 1 {name=p1119 lab=er3_4}
C {sg13g2_pr/rsil.sym} 620 880 0 0 {name=RR3_4 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 620 850 0 1 {name=p1120 lab=er3_4}
C {devices/lab_pin.sym} 620 910 0 1 {name=p1121 lab=er3_5}
C {sg13g2_pr/rsil.sym} 620 960 0 0 {name=RR3_5 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 620 930 0 1 {name=p1122 lab=er3_5}
C {devices/lab_pin.sym} 620 990 0 1 {name=p1123 lab=er3_6}
C {sg13g2_pr/rsil.sym} 620 1040 0 0 {name=RR3_6 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 620 1010 0 1 {name=p1124 lab=er3_6}
C {devices/lab_pin.sym} 620 1070 0 1 {name=p1125 lab=er3_7}
C {sg13g2_pr/rsil.sym} 620 1120 0 0 {name=RR3_7 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 620 1090 0 1 {name=p1126 lab=er3_7}
C {devices/lab_pin.sym} 620 1150 0 1 {name=p1127 lab=vee}
C {sg13g2_pr/rppd.sym} 740 560 0 0 {name=RBR4_0 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 740 530 0 0 {name=p1128 lab=rep_b}
C {devices/lab_pin.sym} 740 590 0 0 {name=p1129 lab=br4_1}
C {sg13g2_pr/rppd.sym} 740 640 0 0 {name=RBR4_1 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 740 610 0 0 {name=p1130 lab=br4_1}
C {devices/lab_pin.sym} 740 670 0 0 {name=p1131 lab=br4_2}
C {sg13g2_pr/rppd.sym} 740 720 0 0 {name=RBR4_2 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 740 690 0 0 {name=p1132 lab=br4_2}
C {devices/lab_pin.sym} 740 750 0 0 {name=p1133 lab=br4_3}
C {sg13g2_pr/rppd.sym} 740 800 0 0 {name=RBR4_3 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 740 770 0 0 {name=p1134 lab=br4_3}
C {devices/lab_pin.sym} 740 830 0 0 {name=p1135 lab=br4_4}
C {sg13g2_pr/rppd.sym} 740 880 0 0 {name=RBR4_4 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 740 850 0 0 {name=p1136 lab=br4_4}
C {devices/lab_pin.sym} 740 910 0 0 {name=p1137 lab=br4_5}
C {sg13g2_pr/rppd.sym} 740 960 0 0 {name=RBR4_5 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 740 930 0 0 {name=p1138 lab=br4_5}
C {devices/lab_pin.sym} 740 990 0 0 {name=p1139 lab=br4_6}
C {sg13g2_pr/rppd.sym} 740 1040 0 0 {name=RBR4_6 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 740 1010 0 0 {name=p1140 lab=br4_6}
C {devices/lab_pin.sym} 740 1070 0 0 {name=p1141 lab=br4_7}
C {sg13g2_pr/rppd.sym} 740 1120 0 0 {name=RBR4_7 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 740 1090 0 0 {name=p1142 lab=br4_7}
C {devices/lab_pin.sym} 740 1150 0 0 {name=p1143 lab=br4}
C {sg13g2_pr/rsil.sym} 820 560 0 0 {name=RR4_0 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 820 530 0 1 {name=p1144 lab=er4}
C {devices/lab_pin.sym} 820 590 0 1 {name=p1145 lab=er4_1}
C {sg13g2_pr/rsil.sym} 820 640 0 0 {name=RR4_1 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 820 610 0 1 {name=p1146 lab=er4_1}
C {devices/lab_pin.sym} 820 670 0 1 {name=p1147 lab=er4_2}
C {sg13g2_pr/rsil.sym} 820 720 0 0 {name=RR4_2 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 820 690 0 1 {name=p1148 lab=er4_2}
C {devices/lab_pin.sym} 820 750 0 1 {name=p1149 lab=er4_3}
C {sg13g2_pr/rsil.sym} 820 800 0 0 {name=RR4_3 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 820 770 0 1 {name=p1150 lab=er4_3}
C {devices/lab_pin.sym} 820 830 0 1 {name=p1151 lab=er4_4}
C {sg13g2_pr/rsil.sym} 820 880 0 0 {name=RR4_4 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 820 850 0 1 {name=p1152 lab=er4_4}
C {devices/lab_pin.sym} 820 910 0 1 {name=p1153 lab=er4_5}
C {sg13g2_pr/rsil.sym} 820 960 0 0 {name=RR4_5 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 820 930 0 1 {name=p1154 lab=er4_5}
C {devices/lab_pin.sym} 820 990 0 1 {name=p1155 lab=er4_6}
C {sg13g2_pr/rsil.sym} 820 1040 0 0 {name=RR4_6 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 820 1010 0 1 {name=p1156 lab=er4_6}
C {devices/lab_pin.sym} 820 1070 0 1 {name=p1157 lab=er4_7}
C {sg13g2_pr/rsil.sym} 820 1120 0 0 {name=RR4_7 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 820 1090 0 1 {name=p1158 lab=er4_7}
C {devices/lab_pin.sym} 820 1150 0 1 {name=p1159 lab=vee}
C {sg13g2_pr/rppd.sym} 940 560 0 0 {name=RBR5_0 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 940 530 0 0 {name=p1160 lab=rep_b}
C {devices/lab_pin.sym} 940 590 0 0 {name=p1161 lab=br5_1}
C {sg13g2_pr/rppd.sym} 940 640 0 0 {name=RBR5_1 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 940 610 0 0 {name=p1162 lab=br5_1}
C {devices/lab_pin.sym} 940 670 0 0 {name=p1163 lab=br5_2}
C {sg13g2_pr/rppd.sym} 940 720 0 0 {name=RBR5_2 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 940 690 0 0 {name=p1164 lab=br5_2}
C {devices/lab_pin.sym} 940 750 0 0 {name=p1165 lab=br5_3}
C {sg13g2_pr/rppd.sym} 940 800 0 0 {name=RBR5_3 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 940 770 0 0 {name=p1166 lab=br5_3}
C {devices/lab_pin.sym} 940 830 0 0 {name=p1167 lab=br5_4}
C {sg13g2_pr/rppd.sym} 940 880 0 0 {name=RBR5_4 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 940 850 0 0 {name=p1168 lab=br5_4}
C {devices/lab_pin.sym} 940 910 0 0 {name=p1169 lab=br5_5}
C {sg13g2_pr/rppd.sym} 940 960 0 0 {name=RBR5_5 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 940 930 0 0 {name=p1170 lab=br5_5}
C {devices/lab_pin.sym} 940 990 0 0 {name=p1171 lab=br5_6}
C {sg13g2_pr/rppd.sym} 940 1040 0 0 {name=RBR5_6 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 940 1010 0 0 {name=p1172 lab=br5_6}
C {devices/lab_pin.sym} 940 1070 0 0 {name=p1173 lab=br5_7}
C {sg13g2_pr/rppd.sym} 940 1120 0 0 {name=RBR5_7 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 940 1090 0 0 {name=p1174 lab=br5_7}
C {devices/lab_pin.sym} 940 1150 0 0 {name=p1175 lab=br5}
C {sg13g2_pr/rsil.sym} 1020 560 0 0 {name=RR5_0 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1020 530 0 1 {name=p1176 lab=er5}
C {devices/lab_pin.sym} 1020 590 0 1 {name=p1177 lab=er5_1}
C {sg13g2_pr/rsil.sym} 1020 640 0 0 {name=RR5_1 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1020 610 0 1 {name=p1178 lab=er5_1}
C {devices/lab_pin.sym} 1020 670 0 1 {name=p1179 lab=er5_2}
C {sg13g2_pr/rsil.sym} 1020 720 0 0 {name=RR5_2 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1020 690 0 1 {name=p1180 lab=er5_2}
C {devices/lab_pin.sym} 1020 750 0 1 {name=p1181 lab=er5_3}
C {sg13g2_pr/rsil.sym} 1020 800 0 0 {name=RR5_3 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1020 770 0 1 {name=p1182 lab=er5_3}
C {devices/lab_pin.sym} 1020 830 0 1 {name=p1183 lab=er5_4}
C {sg13g2_pr/rsil.sym} 1020 880 0 0 {name=RR5_4 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1020 850 0 1 {name=p1184 lab=er5_4}
C {devices/lab_pin.sym} 1020 910 0 1 {name=p1185 lab=er5_5}
C {sg13g2_pr/rsil.sym} 1020 960 0 0 {name=RR5_5 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1020 930 0 1 {name=p1186 lab=er5_5}
C {devices/lab_pin.sym} 1020 990 0 1 {name=p1187 lab=er5_6}
C {sg13g2_pr/rsil.sym} 1020 1040 0 0 {name=RR5_6 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1020 1010 0 1 {name=p1188 lab=er5_6}
C {devices/lab_pin.sym} 1020 1070 0 1 {name=p1189 lab=er5_7}
C {sg13g2_pr/rsil.sym} 1020 1120 0 0 {name=RR5_7 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1020 1090 0 1 {name=p1190 lab=er5_7}
C {devices/lab_pin.sym} 1020 1150 0 1 {name=p1191 lab=vee}
C {sg13g2_pr/rppd.sym} 1140 560 0 0 {name=RBR6_0 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1140 530 0 0 {name=p1192 lab=rep_b}
C {devices/lab_pin.sym} 1140 590 0 0 {name=p1193 lab=br6_1}
C {sg13g2_pr/rppd.sym} 1140 640 0 0 {name=RBR6_1 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1140 610 0 0 {name=p1194 lab=br6_1}
C {devices/lab_pin.sym} 1140 670 0 0 {name=p1195 lab=br6_2}
C {sg13g2_pr/rppd.sym} 1140 720 0 0 {name=RBR6_2 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1140 690 0 0 {name=p1196 lab=br6_2}
C {devices/lab_pin.sym} 1140 750 0 0 {name=p1197 lab=br6_3}
C {sg13g2_pr/rppd.sym} 1140 800 0 0 {name=RBR6_3 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1140 770 0 0 {name=p1198 lab=br6_3}
C {devices/lab_pin.sym} 1140 830 0 0 {name=p1199 lab=br6_4}
C {sg13g2_pr/rppd.sym} 1140 880 0 0 {name=RBR6_4 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1140 850 0 0 {name=p1200 lab=br6_4}
C {devices/lab_pin.sym} 1140 910 0 0 {name=p1201 lab=br6_5}
C {sg13g2_pr/rppd.sym} 1140 960 0 0 {name=RBR6_5 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1140 930 0 0 {name=p1202 lab=br6_5}
C {devices/lab_pin.sym} 1140 990 0 0 {name=p1203 lab=br6_6}
C {sg13g2_pr/rppd.sym} 1140 1040 0 0 {name=RBR6_6 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1140 1010 0 0 {name=p1204 lab=br6_6}
C {devices/lab_pin.sym} 1140 1070 0 0 {name=p1205 lab=br6_7}
C {sg13g2_pr/rppd.sym} 1140 1120 0 0 {name=RBR6_7 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1140 1090 0 0 {name=p1206 lab=br6_7}
C {devices/lab_pin.sym} 1140 1150 0 0 {name=p1207 lab=br6}
C {sg13g2_pr/rsil.sym} 1220 560 0 0 {name=RR6_0 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1220 530 0 1 {name=p1208 lab=er6}
C {devices/lab_pin.sym} 1220 590 0 1 {name=p1209 lab=er6_1}
C {sg13g2_pr/rsil.sym} 1220 640 0 0 {name=RR6_1 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1220 610 0 1 {name=p1210 lab=er6_1}
C {devices/lab_pin.sym} 1220 670 0 1 {name=p1211 lab=er6_2}
C {sg13g2_pr/rsil.sym} 1220 720 0 0 {name=RR6_2 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1220 690 0 1 {name=p1212 lab=er6_2}
C {devices/lab_pin.sym} 1220 750 0 1 {name=p1213 lab=er6_3}
C {sg13g2_pr/rsil.sym} 1220 800 0 0 {name=RR6_3 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1220 770 0 1 {name=p1214 lab=er6_3}
C {devices/lab_pin.sym} 1220 830 0 1 {name=p1215 lab=er6_4}
C {sg13g2_pr/rsil.sym} 1220 880 0 0 {name=RR6_4 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1220 850 0 1 {name=p1216 lab=er6_4}
C {devices/lab_pin.sym} 1220 910 0 1 {name=p1217 lab=er6_5}
C {sg13g2_pr/rsil.sym} 1220 960 0 0 {name=RR6_5 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1220 930 0 1 {name=p1218 lab=er6_5}
C {devices/lab_pin.sym} 1220 990 0 1 {name=p1219 lab=er6_6}
C {sg13g2_pr/rsil.sym} 1220 1040 0 0 {name=RR6_6 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1220 1010 0 1 {name=p1220 lab=er6_6}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=p1221 lab=er6_7}
C {sg13g2_pr/rsil.sym} 1220 1120 0 0 {name=RR6_7 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1220 1090 0 1 {name=p1222 lab=er6_7}
C {devices/lab_pin.sym} 1220 1150 0 1 {name=p1223 lab=vee}
C {sg13g2_pr/rppd.sym} 1340 560 0 0 {name=RBR7_0 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1340 530 0 0 {name=p1224 lab=rep_b}
C {devices/lab_pin.sym} 1340 590 0 0 {name=p1225 lab=br7_1}
C {sg13g2_pr/rppd.sym} 1340 640 0 0 {name=RBR7_1 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1340 610 0 0 {name=p1226 lab=br7_1}
C {devices/lab_pin.sym} 1340 670 0 0 {name=p1227 lab=br7_2}
C {sg13g2_pr/rppd.sym} 1340 720 0 0 {name=RBR7_2 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1340 690 0 0 {name=p1228 lab=br7_2}
C {devices/lab_pin.sym} 1340 750 0 0 {name=p1229 lab=br7_3}
C {sg13g2_pr/rppd.sym} 1340 800 0 0 {name=RBR7_3 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1340 770 0 0 {name=p1230 lab=br7_3}
C {devices/lab_pin.sym} 1340 830 0 0 {name=p1231 lab=br7_4}
C {sg13g2_pr/rppd.sym} 1340 880 0 0 {name=RBR7_4 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1340 850 0 0 {name=p1232 lab=br7_4}
C {devices/lab_pin.sym} 1340 910 0 0 {name=p1233 lab=br7_5}
C {sg13g2_pr/rppd.sym} 1340 960 0 0 {name=RBR7_5 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1340 930 0 0 {name=p1234 lab=br7_5}
C {devices/lab_pin.sym} 1340 990 0 0 {name=p1235 lab=br7_6}
C {sg13g2_pr/rppd.sym} 1340 1040 0 0 {name=RBR7_6 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1340 1010 0 0 {name=p1236 lab=br7_6}
C {devices/lab_pin.sym} 1340 1070 0 0 {name=p1237 lab=br7_7}
C {sg13g2_pr/rppd.sym} 1340 1120 0 0 {name=RBR7_7 w=1e-6 l=1.08e-6 model=rppd body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1340 1090 0 0 {name=p1238 lab=br7_7}
C {devices/lab_pin.sym} 1340 1150 0 0 {name=p1239 lab=br7}
C {sg13g2_pr/rsil.sym} 1420 560 0 0 {name=RR7_0 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1420 530 0 1 {name=p1240 lab=er7}
C {devices/lab_pin.sym} 1420 590 0 1 {name=p1241 lab=er7_1}
C {sg13g2_pr/rsil.sym} 1420 640 0 0 {name=RR7_1 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1420 610 0 1 {name=p1242 lab=er7_1}
C {devices/lab_pin.sym} 1420 670 0 1 {name=p1243 lab=er7_2}
C {sg13g2_pr/rsil.sym} 1420 720 0 0 {name=RR7_2 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1420 690 0 1 {name=p1244 lab=er7_2}
C {devices/lab_pin.sym} 1420 750 0 1 {name=p1245 lab=er7_3}
C {sg13g2_pr/rsil.sym} 1420 800 0 0 {name=RR7_3 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1420 770 0 1 {name=p1246 lab=er7_3}
C {devices/lab_pin.sym} 1420 830 0 1 {name=p1247 lab=er7_4}
C {sg13g2_pr/rsil.sym} 1420 880 0 0 {name=RR7_4 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1420 850 0 1 {name=p1248 lab=er7_4}
C {devices/lab_pin.sym} 1420 910 0 1 {name=p1249 lab=er7_5}
C {sg13g2_pr/rsil.sym} 1420 960 0 0 {name=RR7_5 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1420 930 0 1 {name=p1250 lab=er7_5}
C {devices/lab_pin.sym} 1420 990 0 1 {name=p1251 lab=er7_6}
C {sg13g2_pr/rsil.sym} 1420 1040 0 0 {name=RR7_6 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1420 1010 0 1 {name=p1252 lab=er7_6}
C {devices/lab_pin.sym} 1420 1070 0 1 {name=p1253 lab=er7_7}
C {sg13g2_pr/rsil.sym} 1420 1120 0 0 {name=RR7_7 w=2e-6 l=33.2e-6 model=rsil body=vee spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1420 1090 0 1 {name=p1254 lab=er7_7}
C {devices/lab_pin.sym} 1420 1150 0 1 {name=p1255 lab=vee}
