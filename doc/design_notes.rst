Design notes
============

Each entry records a failure met while the first transistor-level cut was brought up, with its cause and its fix. The figures in the entries come from schematic runs of the block's own bench made while it was brought up, some with simple stand-ins for blocks that did not exist yet, and were not kept. Figures that come from the sign-off run name it.

Core and RF path
----------------

Shunt feedback alone gave too little gain at K = 1.2
   The array's base-collector capacitance is about 0.24 pF, twice the review's estimate, and its transconductance about 0.6 S. With feedback only, K is near (gm + G)/(gm - G), so K = 1.2 left 5 to 7 dB of gain. Each array cell now has its own 350 ohm rppd base resistor (22 ohm for the array), which damps the gain above the band, and the feedback resistor is 233 ohm. The replica instances carry 2.8 kohm base resistors, eight times the cell's, so the base-current drop is the same on both sides of the trim ratio.

Capacitive emitter gave a negative input conductance
   With a 50 um x 50 um bypass (3.8 pF) the partly bypassed ballast gave -3.3 mS at the base at 5 GHz. The bypass is 100 um x 100 um (15 pF, 2 ohm at 5 GHz), which costs about 0.16 mm2 of MIM in the core.

K dip below the band hidden by a coarse sweep
   K fell to 0.81 near 1.8 GHz at tt, and below zero between 1.5 and 2.3 GHz at fast_cold, where a 250 MHz grid showed nothing. The input coil is 3 nH, the 20 pF cold-end decoupling has 22 ohm in series, and the sparam bench sweeps in 25 MHz steps.

Operating point failure at fast_hot
   A singular internal node of the rppd appeared where it sat between feed and the decoupling capacitor. The capacitor now sits on the feed side with the rppd to ground.

Peak Vce 1.623 V at fast_cold
   A 17 ohm collector load left too little headroom at P1dB drive. The output match presents about 15 ohm, which gives 1.555 V in the compression bench.

Match centred low, with thin gain at slow_hot
   With a 3 nH input coil, a 0.6 nH choke and the collector stepped to 15 ohm, \|S21\| peaked at 4.35 GHz at tt and 4.08 GHz at slow_hot, S11 was -6 to -8 dB at 5.0 GHz and slow_hot kept 9.90 dB, too little for the drawn core's wiring. The networks were refitted against the core's three-port admittances (base, collector and feed with the whole bias network, from an ac run of each corner), with the collector load held near 14 ohm at fast_cold so that the gain comes from the match and the feedback, not from the load line. The input coil is 2.4 nH, its cold end has 1.8 pF with 17 ohm in series, the feedback resistor is 385 ohm, the choke 0.65 nH, the second-harmonic trap 0.97 nH with 0.26 pF, and the shunt output coil 0.77 nH. The peak sits at 5.0 GHz at tt, and the gain at slow_hot is 10.56 dB on the schematic (``signoff sim signoff/motlane.toml sparam``, all five corners, run at commit 4493186). K at fast_cold depends steeply on the cold-end capacitor, whose resonance with the input coil sets the dip near 2.4 GHz, so it is 1.8 pF, where K stays at 1.31 or more with 10% of capacitor spread.

Peak Vce 1.567 V at fast_cold
   The 15 ohm load left 33 mV to the model card's 1.6 V before the wiring of the drawn core. With the refitted output match (12 to 14 ohm at the collector over the corners) and the second harmonic trap moved to 0.97 nH, the peak at P1dB drive is 1.432 V at fast_cold, and P1dB stays at +3.8 dBm at slow_hot (compression bench, schematic).

Gain margin with the shared return in place
   With the core's return inductance in the RF path (first placed at 20 pH) the sparam bench gave 9.67 dB at slow_hot on the first mirrored core, against the 10.0 dB that the design keeps over the specification's 9 dB. Three single changes each missed it, and are recorded in runs/attempts/: the feedback resistor alone (9.91 dB at 600 ohm, 10.01 dB at 800 ohm with nothing left over), the cold-end damping alone (9.85 dB at 8.3 ohm) and the input coil alone (9.57 dB at 2.2 nH, since centring the match cannot pass the maximum available gain, 10.27 dB at 5.0 GHz). A first refit together, feedback 795 ohm, cold-end damping 5.6 ohm and input coil 2.3 nH, gave 10.27 dB at slow_hot at 20 pH.

Stability that rested on the return inductance
   That first refit met every row with the return at 10 pH, but with coils of Q = 15 at every frequency K at fast_cold fell to 0.977 near 2.3 GHz at the estimated 6.1 pH and to 0.58 without the inductor, because the emitter inductance was doing the damping that the lighter feedback gave up. More resistance at the coil's cold end made it worse (0.78 at 16.7 ohm), and less made it better. The feedback is now about 340 ohm (rppd w = 4 um, l = 5 um) and the cold-end resistor 2.8 ohm (w = 72 um), which gives K with constant-Q coils of 1.44 at fast_cold at 6.1 pH, 1.06 without the inductor and 1.86 at 12.2 pH, with 10.31 dB at slow_hot (``signoff sim signoff/motlane.toml sparam`` at the five corners, commit c3789a6, extracted hbt_core; the figures without the inductor and at 12.2 pH are rerun by ``make return-inductance`` into runs/return_inductance.txt). The loops bench keeps 63.4 degrees of phase margin at fast_cold with the smaller resistor.

Levers for gain at a fixed core current
   The core current is fixed at 20 mA by the trim and the power budget, so the cells run at 1.25 mA each, where fT is about 135 GHz at tt and Vce = 1.1 V, against a peak of 348 GHz at 20.4 mA (within 1% of it from 16.3 to 24.9 mA) (|h21| at 10 GHz of one npn13G2 with Nx = 8, benches/ft_npn13g2.sp, ``make ft``, record runs/ft_npn13g2.txt of commit a42a573, kit models only). Fewer emitters per cell is the largest lever: with Nx = 6 cells the schematic core gains 1.9 dB at slow_hot (12.84 dB against 10.96 dB), while K at fast_cold falls from 1.76 to 1.52 and the trim codes move up (21 to 25 at slow_hot, 6 to 9 at fast_cold). The replica would then no longer run at the cells' current density, and the trim ratio rests on that, so the cells keep Nx = 8. The wiring to ground is the next lever. A capacitor from base to ground costs more gain at slow_hot than one from col (0.47 against 0.37 dB per pF on today's schematic core, ``make cap-sensitivity``, record runs/cap_sensitivity.txt of commit a42a573), so the base trunk was moved into the channel and away from the ground plane, which brought base to ground from 435 fF to 301 fF. The match and the feedback gave the rest.

Coils of constant Q by compensation
   A coil whose loss is read through hertz in a B source makes ngspice solve the operating point again from its initial guess at every frequency of an ac or sp sweep. That took about 1.5 s a point at tt and fast_cold but more than 10 minutes for a sweep at slow_hot, slow_cold and fast_hot, with 25 or 50 points a decade, with the Sparse solver as well as KLU, and in series form it also biased each operating point with that frequency's loss. The sparam bench therefore drives each port and a 0 V probe in series with each coil alone in six ac runs at the bench's own operating point, and motlane.post adds in series with each coil the loss that it lacks away from 5.0 GHz (its fixed loss times f / 5.0 GHz - 1), solving for the probe voltages with the network's own response. That is exact for the small-signal network and gives coils of Q = 15 at every frequency on the same 25 MHz grid. On the first refit it agrees with the hertz form (50 points a decade) at tt (K 1.8049 against 1.8038) and at fast_cold (K 1.2594 against 1.2649, \|Delta\| 0.8636 against 0.8630), where the finer grid finds the lower K, and costs about 10 s a corner in place of minutes.

ngspice FFT read IMD3 wrong
   The fft command gave -16 dBc scaling one to one with drive, an artefact of its window. The tone amplitudes are taken by a single-bin DFT over whole periods (motlane.measure).

Drawn core
----------

hbt_core is drawn by layout/hbt_core.tcl (Magic) from the kit's KLayout PCells, which layout/kit_cells.py writes into build/layout/kit_cells.gds and Magic reads after ``gds readonly true``. ``make layout`` builds build/layout/hbt_core.gds and the single cell build/layout/hbt_cell.gds, then reads the emitter windows back from the GDS and prints the centroids of the array and the replica (motlane/centroid.py). The 16 array cells stand in a 4 x 4 grid at a pitch of 112 um x 156 um, split into two columns either side of an 80 um channel that holds the replica group at the grid's centre. Each cell has its npn13G2 (Nx = 8), rppd base resistor, rsil ballast and the two halves of its bypass in the same place. The upper left quadrant is drawn once and mirrored about the replica group's two centre lines, so the cells of the right half are flipped left to right and those of the upper half top to bottom, with their straps, labels and dummies. The replica group is two rows of four npn13G2 (Nx = 1) with an Nx = 1 dummy at each end, mirrored the same way. Every row of the grid, and every column at its top and bottom, ends in an Nx = 1 dummy whose terminals sit on its own contacted substrate ring. The dummies are placed as their own cell (npn13G2_dummy), which the centroid report leaves out. The layout is shown in doc/plots/hbt_core.png.

.. list-table::
   :header-rows: 1

   * - Net
     - Drawn as
     - Current
     - Width and layer
   * - col
     - collector plate per cell on Metal3, row strap on Metal4 into the channel, two trunks on TopMetal2 in the channel joined below the grid, pin at the bottom centre
     - 5 mA per row strap, 10 mA per trunk
     - 8 um Metal4 (16 mA at 105 C), 6 um TopMetal2 (96 mA at 105 C)
   * - base
     - row strap on Metal2 into the channel, one trunk on TopMetal2 on the centre line, pin at the top centre
     - base current only
     - 1 um Metal2, 4 um TopMetal2
   * - vee
     - Metal5 plane under every cell, with each MIM's bottom plate part of it, an 18 um rim of Metal5 under 12 um of TopMetal1 round the grid, and pins of TopMetal2 22 um wide on all four edges
     - 1.25 mA per ballast, 20 mA in all
     - 16 cuts of each via level at each ballast end, 2 at each replica ballast end
   * - rep_c, rep_b
     - Metal3 and Metal2 straps inside the replica group
     - 1.25 mA and its base current
     - 2 um Metal3, 1 um Metal2
   * - replica return
     - a finger of Metal5 under TopMetal1 from each replica ballast into a 28 um Metal5 bar across the channel at the array's current centroid
     - 0.156 mA per finger
     - 6.4 um Metal5 and TopMetal1

The kit gives its current densities for 11 years at 105 C (SG13G2 Process Specification, section 2.15). The straps that carry the collector and ground currents are sized at least 3 times over those figures to leave room for 125 C. The collector and base trunks run in the channel, so that all four edges are free for ground pins. The col pin sits at the bottom centre and the base pin at the top centre of the core, and the level above must reach them there.

The single cell was drawn and extracted alone first (runs/hbt_cell_nx.txt). It comes out as one ``npn13g2 nx=8``, and the full core as 16 devices with nx=8 and 8 with nx=1 besides the shorted dummies, so the sign-off extraction carries Nx.

Emitter centroids
   With every HBT in the same corner of a tile repeated by translation, the first drawn core put the centroid of the 128 array emitters 76.7 um from that of the 8 replica emitters (dx -35.5 um, dy -68.0 um), so a linear gradient of temperature or sheet resistance did not cancel in their ratio. With the quadrants mirrored, ``make layout`` reads both centroids at x = 264.000 um, y = 312.000 um from the written GDS, 0.000 um apart, and fails on any other count than 128 and 8 emitters or on a distance above 1 um.

Replica resistors built of units
   The first replica ballast was one rsil of 275.7 um against the cells' 33.2 um. End resistance does not follow the sheet, so its ratio to the cell's ballast was 8.03 at tt, 8.06 at slow_hot and 7.99 at fast_cold, and the replica ran 0.2 to 0.8% low. Each replica ballast is now eight array-ballast units (rsil w = 2 um, l = 33.2 um) in series, drawn upright as in the cells, in a serpentine of four columns of two units that ends next to the replica group, and each replica base resistor is eight cell base resistors (rppd w = 1 um, l = 1.08 um) in two columns of four. The vias at the ballast ends scale with the current as well, with 16 cuts of each level in a cell at 1.25 mA and 2 in a replica instance at 0.156 mA. The trim bench prints 16 times the replica current over the array's collector current (replica_ratio). At tt without mismatch it moved from 0.9937 to 0.9967 (``signoff sim signoff/motlane.toml trim --corner tt --samples 0 -j 1``, extracted hbt_core). The remaining 0.3% lies inside the 0.5% that the trim budget allows for systematic ratio errors (collector voltage, self-heating and base feed), and its causes were not separated.

Mutual heating of the replica against the array
   The array's own heat is a dome, so the replica at its centre runs warmer than the mean cell. With point sources on silicon (dT = P / (2 pi k r)), 1.3 mW in each cell placed at its eight-emitter centroid, and the drawn positions (cells at x = 14.5, 126.5, 401.5 and 513.5 um and y = 10, 166, 458 and 614 um, replica instances at x = 243 to 285 um and y = 296 and 328 um), the rises are as below. k is 148 W/m K at 27 C and 102.5 W/m K at 125 C (148 x (300 / 398)^1.3).

   .. list-table::
      :header-rows: 1

      * - Temperature
        - Replica group, mean (K)
        - Mean cell, from the other 15 (K)
        - Difference (K)
      * - 27 C
        - 0.079
        - 0.066
        - 0.013
      * - 125 C
        - 0.113
        - 0.095
        - 0.018

   The mirrored grid puts the transistors at the tiles' outer edges, so the heating is lower than the 0.11 K at the centre that the plan estimated. The difference moves the array against the replica by about 0.02% at 1% per kelvin.

The sparam bench at the five corners, with the return inductor at 6.1 pH and both coil models, gives the figures below with the extracted hbt_core and with its schematic (``signoff sim signoff/motlane.toml sparam`` with and without ``--schematic`` at commit c3789a6). The schematic has carried no wire loads since the core was drawn, so the drawn wiring costs 0.4 to 0.6 dB of gain here, and it raises K at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, extracted (dB)
     - Gain, schematic (dB)
     - K min, extracted
     - K min, schematic
     - K min at constant Q, extracted
     - K min at constant Q, schematic
     - \|Delta\| max at constant Q, extracted
   * - tt
     - 12.00
     - 12.45
     - 1.821
     - 1.641
     - 1.769
     - 1.593
     - 0.753
   * - slow_cold
     - 12.01
     - 12.36
     - 2.037
     - 1.842
     - 1.970
     - 1.793
     - 0.781
   * - slow_hot
     - 10.31
     - 10.80
     - 1.975
     - 1.791
     - 1.856
     - 1.684
     - 0.747
   * - fast_cold
     - 13.04
     - 13.41
     - 1.726
     - 1.540
     - 1.445
     - 1.309
     - 0.861
   * - fast_hot
     - 11.61
     - 12.19
     - 1.608
     - 1.439
     - 1.566
     - 1.377
     - 0.728

The extraction is capacitance only. It sees neither the ground plane's resistance nor the inductance of the shared emitter return, so both are bounded by the calculations below, and the inductance is placed in the RF path.

Ground difference between array and replica
   Each array ballast returns into the Metal5 plane at its own cell, and each replica ballast through its finger into the bar at the array's current centroid. The plane is cut across every tile over the row straps, so it is whole in three horizontal bands (y = 27 to 158 um, 183 to 441 um and 466 to 597 um) that meet the rim and the side pins along their whole height, and the bands are joined vertically only by necks of 1 to 6 um. The DC drop was solved by finite differences on a 1 um grid of the drawn Metal5, TopMetal1 and TopMetal2 ground, with the pins' outer edges at 0 V, 1.25 mA into each cell's ballast landing and 0.156 mA into each replica finger, and vias taken as ideal (motlane/ground_drop.py, ``make ground-drop``, record runs/ground_drop.txt of commit a42a573, on the drawn hbt_core; its tests solve strips of known resistance). The sheet resistances are those of the SG13G2 Process Specification, section 2.13 (Metal5 88 mohm per square typical and 103 mohm at most, 3500 ppm/K, TopMetal1 18 and 21 mohm, TopMetal2 11 and 14.5 mohm).

   .. list-table::
      :header-rows: 1

      * - Case
        - Array ground, mean (min to max) (mV)
        - Replica ground (mV)
        - Difference (mV)
      * - typical sheet resistance, 27 C
        - 0.179 (0.125 to 0.248)
        - 0.258
        - +0.079
      * - greatest sheet resistance, 125 C
        - 0.282 (0.196 to 0.390)
        - 0.406
        - +0.124

   The worst case is 0.12 mV, inside the 0.2 mV of the trim budget, and moves the array current by about 0.07% against the replica. Of it, the replica's own current raises its ground by 0.108 mV (typical) to 0.170 mV (worst), and the array's current leaves the centroid 0.030 to 0.047 mV below the array's mean. Via resistance is left out.

Inductance of the shared emitter return
   The cells' bypass currents meet only in the Metal5 plane and leave the core through its ground pins, so the plane's path from the array to the pins is an emitter inductance common to every cell. Magic extracts no inductance, so it is estimated from the drawn plane by motlane/return_inductance.py (``python3 -m motlane.return_inductance``). By symmetry no return current crosses the channel, and the narrow necks between the bands carry little, so each band of each half is taken as a flat bar from that half's current centroid (x = 112 um and 416 um) to its side pin (x = -15 um and 543 um), carrying the share of the cells that return through it (2, 4 and 2 of the 8 cells). Each bar is split into 30 parallel filaments. A filament's own partial inductance is that of a thin tape, (mu0 l / 2 pi)(ln(2 l / w) + 0.5 + 0.2235 w / l), and two filaments couple by the closed form for parallel filaments of any axial offset, so the bars' partial self and mutual inductances include the coupling between bands and the opposing coupling between the halves, whose currents run in opposite senses. The bars' own inductances are 25.4 pH (middle band) and 36.9 pH (outer bands), and the energy of the cells' current shares gives a shared return of 6.1 pH. The path to the top and bottom pins through the necks, which would lower it, and the via arrays into the rim, which would raise it, are left out. The RF path places the estimate, 6.1 pH, between the core's vee and ground (lret in spice/rf_path.spice), so that sparam, compression, the driver and the model bench all see it. A larger value would flatter the stability rows, because the emitter inductance raises K, and a smaller one the gain. The datasheet asks the integrator to join every ground pin to a ground of low inductance, since any inductance outside the core adds to this one.

   Taken literally, a strip from the array's own centroid through the 28 um bar across the channel to the side pins would give 32 pH, but by symmetry that bar carries no return current. The first drawn core, with its ground tied to the driver's along all four edges, was estimated at about 21 pH by four quarter strips.

Return inductance doubled and removed
   ``make return-inductance`` (runs/return_inductance.txt, commit c3789a6, extracted hbt_core) runs the sparam bench at tt and slow_hot without the inductor, at 6.1 pH and at 12.2 pH.

   .. list-table::
      :header-rows: 1

      * - Return inductance
        - Gain at tt (dB)
        - Gain at slow_hot (dB)
        - K min at constant Q, tt
        - K min at constant Q, slow_hot
      * - none
        - 12.18
        - 10.45
        - 1.597
        - 1.735
      * - 6.1 pH
        - 12.00
        - 10.31
        - 1.769
        - 1.856
      * - 12.2 pH
        - 11.82
        - 10.17
        - 1.916
        - 1.977

   Each 6 pH costs about 0.15 dB at slow_hot, so the gain keeps 0.17 dB over the design's 10.0 dB with the return doubled. Without the inductor K with constant-Q coils falls to 1.06 at fast_cold (runs/return_inductance.txt, made by ``make return-inductance``, extracted hbt_core), and to 0.58 with the lighter feedback of the first refit below.

Wiring capacitance to ground
   signoff/hbt_core.toml bounds the extracted capacitance from col and from base to ground (vee, which the substrate ties join), which costs gain, beside the collector-base row, which sees under 1 fF of wiring. The wiring bench (motlane/extracted_cap.py) sums the capacitors of the extracted netlist between each port and ground. At slow_hot the driver's sparam bench loses 0.37 dB per pF from col and 0.47 dB per pF from base (schematic core, 0.5 pF added at each node in a copy of the RF path, ``make cap-sensitivity``, record runs/cap_sensitivity.txt of commit a42a573), and the wiring is allowed 0.65 dB there, of which 700 fF and 450 fF use about 0.47 dB. The first drawn core had 645.8 fF and 435.2 fF, and the mirrored core with its trunks in the channel has 592.0 fF and 301.4 fF (``signoff run signoff/hbt_core.toml``).

Kit rules measured by the project
   motlane/kit_rules.py (``make kit-rules``) measures LU.b and the wide-line spacing rules on build/layout/hbt_core.gds, with the layer numbers of the SG13G2 Layout Rules, section 2. It counts a substrate tie only where P+ Activ outside a well holds a contact, which is stricter than the kit's deck, which also counts an uncontacted P+ ring. On the drawn core the greatest distance from N+ Activ to a contacted tie is 1.95 um, the least space beside a wide line is 0.300 um on Metal1, 0.290 um on Metal2 and 1.000 um on Metal5, and no pair lies within reach of the TopMetal2 or 10 um rules. There is no violation. The sign-off DRC run covers the same rules in the kit's own form, as its logs under build/signoff/hbt_core/drc show: LU.b in front.log, and M1.e, M1.f, M2.e to M5.f and TM2.bR in back.log.

Replica base units too close for EXTBlock
   Base resistor units at a pitch of 2.6 um left 0.30 um between their EXTBlock shapes, against the 0.31 um of EXTB.b. The pitch is 2.7 um.

Replica return strip dropped too much
   A 1.9 um Metal5 strip from each replica ballast to the bar dropped 0.11 mV, which put the replica's ground 0.19 mV (typical) and 0.29 mV (worst) above the array's mean. Fingers of Metal5 under TopMetal1, 6.4 um wide, into a 28 um bar fixed it.

Bypass larger than one MIM device
   The 100 um x 100 um bypass breaks the kit's largest area per MIM device (MIM.g, 5625 um2). Each bypass is drawn as two 100 um x 50 um plates in parallel. LVS merges them into the schematic's one device, and the extracted netlist carries both.

Metal5 ground plane wider than 30 um
   A solid plane failed Slt.c.M5. Each cell's plane has a slotted row of 3 um gaps with 6 um bridges, and the channel holds only the 16 um bar of Metal5 at the centroid.

Ground plane over the straps cost gain
   With the Metal5 plane over the Metal4 collector straps, and the trunks on Metal4, the extracted core had 1179 fF from col to gnd and 548 fF from base to gnd, and the extracted gain at slow_hot fell to 8.77 dB, under the specification's 9 dB. The plane is now cut over the collector and base straps and the trunks are on TopMetal2, which brings col to gnd to 646 fF, base to gnd to 435 fF and the gain at slow_hot to 9.51 dB. Of the 1.5 dB that the gain budget allows for the drawn core's wiring, 0.58 dB is used at slow_hot.

Dummies of Nx = 8 extract as eight devices
   An Nx = 8 dummy with its terminals shorted extracts as eight npn13g2 of nx=1, which every bench of the driver would simulate. The dummies at the grid's edges are Nx = 1, so the extracted core holds 20 dummy devices in place of 132.

Bias network
------------

PTAT pair mismatch above budget
   Eight unit diodes against 64 at equal currents give about 1.8% sigma of s from area mismatch alone. The two sides run at a 4 to 1 current ratio (VT ln 32 across the rsil), which brings it to about 1.1%. The pre-trim spread in the dac bench, which also holds the array-to-replica mismatch, is 0.84 to 1.14% sigma across the corners.

DAC switching disturbed the reference
   A one-LSB step overshot by 45% with a 2 us tail, because the DAC sources' gate-drain capacitance kicked the shared PMOS gate, which recovers slowly through the reference loop. The DAC has its own 100 uA PMOS diode fed from the NMOS mirror, and start-up fell from 4.3 to 2.5 us.

Operating point failure at slow_hot in one mismatch sample
   Sample 6 at code 17 gave NaN. The dac and loops benches give .nodeset starting guesses for the bias loop. The same guesses broke the uic transient of the startup bench, which does without them.

vcc pin fed from vbias with vcc at 0 V
   With vbias up and vcc at 0 V the cascode was off, the replica loop drove out to the top and the follower put the array bases near 1.2 V, so the base-collector junctions fed 6.4 mA into the vcc pin at slow_cold (8.9 mA at tt, 11 mA at fast_hot). The cascode gate's own 12.5 uA also flowed into vcc through MGD. When vcc returned, the core overshot to 30.7 mA with 1 us ramps and 112 mA with 10 ns ramps, against 17.0 mA. sg13_hv NMOS clamps now hold out, feed and cgate at ground. Their gate (hold) comes from vbias through a ratioed vcc detector (MPU against MND, which trips at vcc 0.6 to 0.8 V) and two inverters, so the clamps are on whenever vbias is up without vcc. The vcc pin then carries about 5 nA at every corner, and vbias about 1.26 mA (slow_cold, mostly MF into the out clamp) in place of 9.4 mA. In mission mode only the 1.25 uA of MPU is added. These figures come from the startup bench on the schematic, recorded in runs/ with the commands that made them, except the vbias current, which comes from a copy of that deck at slow_cold that also saved i(vvbias).

Core overshoot when the clamps let go
   Released at once, out slewed from ground at 21 V/us (MF and the DAC into the 60 pF of CC), faster than the loop could follow through the follower's output pole, and its swing kicked pg through the gate-drain capacitance of MF. The core overshot by 4.2% (slow_hot) to 11.2% (fast_cold) with vbias first, then dipped about 7% and took 2 us to recover. A slower fall of hold alone brought slow_cold only from 6.8% to 5.7%, because MKO hands over within a few hundred millivolts of its gate. A capacitor from hold to out, for a Miller ramp, forced out up past its target until MKO was off, and the core reached 105 mA. The fix is a second clamp on out, MKS, which mirrors a diode (MSD) fed with 25 uA while vcc is absent. When vcc appears the feed stops, the diode discharges its 20 pF (CS), and MKS lets go of out over about 1 us, so the loop stays closed while the replica current takes over. MSR then pulls the diode's node to ground to end its subthreshold tail. The peak core current now equals the normal current at all five corners with 1 us ramps, and at slow_cold with 10 ns ramps. Start-up is 1.95 to 3.55 us (1.90 to 3.44 us before).

Unclamped design stalled the startup bench at fast_cold
   The transient that switches vcc off under vbias ran for more than 13 minutes at fast_cold on the unclamped bias and was stopped, while the other corners took about 30 s. With the clamps the same run takes about as long as the others.

Operating point failure with slow devices and fast passives
   At the crossing of ss devices with bcs resistors and capacitors (1.14 V, 3.0 V, 27 C) the operating point of the sparam and startup benches failed with a singular matrix at the internal nodes of HBTs that carry no current (the extracted core's shorted dummies, then the array itself under gmin stepping), and the transient operating point then stopped with a time step too small. The schematic core failed the same way. Every simulation now has rshunt=1e12 in the [spice] options of signoff/motlane.toml, which ties each node to ground through 1 Tohm (1 pA at 1 V, against the 4 nA that the vcc pin takes with vcc off). The sparam and startup benches then pass at that crossing, and the sparam figures at tt moved by less than 0.01 dB (``signoff sim signoff/records/crossings.toml sparam startup --corner slow_devices_fast_passives,tt``, extracted core).

Comparator and logic
--------------------

Logic never reset
   rst_n held low from time zero gives Icarus no falling edge, so trim_sar stayed unknown. The benches clock during reset.

Double clocking through the input bridge
   An adc_bridge with a band passes 0 to x and x to 1 as two rising edges. The bridges use one threshold at 0.6 V.

Comparator too slow, with 0.17% systematic offset
   The first stage's output saturated and a 0.1 uA overdrive took 0.83 us. A 100 kohm rhigh across the first-stage load, a matched second stage and a larger tail fixed both. The half-LSB decision after an opposite 7-LSB step now takes 0.34 to 0.44 us.

Search started before the bias network had settled
   With the full bias network the core was still near 18 mA at the first decision, so the MSB went the wrong way (code 16, +3.1% at tt). The search then started at 4.25 us, after start-up from a supply ramp. It now starts from the operating point with both rails up, as a part on a tester does, and test_en rises after one clock period of reset, which saves 3 us of the 10.5 us run. The code and current are unchanged at tt (code 14 and +0.2306%, as in the nominal run of runs/mismatch_driver.txt made at commit 75f0d33, and +0.2307% in its rerun at 96b27cc) and at slow_cold (code 27, 20.21 mA), from `signoff sim signoff/motlane.toml trim --corner tt --samples 0 -j 1` and the driver bench at slow_cold.

ngspice failures that exit 0
   ngspice goes on when the vvp cannot be opened or a vector is missing. motlane.sim treats both as errors.

Good part at code 31 rejected
   The half-LSB cell could only sink from the sense node, so the only comparison left at code 31 repeated the fifth decision, and out_of_range rose whenever every bit was kept. The DAC now has a second sg13_hv switch (MHI) that moves the sink onto the iref node, whose comparator diode matches the sense diode, while trim_sar's registered iref_side is high. A series switch (MHWS) opens the sense path at the same time, its gate pulled to vbias by 5 uA and down by iref_side like the bit switches. The dac bench at tt (two samples, schematic) gives 0.640 to 0.710% of target for the steered sink against 0.640 to 0.711% on the sense side, with 2e-9% left through the open sense path.

Sense copy reads high, so the search nearly truncates
   The sense copy was 0.36 to 0.57% above a 25th of the replica current at tt (0.48 to 0.75% at slow_cold, 0.25 to 0.39% at fast_hot, codes 0 to 31), while the half LSB is 0.57 to 0.88% of the sense current, so most of the rounding was lost. A reference of 62.0 uA, for which code 31 lies closest, ended at code 30 with the replica 0.98 LSB below its target. Two causes add up. The sense sources drove the sense diode at 1.22 to 1.37 V while MF and the DAC drive the rep node at 1.90 to 2.00 V, and channel-length modulation at l = 4 um (about 0.23% per volt) gave 0.15% of the error. The rest is the finger width. The kit widens every pmos finger by about 87 nm at tt (57 nm at fast_hot, 114 nm at slow_cold), and MSN had 8 um fingers against the 10 um of MF (0.22% high), while the one-finger sense shares read 0.3 to 7% above a 25th of their bit, whose fingers are 14.5 um.

   A pmos cascode (MSC, 28u/1u in its own well) now carries the sense copy into the sense diode. Its gate is on feed, so its source, the copy node, sits at feed plus a vsg close to the vgs of the follower MFO, which is 0.04 V below to 0.02 V above the rep node across the codes at tt and within 0.12 V of it at the five corners. The gate draws no current and nothing is added in mission mode. MSN has six fingers near the 10 um of MF, and each sense share of the DAC is sized for a 25th of the effective width of its bit. The half-LSB sink now takes its current from the copy node, and MHI still steers it onto iref. The remaining error is within 0.09% of the sense current at every corner and code. These operating points were taken at codes 0 to 31 on motlane_core without mismatch (schematic bias cells with the extracted hbt_core), outside the sign-off.

   With the fix, the trim runs (`signoff sim signoff/motlane.toml trim --corner tt -j 2`, then `--corner slow_cold,fast_hot`, eight samples each, schematic bias cells with the extracted hbt_core) give the results below. Before the fix the same run at tt met trim_rounding at every sample, with the trimmed replica centred 0.31 LSB low. The 0.02 LSB miss at tt sample 5 came from an earlier run with `--corner tt,fast_hot,slow_cold`, and was not reproduced on the design as it stood before the fix.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Replica error (LSB)
        - Mean (LSB)
        - Rounding margin (LSB)
      * - tt, before
        - -0.640 to +0.096
        - -0.31
        - 0.209 to 0.830
      * - tt
        - -0.514 to +0.653
        - +0.06
        - 0.195 to 0.830
      * - slow_cold
        - -0.548 to +0.558
        - -0.10
        - 0.355 to 0.810
      * - fast_hot
        - +0.096 to +0.559
        - +0.32
        - 0.229 to 0.700

   At fast_hot every sample ends above its target, by 0.32 LSB on average (0.55% of the replica current). This offset does not come from the sense copy, whose error there is within 0.08%, and was partly hidden by the old error. It is still open.

Range check at code 31 fails at 62.5 uA once the sense copy is accurate
   After the sense fix, the transistor-level search of the trim procedure at tt with iref at 62.5 uA (tests/test_trim.py, schematic bias cells, no mismatch) ends at code 31 with out_of_range high. The replica current at code 31 is 1.5502 mA against 25 x 62.5 uA = 1.5625 mA, 0.68 LSB low, so the sense copy plus half an LSB does not reach iref and the check fails as the Trim section of the architecture defines it. The core current there is 24.96 mA, because the replica reads 0.6% below a 16th of the core at tt. The search passed before only because the sense copy read 0.57% high at code 31. The 65 uA and open-iref searches still fail as they must. The check is kept as the architecture defines it, because allowing the comparator's budget there would also pass a tester iref that is a few percent high. tests/test_trim.py keeps the 62.5 uA search as an expected failure, listed in signoff/pending, and adds a search at 62.0 uA, where code 31 is the right answer at tt, which ends at code 31 with out_of_range low. The replica-to-array ratio that sets this edge is not trimmed, and its 0.6% at tt lies inside the ratio's budget. Since the single channel has its own gate lines (Power-down), its untrimmed scale at tt is about 0.4% higher, the same search ends 0.1% from 400 x iref with out_of_range low, and the expected failure and its pending row were removed (searches on the tree of commit 3cab5c1).

Driver bench
------------

Operating point with every node held diverged
   The two-tone run starts from the final node voltages of the coarse settle run through .ic. With the base feed and the nodes tied to it through the shunt coil held, ngspice's operating point went to NaN in the HBTs' thermal limiting. Only the inner nodes of the bias network, the core and the comparator are held, which are the slow states. The bench fails when the core current before the tones differs by more than 1% of target from the current at the end of the search.

Logic not found from a folder with capitals in its path
   The first clean-clone run failed because ngspice folds the case of model parameters, so the absolute path of the vvp in the d_cosim model no longer named a file. The model names trim_sar.vvp relative to the simulation folder, and the command benches copy it there. The decks that use only motlane_core no longer load the logic.

Short window of the compression bench not settled to 0.1%
   The long run of ``make long-window`` (1 us at the 2 ps step at P1dB drive at fast_cold, commit e9f93d4, extracted core) showed the core current in the 20 to 22 ns window 0.18% above its value at 0.5 us and at 1 us, which agreed, while the bench's own two-window check read 0.044%. A 100 ns run of the same deck (``--at long=1 --at longstop=100e-9``) then showed the current at 48 to 50 ns already within 0.007% of its value at 1 us, so the drift is not the bias loop's but a settling of about 10 ns after the drive steps up, which two windows of 2 ns cannot show at 20 ns. The rerun at P1dB drive now runs 50 ns and reads 46 to 50 ns, which costs about 25,000 more time points per corner. ``make long-window`` (300 ns, commit dee8a64, runs/long_window_fast_cold.txt) now gives 0.0058% between the 48 to 50 ns window and the end of the run, and 0.0003 dB of output power, against the 0.1% that the short window must hold. The two-window check reads 0.028% there.

Two-tone run starts 1.1% away from the searched current at slow_cold
   The driver bench compared i(vvcc) from 3.5 to 5 ns of the two-tone run with the searched current and read 20.44 mA against 20.21 mA at slow_cold (1.1% of target, over the bench's 1%). i(vvcc) at time zero of that run equals the settle run's to 0.01%. The logic's outputs are at code 0 in the operating point, because d_cosim evaluates nothing before the transient, and the kit output buffers then charge the 0.5 pF pin loads from zero over about 5 ns at slow_cold. That charge flows in the vcc pin and read as core current, while the choke's current, which is the array's collector current alone, stayed within 0.04% of its settled value. The bench now compares the choke current before the tones with the choke current at the end of the settle run, and the settle run's vcc current with the search. At slow_cold the driver bench then gives IMD3 -46.76 dBc, a trim error of +1.06% and a drift of 0.002% (`signoff sim signoff/motlane.toml driver --corner slow_cold -j 1`, extracted hbt_core, schematic bias cells).

Array devices renumbered by the extraction
   The start-up and trim benches first probed the 16 array HBTs by their schematic names, which the extracted core does not keep (x80 to x123 in place of xqa0 to xqa15), and a device current that is not saved again after reset reads as a single value. The driver now carries a 0 V ammeter (varray) between the RF path's col and the core's, and both benches read the array's collector current from it.

Settle run too short
   A 4 us settle run from a supply ramp ended inside the bias network's start-up, so it ran 7 us. It now starts from the operating point with the rails up and runs 3 us, which gives the same current at slow_cold to 0.001% (20.212 mA against 20.212 mA after 7 us from the ramp) for 40 s of CPU in place of 180 s.

Operating points of the bias trim inside the decks
   Every operating point of the driver core needs dynamic gmin stepping (about 700 Newton iterations, 1 to 1.5 s), because direct Newton iteration sends the HBTs' temperature limiting to NaN from the default start. A dc sweep of the code does no better, since every point steps gmin again (20,155 iterations for 32 codes). The sparam and compression decks therefore find the code whose vcc current is nearest 20 mA by bisection over the monotonic DAC and one comparison with the next code, in seven operating points in place of 32. The codes and currents are unchanged at tt and slow_cold (codes 14 and 26, 20.045 and 19.969 mA), and the sparam bench takes 17 s of CPU per run in place of 47 s (`signoff sim signoff/motlane.toml sparam --corner tt,slow_cold -j 2`). The dac, sparam and compression decks also set noopiter, which skips the direct iterations that fail before gmin stepping. The dac bench then takes 24 s in place of 43 s at tt without mismatch, and sparam 14 s, with every printed figure unchanged (`signoff sim signoff/motlane.toml dac --corner tt --samples 0 -j 1`).

Code sweep that stepped gmin at every code
   The dac bench's 32 codes and two test-mode points were 35 operating points of about 409 Newton iterations each, all through dynamic gmin stepping (14,302 iterations, 30 s of CPU at tt). A dc sweep whose step moves the code pins from one code to the next at once does no better, because Newton from the previous code's solution fails within its limit at every step and each point starts again as an operating point (16,638 iterations, 32 s; a copy of the deck with the pins on behavioural sources of the swept voltage). The cause is the size of the step, not a bad solution: with the code held, the next points of the same sweep converge directly from the one before. The deck now sweeps one source in quarter steps, and each pin ramps from its level at one code to its level at the next over the middle 80% of each interval, so that every point starts from a solution near its own; the readings are those at whole steps, where the deck also checks that every pin stands at its level and prints no figure if one does not. The sweep takes 2,376 iterations with gmin stepping at two points, and the bench 8.2 s of CPU in place of 30 s, with the currents at every code equal to those of separate operating points to 1e-9 relative (``signoff sim signoff/motlane.toml dac --corner tt --samples 0 -j 1``, commit 1d62f94, extracted hbt_core). Which step is cheapest changes from corner to corner (runs/op_alternatives.txt, ``make op-alternatives``): whole steps took 16,638 iterations at tt and 2,803 at slow_cold, quarter steps 2,376 and 14,935, half steps 2,073 and 13,654, and the quarter step stepped gmin at 1 to 22 of its 133 points over the five corners. The quarter step is kept, and the sign-off runs of the dac bench took 4 to 100 s each, 25 s on average against 41 s before (CPU time per run). Neither a node set nor an option gave direct Newton at every corner (same record): the dummies marked off with node sets at tt's converged values of the comparator's inner nodes and of the reference and sense inputs converged in 35 iterations at tt and 60 at fast_cold but fell back to gmin stepping at the other three corners; true gmin stepping (gminsteps=10) did not converge at any corner; gminfactor 100 took 508 to 696 iterations against 531 to 630 with the default; and KLU lost the dac sweep at tt, so the dac deck stays on Sparse.

Operating points lost under KLU
   KLU factors the matrix of a 2 ps time point in about two thirds of Sparse's time, and at tt it left every figure of the compression deck the same. In the sign-off run of commit 392d68a the compression deck under KLU lost its operating points at slow_hot and fast_hot ("DC solution failed"), so the bisection read currents of failed points, chose codes 20 and 3 in place of 22 and 2, and printed no P1dB. KLU also lost the dac deck's sweep at tt. The decks whose every analysis starts from an operating point of gmin stepping (compression, dac, sparam, loops, power, trim) keep Sparse. KLU stays in the driver's two-tone deck, whose operating point starts from the settle run's node voltages, in the model bench's single-tone and two-tone decks, which run at tt only, and in the start-up deck, each where the sign-off runs of every corner kept their figures.

Power sweep settling
   The eight levels of the compression bench each ran 22 ns at a 2 ps step and measured the last 2 ns. With 10 ns of settling the gains at tt move by at most 0.008 dB and P1dB by 0.015 dB (output P1dB 5.050 dBm against 5.065 dBm, PAE 11.06% against 11.09%, peak Vce and the settled-window drift unchanged), for 5.5 min of CPU in place of about 10 min. A 4 ps step with 10 ns of settling took 4.0 min but moved the gains by up to 0.07 dB and P1dB by 0.17 dB, so the step stays at 2 ps. The rerun at P1dB drive keeps its 22 ns and its two windows. The figures come from `signoff sim` of copies of the deck at tt (extracted hbt_core), against the compression run at tt of the clean-clone CI run of a28c7dc.

Pair
----

Motlane pair (spice/motlane_pair.spice) holds two channels, A and B, as separate instances of spice/pair_channel.spice, so that every device of one channel draws its own mismatch. Each channel has its hbt_core, RF path, bias block and DAC. The reference, the comparator and trim_pair are shared. The reference hands each channel a current, not a gate line: a 96 uA sink beside the reference (spice/gate_feed.spice) feeds the channel's own pmos diode, drawn at the reference's density of 50 uA per 80 um, and a copy of the reference's nmos diode for the follower tail and the DAC. The sense copies reach the comparator through spice/sense_select.spice, four matched sg13_hv switches of 4 um / 0.5 um driven from a cross-coupled level shifter on vbias, and the copy that is not read is parked on a diode drawn as the comparator's sense diode. At tt the parked copy sits within 0.1 mV of the comparator's input (an operating point of pair_core as committed in 589337f, extracted hbt_core, other blocks schematic, outside the sign-off). Each channel returns its core, RF path and RF ports on its own ground port (rtn of rf_path, named gnd_a and gnd_b at the top), and the macro carries 203 pF of MIM decoupling on vcc and 51 pF on vbias (spice/rail_decap.spice, devices of the kit's largest area).

With the reference's gate line no longer loaded by the 1600 um sources, its loop crosses over at 2.2 MHz with 83 degrees of margin at tt (2.3 MHz, 82 degrees at slow_cold), against 261 kHz and 89 degrees in one channel. This was measured with a copy of pair_core of 589337f whose reference loop is opened as in the loops bench, extracted hbt_core and schematic bias blocks, outside the sign-off; the single channel's figures are its loops bench at tt.

The benches reach vcc and vbias through 1 nH and 0.2 ohm, and each channel ground reaches the bench ground through 20 pH and 10 milliohm, with the two joined through 0.1 ohm and 0.3 nH. No node of these is called gnd.

Operating points of the pair bench's transients
   The pair bench's mission run, with load high and the codes on code_in, diverged at tt under direct Newton (every node NaN at the first time step). It starts in gmin stepping (``option noopiter``) and settles in the same run. The search transient converges at the three corners of CI (tt, slow_cold, fast_hot) but not at slow_hot, where its first time point fails with every node NaN (runs/pair_corners.txt). Starting it in gmin stepping as well did not mend slow_hot and lost fast_hot the same way, so it was taken back. This is open, and no row runs the pair bench at slow_hot.

Cold operating points of the pair
   The tracking and isolation search makes five to seven cold operating points a run. With the settings of one channel they failed in some mismatch samples: direct Newton first lost points at tt (sample 8, code 12), gmin stepping alone lost others, and ngspice's last resort, a transient of 100 ns steps over 10 us, then failed too (timestep too small). Options given in the control section before a reset are dropped by it, so the first version of the deck did not skip direct Newton as its comment said (the sparam deck of one channel sets noopiter the same way and is left as it is). With the comparator off, its inner nodes are held by nothing and the mission-mode point failed at tt and fast_hot; a continuation sweep of both channels' codes (as in the dac bench) met the comparator's trip point with the comparator on, and fell back to transient operating points at slow_cold, slow_hot and fast_hot with it off. The deck now takes every point in test mode with the comparator on, starts each in gmin stepping with 200 iterations and a factor of 3 a step, ends with a transient of 10 ns steps over 20 us in place of ngspice's own, and runs on KLU, which took 20 to 28 s a sample at slow_hot against 36 to 348 s on Sparse. The s-parameters come from four ac points (each port driven by 1 V behind 50 ohm), because sp gives no result on KLU. motlane/pair_search.py runs the deck again under direct Newton on KLU, then under Sparse, when a point still fails, and prints which way it took (solver_attempt). Isolation at the five corners is the same to 0.005 dB as with sp on Sparse.

Tracking rows at tt only
   The tracking rows first had samples = 8 and no corners key, and signoff then ran their eight samples at tt alone, so the first clean-clone run (of b5bfb77) judged 8 samples, not 40. The rows now name all five corners, as the trim rows of the channel do.

Comparisons read as redirections in the deck
   ``let good = (sensea > 0) & (senseb > 0)`` in the control section stopped ngspice with "ambiguous output redirect", because the control language takes > as a redirection. The deck compares with gt, le and and.

Gain tracking limited by the array's area mismatch
   The first tracking run (eight samples at tt, ``signoff sim signoff/pair.toml tracking --corner tt``) gave gain differences of 0.025 to 0.283 dB, three samples over 0.2 dB, while the trimmed core currents differed by at most 1.6%, which at 0.02 dB per percent accounts for 0.04 dB. With the HBT area mismatch of the extracted hbt_core switched off (mm_ok = 0 on its devices, three samples, outside the sign-off) the gain differences fell to 0.002 to 0.047 dB, so the area draws of the array at equal current hold the rest. The kit draws one area per instance with a 10% sigma whatever its Nx, and the 16 array cells are 16 draws, 2.5% sigma in the array's mean area. The collector-base capacitance follows the area and is larger than the feedback resistor's admittance at 5 GHz (about 5 mS against 2.9 mS). 4.5 fF added from col to base (2.5% of the array's 180 fF) cost 0.060 dB at tt, 10 fF from base to the core's ground 0.002 dB (copies of the isolation deck without mismatch with the capacitors added in channel A, extracted hbt_core, outside the sign-off). The feedback resistor and the MIM capacitors are not the cause: rppd of 4 um x 5 um has 0.26% sigma and the output MIM 0.04% (30 instances each, kit mismatch models). Three attempts are recorded in runs/attempts/pair_tracking.txt. Lowering the feedback resistor by 20% moved the gain's sensitivity to the capacitance by 6% (0.283 to 0.275 dB worst at tt) and cost 0.25 dB of gain, which slow_hot, 0.23 dB over the 10 dB design row, does not have. Splitting every array cell into two Nx = 4 devices, which halves the variance of the mean area, was run on the schematic core: the rms gain difference at tt fell from 0.29 to 0.15 dB, but 0.2 dB was still missed in two of eight samples (0.285 dB worst). A core of more area draws would have to be drawn again, with the replica's density and the single channel's sign-off redone, so the row track_gain stays in signoff/pending with its best figure.

Tracking budget restated
   ``make pair-slope`` (benches/pair_slope.sp, record runs/pair_slope.txt) steps both channels of the pair without mismatch over codes 12 to 16 and fits channel A's gain and S21 phase at 5.0 GHz against its core current. The slope is worst at slow_hot, 0.0255 dB and 0.0333 degree per percent, against 0.022 dB and 0.017 degree at tt in the plan, and least at fast_cold (0.0140 dB, 0.0103 degree). At slow_hot codes 12 to 16 give 17.3 to 18.3 mA, below the 20 mA that the trim sets there, and the gain step per code falls with the code, so the slope at the trimmed current is probably lower. This is read from the trend, not measured.

   .. list-table::
      :header-rows: 1

      * - Difference between the channels after trim, 5.0 GHz
        - Plan
        - Restated
      * - core current, quantisation added to the root sum of the random terms
        - 5.9%
        - 5.9%
      * - gain per percent of core current
        - 0.022 dB (tt)
        - 0.0255 dB (slow_hot)
      * - phase per percent of core current
        - 0.017 degree (tt)
        - 0.0333 degree (slow_hot)
      * - gain difference from the current
        - 0.13 dB
        - 0.15 dB
      * - gain difference at equal current (area, rppd, MIM, ballast)
        - 0.05 dB, estimate
        - 0.16 dB rms, 0.33 dB worst in 40 samples (tracking bench, clean-clone CI run of b41de47)
      * - gain difference, linear sum, against 0.2 dB
        - 0.18 dB
        - over 0.2 dB
      * - phase difference from the current
        - 0.10 degree
        - 0.20 degree

   The current term alone reaches the 0.15 dB target at slow_hot, and the term at equal current is three times its estimate, so neither 0.15 dB nor 0.2 dB is held. The core currents of the two channels after trim differed by at most 2.7% (0.9% rms) in the 40 samples of the tracking bench (same run), which the slope turns into at most 0.07 dB, well inside the current term's 5.9%. The phase is held with margin: at most 1.07 degree against 2.

Power-down
----------

pd reaches the analog through the logic, which makes sleep = pd and not test_en (rtl/trim_sar.sv, and sleep_a, sleep_b and sleep_ref = sleep_a and sleep_b in rtl/trim_pair.sv), so that a search always runs on a channel that is awake. The reference, each channel's gate lines (spice/gate_feed.spice) and the bias block take sleep and its complement through a kit buffer and inverter on vcc, and each has its own static level shifter on vbias (two sg13_hv nmos of 4 um / 0.5 um against cross-coupled pmos of 1 um / 4 um). The shifter keeps its state while vcc is absent, because both of its inputs are then low.

In sleep the reference's pg is lifted to vbias (MPP), its cascode gate and nmos line are held low, its start-up resistor is opened by MSW and the start-up's gate is held low by MSL, so that MNS2 cannot pass current from the lifted line. Each gate_feed lifts its channel's pmos line and lets the channel's nmos line fall through its own diode. Its sink stays on the reference's nmos line, so in the pair a sleeping channel takes its 96 uA from the lifted line while the other channel keeps the reference up (0.3 mW), and nothing when both sleep, because the reference is then off. In the bias block sleep holds vcc_ok low, which is now a nor of the vcc detector, sleep and the wake timer, so that the clamps hold out, feed and cgate at ground as with vcc absent. While asleep the wake timer's capacitor (CR, 0.86 pF) is held at vbias by MRP. On wake MRN discharges it with 1.25 uA from the channel's nmos line, and its node feeds the nor directly, so the clamps stay on until it falls through the nor's threshold, 1.2 to 2.9 us after pd falls. The soft clamp's diode charges from MSP1 in that time, so the release is the soft one. The logic keeps its code, and the comparator is off in mission mode anyway.

In the power-down bench (benches/powerdown.sp) the channel starts from its operating point at code 14, sleeps from 1 to 7 us and is woken from the state that the transient reached. Both rails take 0.24 to 0.75 uA in sleep, the core is within 1% of its normal current 1.23 to 2.85 us after pd falls (slow_hot the slowest), it overshoots by at most 0.11%, and it rises by at most 1.6% for a few nanoseconds as it goes to sleep (``signoff sim signoff/motlane.toml powerdown`` at the five corners on the tree of commit c40e048, extracted hbt_core, other blocks schematic). The figures of the sign-off run are in the README.

The single channel on its own gate lines
   With the switches in place and MF on the reference's pg as before, the wake took 4.0 us at tt and 5.3 us at slow_hot, over the 5 us row. The reference restarts within 0.3 us, but its loop, loaded by the 1600 um of MF, crosses over near 261 kHz, and its pg closed the last 50 mV with a time constant near 0.9 us, which the core followed. A shorter wake timer and a faster soft release brought slow_hot only to 4.9 us. The single channel now feeds MF, the DAC and the follower's tail from a gate_feed of its own, as each channel of the pair does. The reference's loop crosses over at 2.2 MHz (loops bench at tt, 64.9 degrees for the least margin of any loop), and the wake takes 1.2 to 2.5 us. The gate lines take 121 uA more from vbias, and the quiescent power at tt is 31.2 mW against 30.9 mW (power and powerdown benches at the five corners and tt, ``signoff sim``, extracted hbt_core, outside the sign-off).

Trim range lost to the gate feed's mirror
   The clean-clone CI run of commit 8aabb96 missed dac_range at slow_cold sample 2 (-1.89%, against +1.12% for the same sample before the single channel had a gate feed). The feed adds a mirror between the reference's 10 um / 2 um nmos diode and MF, which adds that small diode's mismatch to MF's current, and its sink, 3.84 times the diode's width, set the local pmos line 1.4 mV above the reference's at slow_cold, about 1% of current. The reference's diode and the sink are now 8 um long, which brings the sigma of the untrimmed core current at slow_cold from 2.15% to 1.40% over the eight samples, and the sink is 3.99 times the diode's width, which sets the local line at the reference's density. dac_range then holds at every sample of every corner (1.12% at slow_cold sample 2, 3.17% at fast_hot sample 1), dac_lsb is 1.80% at most, and the trim rows hold (2.29% and 0.21 LSB at slow_cold sample 4), in ``signoff sim`` of the dac and trim benches at the five corners with eight samples (extracted hbt_core). One sample of the dac bench (slow_cold sample 6) then lost its operating point until the deck's node sets named the gate line of MF (pg_ch) as they name the reference's, since the node sets were written when MF sat on the reference's line.

Operating point lost with the pg switch on the weak side of the shifter
   The first version drove MPP's gate from the shifter's node that its 1 um / 4 um pmos holds high. Under gmin stepping that node sat low, so the reference was off until gmin was small, and the operating point of the power-down bench failed at tt with every stepping method. Node sets on the shifter's nodes or on the timer's nodes each mended it. MPP now takes its gate from an inverter of the other node, and the same operating point converges in 494 Newton iterations without node sets, against 996 with them.

Start-up bench on Sparse
   KLU lost the start-up bench's operating point at slow_hot once the switches were in (dynamic and true gmin stepping and source stepping all failed), while Sparse converged in 1349 iterations. The start-up bench now runs on Sparse, and its order 4 switches vcc off and back with the channel asleep and wakes it 2 us after vcc returns, so that rows startup_vcc_off and startup_overshoot cover pd high as well as low.

Faster soft release overshot at cold
   With the lighter gate line, a soft release twice as fast (MSR of 3.5 um for 7 um) gave 8.7% at slow_cold and 8.4% at fast_cold. MSR is back at 7 um, and the wake overshoots by at most 5e-8% with the 0.86 pF timer.

Core rising as the channel goes to sleep
   A direct pull-down on each channel's nmos line stopped the follower's tail some nanoseconds before the base feed clamp acted, and the follower lifted the bases. The core rose from 17.7 to 20.2 mA for about 3 ns at slow_hot. The nmos line now falls with the pmos line through its own diode, and the rise is at most 1.8% (powerdown bench, sleep_peak_pct).

Cold operating points lost to the wake timer
   The first timer charged its capacitor from the pmos line and drove the nor through an inverter, so that its output (late) was a node held high by a single pmos. With the switches in, the pair bench's mission run at tt lost its first operating point under gmin stepping (every node NaN), and the isolation search lost its first trials at slow_hot and fast_hot on every solver setting of the deck, while one channel converged at every corner. Node sets on the shifters and timers mended the mission run at tt but not the isolation search at fast_hot. With the timer's input to the nor tied off, that search converged at every trial (copies of its deck, outside the sign-off), so the timer was the cause. The timer is now held at vbias while asleep and discharged from the nmos line when awake, and its node drives the nor without an inverter, so its awake state is the node at ground, which gmin stepping keeps. The same search then converged at every trial without node sets. The wake takes 1.23 to 2.85 us with at most 0.11% of overshoot (powerdown bench at the five corners, commit c40e048, extracted hbt_core).

Start-up with vcc first since the timer change
   From a cold start the timer's capacitor starts at ground, which is its awake state, so with vcc first the clamps let go as soon as the reference is up, as before power-down was added, and the core overshoots by 1.2% at fast_cold (0 to 0.05% with the first timer). The start-up rows hold (startup bench at the five corners, commit c40e048, extracted hbt_core, outside the sign-off). With the longer nmos diode and sink of the gate feed the overshoot is 0.77% at fast_cold and the start-up 2.06 us at slow_hot (clean-clone CI run of c039313).

Running channel moved by the other channel's sleep and wake
   In the first pair wake bench (benches/pair_wake.sp, channel B sleeping from 1 to 7 us and again from 10 us beside a running channel A) A's core current moved by 4.6% at slow_hot, 6.7% at tt and 8.4% at fast_cold, the case of P2 of the design review by another path. Two causes were measured at tt. The hard clamps stopped B's 20 mA within about 0.3 ns, which rang the 1 nH of the vcc bond wire against the 203 pF on chip at about 350 MHz (-29 to +46 mV), and A's collector current followed the ringing. A series switch that opened B's sink from the reference's nmos line in power-down kicked that shared line by -57 mV at sleep and +32 mV at wake, and A moved by up to 1.9% for about 50 ns. The switch is gone, so the sink stays on the line, and the pull-up of hold is now a weak 1 um / 8 um pmos into 1 pF (CH), so the clamps turn on over tens of nanoseconds and B's core ramps down over about 10 to 50 ns, while hold still falls in a few nanoseconds on wake. With the switch gone and the first weak pull-up alone (no CH), A moved by 0.29 to 1.10% (fast_cold the worst), and with CH by 0.23 to 0.39% at tt, fast_cold and fast_hot (``signoff sim signoff/pair.toml pair_wake`` at commit 5fe9276's circuit, extracted hbt_core). The single channel's rise as it goes to sleep fell to at most 1.1%.

Hard release without the timer
   With the timer taken out of vcc_ok (copies of the bench's run folders with its input on sleep, outside the sign-off), the wake took 0.4 to 0.7 us and overshot by 4.1% at slow_cold. That is within 5%, but the release is then the hard one that P5 of the design review describes, with less than one point of margin, so the timer stays.

CPU time per run
----------------

The per-run figures below are the elapsed times of the run folders (``python3 -m motlane.run_times`` on a run's spec folder), which are close to CPU time because every run is one thread (the flow's two). "Now" is the sign-off run that ``.ci/run`` made on a clean clone of commit 89457b3 with 8 cores and nothing else running. "87cf0be" is ``signoff run signoff/motlane.toml -j 3`` in a clone of commit 87cf0be with ../shared beside it, made on this machine on 2026-12-24 beside two other single-thread runs, which ended in SIGNOFF PASS with its three faults caught; it is not a CI run. The budget is the architecture's.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Per run, 87cf0be
     - Per run, now
     - Budget
     - Sum now
     - Sum, 87cf0be
   * - compression
     - 5
     - 7.3 min
     - 5.6 min
     - 4 min
     - 28.0 minutes
     - 36.4 minutes
   * - trim
     - 40
     - 60 s
     - 29 s
     - 30 s
     - 19.0 minutes
     - 39.7 minutes
   * - driver
     - 5
     - 5.7 min
     - 3.4 min
     - 3 min
     - 17.0 minutes
     - 28.5 minutes
   * - dac
     - 40
     - 41 s
     - 25 s
     - 20 s
     - 16.5 minutes
     - 27.6 minutes
   * - model
     - 1
     - 7.0 min
     - 4.0 min
     - 6 min
     - 4.0 minutes
     - 7.0 minutes
   * - startup
     - 5
     - 51 s
     - 40 s
     - 60 s
     - 3.3 minutes
     - 4.3 minutes
   * - sparam
     - 5
     - 31 s
     - 33 s
     - 30 s
     - 2.7 minutes
     - 2.6 minutes
   * - flow
     - 1
     - 68 s
     - 61 s
     - 8 min
     - 1.0 minutes
     - 1.1 minutes
   * - loops
     - 5
     - 6 s
     - 6 s
     - 20 s
     - 0.5 minutes
     - 0.5 minutes
   * - power
     - 1
     - 9 s
     - 10 s
     - 30 s
     - 0.2 minutes
     - 0.1 minutes
   * - logic
     - 1
     - 0.1 s
     - 0.1 s
     - 1 min
     - 0.0 minutes
     - 0.0 minutes
   * - all runs
     - 109
     -
     -
     -
     - 92.3 minutes
     - 147.8 minutes

The whole ``.ci/run`` took 17.6 minutes of wall time and 104.4 CPU-minutes (user and system time of the run and its children), against 28.5 minutes and 165 CPU-minutes for the clean clone of 87cf0be, 0.63 of its CPU. The set-up, pytest (314 passed, 1 expected failure, 89.6 s, beside hbt_core's sign-off on the other seven cores) and hbt_core's sign-off took 1.6 minutes together, and the motlane sign-off 16.0 minutes: 874 s of spec check and 86 s for its three faults. The run folders of the motlane sign-off add up to 92.3 minutes against 147.8 minutes in the run of 87cf0be (0.62).

Pair in the CPU budget
   The pair's configuration adds 50 runs to CI, measured in the clean-clone run of commit b41de47 (``python3 -m motlane.run_times`` on its spec folder). One operating point of the pair costs about 2 s on KLU (the tracking and isolation deck makes ten of them, five search trials, the currents and four ac points, in 22 s on average), and one time point of the pair's search transient 21 ms (5,930 points in 127 s at tt, against 5,306 points in a trim bench run of about 29 s for one channel).

   .. list-table::
      :header-rows: 1

      * - Bench of signoff/pair.toml
        - Runs
        - Per run
        - Longest
        - Sum
      * - tracking
        - 40
        - 22.5 s
        - 60.4 s
        - 15.0 minutes
      * - pair
        - 3
        - 157 s
        - 164 s
        - 7.8 minutes
      * - isolation
        - 5
        - 18.9 s
        - 24.7 s
        - 1.6 minutes
      * - flow_pair
        - 1
        - 63.5 s
        - 63.5 s
        - 1.1 minutes
      * - logic_pair
        - 1
        - 0.3 s
        - 0.3 s
        - 0.0 minutes
      * - all runs
        - 50
        -
        -
        - 25.5 minutes

   The pair's sign-off took 287 s for its rows and 34 s for its fault (the isolation bench at five corners with the planted fault), after the motlane sign-off, and the whole ``.ci/run`` took 21.7 minutes of wall time and 127.6 CPU-minutes, against 30 minutes and 180 CPU-minutes. Later clean-clone runs of commit c64614b, whose code differs only in the plot script, and of 1fa1dd7, after a refactor of the pair bench whose decks are the same text, took 22.3 and 20.2 minutes and 130.4 and 119.8 CPU-minutes, with the same verdicts and the same results tables. One tracking sample of the 40 and no isolation run needed the deck's second way of solving (solver_attempt = 1). The pair bench runs in CI at tt, slow_cold and fast_hot only, because each run is one transient of about 2.5 minutes, and ``make pair-corners`` records all five corners with a two-tone window on both channels at once (runs/pair_corners.txt). The motlane runs of the table above come from the run of 89457b3. In the run of b41de47 they added up to 87.8 minutes, and the figures of its results table are the same.

Power-down in the CPU budget
   The clean-clone run of commit c039313 took 35.1 minutes of wall time and 186.8 CPU-minutes (user and system time of the run and its children) for the whole ``.ci/run``, over the 30 minutes and 180 CPU-minutes of the plan, and stands in signoff/pending (ci_budget). The motlane sign-off took 1139 s for its rows and 110 s for its five faults, the pair's 642 s and 103 s, and pytest 104 s beside hbt_core's sign-off. Power-down added the powerdown bench (5 runs), the start-up bench's fourth order, the pair_wake bench (5 runs of two transients from a transient operating point, 3.2 minutes each) and one fault (the powerdown bench at five corners). The other benches ran 20 to 55% longer a run than in the clean-clone run of 1fa1dd7 (compression 8.6 against 5.5 minutes, trim 41 against 28 s, sparam 45 against 27 s). Part of that is the machine: the tree of 7f25461, run beside three other ngspice runs on 2026-12-25, took 29.9 s for sparam and 37.4 s for trim at tt, and the tree of 6a452c2 37.6 and 40.0 s in the same conditions, so the circuit itself costs about 7% in the trim bench and 25% in the operating points of the sparam bench. No change for speed has been made or recorded yet. The table below holds the run folders' elapsed times of that run (``python3 -m motlane.run_times``), which are close to CPU time because every run is one thread.

   .. list-table::
      :header-rows: 1

      * - Configuration
        - Bench
        - Runs
        - Per run
        - Longest
        - Sum
      * - motlane
        - compression
        - 5
        - 8.6 min
        - 10.2 min
        - 43.2 minutes
      * - motlane
        - trim
        - 40
        - 40.6 s
        - 54.2 s
        - 27.1 minutes
      * - motlane
        - driver
        - 5
        - 4.7 min
        - 4.8 min
        - 23.7 minutes
      * - motlane
        - dac
        - 40
        - 23.1 s
        - 2.0 min
        - 15.4 minutes
      * - motlane
        - startup
        - 5
        - 84.2 s
        - 86.2 s
        - 7.0 minutes
      * - motlane
        - model
        - 1
        - 4.6 min
        - 4.6 min
        - 4.6 minutes
      * - motlane
        - sparam
        - 5
        - 44.9 s
        - 48.4 s
        - 3.7 minutes
      * - motlane
        - powerdown
        - 5
        - 26.0 s
        - 32.1 s
        - 2.2 minutes
      * - motlane
        - flow
        - 1
        - 90.6 s
        - 90.6 s
        - 1.5 minutes
      * - motlane
        - loops
        - 5
        - 7.2 s
        - 8.9 s
        - 0.6 minutes
      * - motlane
        - power
        - 1
        - 10.6 s
        - 10.6 s
        - 0.2 minutes
      * - motlane
        - logic
        - 1
        - 0.2 s
        - 0.2 s
        - 0.0 minutes
      * - pair
        - tracking
        - 40
        - 33.7 s
        - 81.2 s
        - 22.4 minutes
      * - pair
        - pair
        - 3
        - 6.1 min
        - 7.5 min
        - 18.2 minutes
      * - pair
        - pair_wake
        - 5
        - 3.2 min
        - 3.4 min
        - 16.2 minutes
      * - pair
        - isolation
        - 5
        - 32.8 s
        - 40.4 s
        - 2.7 minutes
      * - pair
        - flow_pair
        - 1
        - 80.4 s
        - 80.4 s
        - 1.3 minutes
      * - pair
        - logic_pair
        - 1
        - 0.5 s
        - 0.5 s
        - 0.0 minutes
      * - all runs
        -
        - 169
        -
        -
        - 190.1 minutes


Profile at tt, before and after
   ``make profile`` runs every transistor-level bench once at tt without mismatch, in a tree of commit 87cf0be and in one of HEAD, each patched to print ngspice's statistics (``rusage all``) before every reset and at the end of every deck, and sums them over the analyses (records runs/profile_87cf0be.txt and runs/profile_head.txt, three benches at once, so the times carry the load of two others). Every deck solves 3,082 to 3,370 equations; the netlist holds 116 HBTs (VBIC with self-heating, 44 in the extracted core of which 20 are dummies), 124 MOS through OSDI (196 with the logic's buffers in the trim and driver decks), 166 kit resistors through OSDI, about 445 other resistors and 1,513 capacitors (1,521 with the logic), and hbt_core's ccb bench 44 HBTs and 1,371 capacitors. Device load takes 63 to 75% of the analysis time in every bench, factoring 13 to 25% and solving 4 to 7%; a transient time point takes 2.6 to 3.0 Newton iterations, and 3.6 in the trim search, whose larger steps are rejected more often around the clock edges.

   .. list-table::
      :header-rows: 1

      * - Bench
        - Before: s, gmin-stepped operating points (iterations), time points (rejected)
        - After: s, gmin-stepped operating points (iterations), time points (rejected)
      * - trim
        - 61.7, 1 (834), 8,453 (1,508)
        - 34.4, 1 (834), 3,364 (829)
      * - compression
        - 398.1, 16 (12,347), 73,841 (507)
        - 361.5, 16 (12,347), 57,629 (354)
      * - driver
        - 312.2, 3 (1,827), 48,036 (4,302)
        - 226.4, 3 (1,827), 31,757 (917)
      * - dac
        - 37.8, 35 (14,302), none
        - 8.3, 2 (2,376 over 133 sweep points), none
      * - model
        - 337.4, 20 (15,961), 63,781 (468)
        - 241.6, 20 (11,811), 47,570 (315)
      * - startup
        - 49.3, 1 (423), 9,111 (898)
        - 44.5, 1 (340), 9,095 (890)
      * - sparam
        - 36.5, 15 (11,534), none
        - 29.1, 15 (11,534), none
      * - power
        - 10.4, 0, 1,150 (120)
        - 10.3, 0, 1,150 (120)
      * - loops
        - 9.2, 4 (1,620), none
        - 7.7, 4 (1,620), none
      * - ccb (hbt_core)
        - 10.4, 31 (4,781), none
        - 13.0, 31 (4,781), none

   sparam, power, loops and ccb did not change; their differences are the machine's load.

Changes for speed
   Each was measured at tt against the figures before it (record runs/attempts/speed_attempts.txt, which also holds the attempts not taken), and then at every corner and sample in the sign-off run.

   - xtrtol = 7 in the project's spice init. The d_cosim instance of the trim, driver and model decks otherwise tightens trtol to 1 for the whole transient. The trim bench took 42.0 s in place of 60.7 s with the same figures.
   - A 10 ns maximum step in the trim search (2 ns before): 30.0 s, the same figures to four places. 20 ns gave 29.1 s and was not taken.
   - A 5 ns maximum step in the driver's 3 us settle run. Without its own maximum step ngspice took the saved span (the last 20 ns) over 50, 0.4 ns, for the whole run, 7,818 points; it now takes 782 and 6.7 s in place of 40 s. With the trim search and xtrtol the driver took 248 s in place of 332 s, with IMD3 0.03 dB and the tone power 0.001 dB from before.
   - KLU in the driver's two-tone deck, the model bench's single-tone and two-tone decks and the start-up deck: 206 s for the driver, 319 s for the model bench against 373 s, 45 s for start-up against 54 s, the same figures at tt. KLU lost operating points in the compression and dac decks (Operating points lost under KLU).
   - The dac codes as one continuation sweep (Code sweep that stepped gmin at every code): 8.2 s in place of 30 s at tt.
   - 6 ns of settling a level in the compression sweep and in the model bench's single tones, in place of 10 ns: compression 330 s against 434 s with output P1dB 0.03 dB and PAE 0.06 point from before at tt; the model bench 231 s against 319 s with its IMD3 error 0.04 dB and its P1dB 0.025 dB from before.

   Measured and not taken: a 3 ps step in the two-tone run moved IMD3 by 0.21 dB, and a 3 or 4 ps step in the compression bench moved P1dB by 0.11 or 0.20 dB; reltol 1e-3 in the two-tone run saved 7% and moved IMD3 by 0.14 dB; KLU in the project's spice options lost the dac sweep; gminsteps, gminfactor and node sets for the operating points (runs/op_alternatives.txt, ``make op-alternatives``). The trapezoidal method was not measured: the runs meant to measure it set it in the control section, which the first reset discards, so they integrated with gear at the larger step.

Ratio against 87cf0be
   ``make speed-ratio`` runs trim, compression, driver and dac at tt without mismatch in a tree of commit 87cf0be and in this one, one after the other on one core (record runs/speed_ratio.txt): trim 32.6 s against 70.2 s, compression 324.8 s against 409.0 s, driver 250.6 s against 336.8 s and dac 10.7 s against 30.9 s, 618.7 s against 846.9 s in all, a ratio of 0.731. The same target, run at commit 3b4ee88 while other runs shared the machine, gave 0.744. The four benches at tt gain less than the sign-off run as a whole (0.63) because compression and driver, which gain least (0.79 and 0.74), make nine tenths of their sum, while in the sign-off run the 40 trim runs, which gain most (0.48), weigh as much as the five compression runs.

Every figure against 87cf0be
   ``python3 -m motlane.side_by_side`` sets every figure that a run folder printed beside the same figure of the other run, with the tolerance of Tolerances for changes made for speed below. The tables of both configurations, the clean-clone run of 89457b3 against the run of 87cf0be, are doc/side_by_side_motlane.md and doc/side_by_side_hbt_core.md, made by that command. All 692 figures of motlane.toml (six of each of the 40 trim and 40 dac runs, and every figure of sparam, driver, compression, model, start-up, loops, power, logic and flow) and all 12 of hbt_core.toml are within their tolerances, and none is missing on either side; the model bench's CPU figure is listed and not compared. The closest to their tolerances are compression's PAE (0.059 point at fast_cold, 0.59 of its tolerance), the model's IMD3 error (0.039 dB at tt, 0.39), compression's P1dB (0.034 dB at fast_cold, 0.34) and the driver's IMD3 (0.031 dB at tt, 0.31). Every trim and dac figure, and every code, is within 1% of its tolerance.

Order of the runs
   ``signoff run`` starts the runs in the order of the rows of the configuration, the locked rows first, and the configuration has no key that orders them. The sparam runs start first, then the driver and compression runs, which are the longest, so they do start early; the model bench, one run of about 4 minutes, starts after the trim, dac, power, loops and start-up runs and ends last.

What holds the rest
   Half the CPU of 87cf0be is not reached: the clean-clone run takes 0.63 of it, and the four heaviest benches at tt take 0.731 of their CPU (runs/speed_ratio.txt). The whole ``.ci/run`` took 17.6 minutes, over the 16 minutes aimed at. What holds the rest is the RF transients. The compression, driver and model benches spend most of their time in time points of 2 ps (57,629, 31,757 and 47,570 at tt), at 2.9 Newton iterations a point, each with device load taking about two thirds of it. A 3 ps step moved IMD3 by 0.21 dB and P1dB by 0.11 dB, over their tolerances, and KLU, which factors these matrices faster, loses the compression deck's operating points. The compression rerun at P1dB drive runs 50 ns so that its two last windows agree to 0.1% (row compression_settled), which is 43% of the bench's time points. The dac sweep still falls back to gmin stepping at some points, corner by corner and sample by sample (1 to 22 of its 133 points in runs/op_alternatives.txt), so its runs took 4 to 100 s in the clean-clone run, 25 s on average against 41 s. Every operating point of the core still needs gmin stepping, about 600 Newton iterations. Direct Newton sends the HBTs' temperature limiting to NaN: the 20 shorted dummies are one source, and with them marked off it still fails; with them off and node sets on the comparator's inner nodes (d1, o1, o2, tail, nor_x and en_b, which its switched-off tail and mirror leave high-impedance in mission mode) and on the reference and sense inputs (current sources into diodes), direct Newton converged in 35 iterations at tt and 60 at fast_cold, with no NaN, while at slow_cold, slow_hot and fast_hot the values of tt were too far off and gmin stepping followed (runs/op_alternatives.txt). Node sets that follow the corner and the mismatch sample would need values that only a converged operating point gives. Of the wall time, the compression runs (5.6 minutes each with eight runs at once) and the model bench, which starts after the trim, dac and start-up runs in the order of the rows and ends last, hold the tail.

Earlier runs
   The sign-off run of the clean clone of commit 364a12d took 25.4 minutes of wall time and 152.8 CPU-minutes in ``.ci/run`` (trim 40 runs of 57 s, compression 5 of 7.3 min, driver 5 of 5.3 min, dac 40 of 40 s). The clean-clone run of commit b93f8de, before the trim search moved to a 2 ns step and otherwise the same design, took 30.6 minutes and 187.7 CPU-minutes, over both limits, with the trim bench at 80 s a run and every other transistor-level bench 20 to 40% slower than in the run of commit 2d97034. The replica resistors built of units put 128 more kit resistors and about 940 more wiring capacitors into the extracted core, which every transistor-level bench simulates. The trim search at a 2 ns step read the same code and currents to four places (slow_cold and fast_hot, ``signoff sim signoff/motlane.toml trim --samples 0``) from two thirds of the time points, and every figure of the run of 364a12d equals that of b93f8de. The two runs also differed by about 15% in the benches that did not change, compression and driver, so the time of a run varies by that much here.

Tolerances for changes made for speed
   A change to a bench, a deck's options or the simulator's settings that is made for speed alone must leave every figure of both configurations, at every corner and mismatch sample, within the tolerance below of the same run before the change. The reference is the sign-off run of commit 87cf0be on this machine. These are the differences that a designer reading the datasheet would take as the same result; none is looser than the measurement's own resolution on the figure's row.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Tolerance
      * - Gains, S11, S22, IMD3, P1dB, OIP3, the model's IMD3 error, the noise figure and any other figure in dB, dBc or dBm
        - 0.1 dB
      * - Core currents (mA) and the reference and DAC currents (uA)
        - 0.1% of the target (0.02 mA on the 20 mA core current)
      * - Trim error, pre-trim spread, DAC step and range, the driver's trim error and the settled drifts, all in % of a current's target
        - 0.1 percentage point
      * - Trim codes, done and out-of-range flags, and any other count
        - the same value
      * - Rollett K and \|Delta\|
        - 0.01
      * - Voltages (peak Vce, bias and sense nodes)
        - 3 mV
      * - Phase margins and loop phases
        - 1 degree
      * - Loop crossover frequencies
        - 1% of the value
      * - Supply power
        - 0.1% of the value
      * - PAE
        - 0.1 percentage point
      * - Start-up time
        - 1% of the value
      * - Overshoot in %
        - 0.1 percentage point
      * - Currents at the off state in uA
        - 0.1 uA
      * - Frequency of the gain peak
        - the same point of the bench's grid
      * - Rounding margin of the trim in LSB
        - 0.01 LSB
      * - Logic, flow and layout figures
        - the same value (no change for speed touches them)


Logic bench
-----------

The logic bench runs trim_sar in Icarus (``iverilog -g2012``) at 1 MHz around a model of the analog, benches/logic/trim_analog.sv, and ``make logic-bench`` builds and runs it under build/logic. The model and the testbenches sit in benches/logic rather than rtl, because rtl holds only what the flow synthesises. Currents are taken relative to the core current target, with the untrimmed scale s and the tester's reference iref (1.0 for a good tester, 0 for a missing iref, 1.3 for one 30% high).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Model
   * - Sensed current at the applied code
     - I(code) = s x (0.80 + 0.0145 x code)
   * - Half LSB
     - h = 0.5 x 0.0145 x s
   * - cmp, iref_side low
     - I(code) - h > iref
   * - cmp, iref_side high
     - I(code) > iref - h
   * - cmp, test_en low
     - low

The comparator output follows its inputs after a transport delay of 0.8 us, the settling time that the architecture allows the bias loop and comparator, so each decision is read at the rising edge one period after its trial code was applied and an early sample would read the previous trial. The search is expected to end at the code nearest to iref/s, and out_of_range to be high only when that code lies more than half an LSB beyond 0 or 31. Within 0.01 LSB of a rounding or range boundary either outcome is accepted.

The testbench counts every check and prints ``failures = N`` followed by one ``miss:`` line per failed check, naming its case. Its cases are:

- searches at 229 values of s from 0.750 to 1.320 in steps of 0.0025, each checked for code 16 after the start edge, done low until the fifth decision, done and iref_side after the fifth decision, and then the code, done, out_of_range and iref_side at the end
- good parts at code 31 (s = 0.7965 to 0.800) and at code 0 (s = 1.250 to 1.260), and parts beyond them (s = 0.790, 0.795, 1.263 and 1.270)
- iref missing at three values of s, which must end at code 0 with out_of_range high
- iref 30% high at three values of s up to 1.03, which must end at code 31 with out_of_range high
- load held high through a search, which must not disturb it or the stored result
- test_en falling after two decisions and during the extra comparison at code 0 and at code 31, where the code must hold and done, out_of_range and iref_side stay low, each followed by a fresh search
- one rising clk edge with load high and clk stopped before and after, for codes 9, 31, 0 and 22, where code must follow code_in while load is high and hold the stored code afterwards, and a load pulse with no clk edge, which must leave the stored code
- rst_n at power-up with no clock, after a search and during the check at code 31, which must give code 14 with done, out_of_range and iref_side low at once and while clk runs with test_en high

The reset test (benches/logic/trim_sar_reset_tb.sv) holds two copies of trim_sar, one with every input at a defined level and one with test_en, cmp and code_in unknown. load stays low in the second, because code_in passes to code while load is high. With rst_n asserted it counts the outputs code[4:0], done, out_of_range and iref_side that are X or Z (by ``===``) without a clock edge, after three clk edges and after an unknown clk, and prints ``unknown_outputs = N``. It first requires all eight outputs of both copies to count as unknown in the power-up state, so a count that cannot see an X stops the test with an error and no figure. A copy of trim_sar whose done register kept its value in reset gave ``unknown_outputs = 6``.

The command bench exits non-zero when iverilog or vvp fails, when the simulation reaches its 10 ms limit, or when either figure line is missing. In ``signoff sim signoff/motlane.toml logic --corner tt -j 1`` on the committed logic it gives 2300 checks with ``failures = 0`` and ``unknown_outputs = 0``, in under 0.1 s of CPU including both compiles. The planted fault, tests/faults/range_check_polarity.patch, reads cmp with the polarity of code 0 at code 31 as well, and gives ``failures = 30``: good parts at code 31 rejected, parts beyond it and the 30% high iref passed. Its ``make all`` build takes about 5 s from an empty build folder.

Comparator model without delay
   The settling delay was first a module parameter of realtime type with the default 800ns. Icarus 13 reads a time literal as a parameter's default as zero, so the comparator answered at once and a model with 1.2 us of settling still passed. The delay is a localparam, and with 1.2 us the bench now reports 212 failed checks of 2300.

Logic flow
----------

trim_sar goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform ihp-sg13g2) by flow/flow.py, which is the flow bench of signoff/motlane.toml and ``make flow``. The flow runs from synthesis through detailed routing in build/flow/trim_sar, which is emptied first so that make reuses nothing. ``--top trim_pair`` routes the two-channel logic the same way in build/flow/trim_pair, with flow/config_pair.mk and flow/constraint_pair.sdc. The routed block is then timed in one OpenROAD session for each Liberty corner (flow/timing.tcl), with wiring extracted by OpenRCX from the routes and the SDC of flow/constraint.sdc read as committed. The script prints the worst setup and hold slack over both corners and the detailed router's final violation count, and exits non-zero when a step fails or a figure, report or parasitic annotation is missing.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - Clock
     - 10 ns
     - The test clock is 1 MHz. The tighter period keeps the reports on a useful scale, and setup at 1 MHz has 990 ns more than the slack shown.
   * - Inputs
     - 2.0 ns max, 0.1 ns min, driven by sg13g2_buf_4
     - Tester inputs and cmp are driven through standard cells
   * - Outputs
     - 2.0 ns max, 0 ns min, 10 fF
     - code drives the DAC switch buffers
   * - Uncertainty
     - 0.2 ns setup, 0.05 ns hold
     -
   * - Derate
     - 0.95 early, 1.05 late, cells and nets
     - Required by the specification
   * - CORNERS
     - slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
     - The flow repairs both corners, not one
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
     - Covers the wiring scale of the final timing, which the flow does not apply
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 40%, 0.60
     - Die 104.2 um square, 48% of the core used after routing
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - Liberty's fanout limit of 8 binds the clock tree
   * - MAKE_TRACKS, FASTROUTE_TCL
     - 0.48 um in x, 0.42 um in y on Metal1 to Metal5, layer adjustment 0.3
     - The platform's tracks miss the cells' grid
   * - FILL_CELLS
     - sg13g2_fill_1 and sg13g2_fill_2, placed before detailed routing
     - No decaps. The stock flow fills after routing, where the router does not see the fillers
   * - Wiring capacitance in the final timing
     - 1.12 at slow, 0.88 at fast
     - The flow's extraction rules are nominal only, and the kit's max and min rule sets lie about 12% either side

The bench run ``signoff sim signoff/motlane.toml flow --corner tt -j 1`` at commit 6b590cf (routed layout, OpenRCX parasitics) gave the figures below. The detailed router ended with no violations in its fourth iteration (58, 19, 1, 0). The flow inserted 7 hold buffers after the clock tree, mostly on input paths, whose 0.1 ns minimum delay lies below the clock tree's latency.

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup slack (ns)
     - Hold slack (ns)
     - Limiting path
   * - slow
     - 4.050
     - 0.209
     - setup from test_en through the load mux to code[4]
   * - fast
     - 5.085
     - 0.124
     - hold from code_in[0] to code_q[0]

The bench took 86 s of CPU (76 s user, 10 s system) and 70 s of wall time on two cores, of which detailed routing took 29 s of CPU and global routing 13 s. An earlier run of the flow took 77 s of CPU.

The tree's dummy loads (clkload cells) drive no wire, so they are the only drivers without parasitics, and the script accepts no others. The stock filler step after routing then finds no room and places none.

Views for integration
---------------------

Each leaf cell in xschem/ has a symbol beside its schematic (hbt_core.sym, bias.sym, reference.sym, dac.sym and comparator.sym), so that a parent schematic can place the cell and netlist it hierarchically with the project's xschemrc. The symbols are subcircuit symbols whose pins carry the names, directions and order of the schematic's ports, which are all iopin. Supplies sit on the top edge and gnd on the bottom, and the other pins on the sides, on a 20-unit grid. The symbol's pin order is the order of the ``.subckt`` line, so the netlists of ``make netlists`` are the same with the symbols present. tests/test_symbols.py compares each symbol's pins with its schematic and netlists a generated schematic under build/symbol_check that places every symbol with a label on each pin, then checks each instance line against the ``.subckt`` line in build/xschem.

``make touchstone`` runs the sparam bench at the five corners (tt, slow_cold, slow_hot, fast_cold and fast_hot) into build/records/touchstone and writes build/touchstone/motlane_CORNER.s2p from each corner's sparam.txt with ``python3 -m motlane.touchstone``. Each file holds the driver's two-port from rf_in (port 1) to rf_out (port 2), 0.5 to 20 GHz in 25 MHz steps, as real and imaginary parts in GHz against 50 ohm, with the bias trimmed as the bench trims it. The hbt_core inside is its extracted layout (capacitance only) and the rest of the driver is schematic. Each file's comment lines name the bench, the corner and the form of hbt_core, which the converter takes from the run's netlist of cells. A corner whose sparam.txt is missing or garbled gets no file and fails the target. A row that the run misses (signoff sim judges gain_peak at every corner it is given) does not stop the target, because the tables are whole. JOBS bounds the cores of the run (default 2).

Read back with scikit-rf, the files of ``make touchstone JOBS=1`` at commit 28801f2 (extracted hbt_core) give the gain at 5.0 GHz below, equal to the sparam bench's own gain figure at each corner. The run took 244 s of CPU for the five corners on one core.

.. list-table::
   :header-rows: 1

   * - Corner
     - \|S21\| at 5.0 GHz (dB)
   * - tt
     - 11.96
   * - slow_cold
     - 11.95
   * - slow_hot
     - 10.10
   * - fast_cold
     - 13.16
   * - fast_hot
     - 11.55

Behavioural model
-----------------

The model (motlane/model.py) treats the driver as a memoryless bandpass nonlinearity. A tone of amplitude A, the voltage that its available power gives across a matched 50 ohm load, leaves the output with amplitude \|G(A)\| A. The complex gain G(A) is S21 at 5.0 GHz times the single-tone AM-AM and AM-PM of the transistors, normalised to their small-signal value and interpolated by a cubic spline in A². Below the lowest single-tone level the gain runs straight in A² through the two lowest levels, so the products rise 3 dB per dB there. Two tones form the envelope x = a1 exp(-jθ) + a2 exp(jθ), the output envelope is G(\|x\|) x, and its components at exp(-3jθ) and exp(3jθ) are the third-order products. IMD3 is the larger product against the weaker tone. The remaining figures follow the specification's equations.

.. list-table::
   :header-rows: 1

   * - Figure
     - Equation
   * - OIP3 and IMD3
     - IMD3 = 2 (Pout - OIP3), with Pout the weaker tone's output power
   * - dynamic range, 1 MHz
     - DR = [2 OIP3 - 2 (10 log(kTB) + NF + G)] / 3, kTB at 290 K (-113.975 dBm)
   * - noise figure
     - F = 1 + (vn² / (4 k T Rs) - 1) T / 290 K, with vn the input-referred noise of the .noise run at the corner's temperature T
   * - output P1dB
     - output power where \|G(A)\| is 1 dB below \|S21\|

The model bench (motlane/model_bench.py, bench model) takes every parameter from motlane_core at its own corner, wired as the compression bench wires it, and writes them to model_parameters.json in its run folder. A bisection over the DAC code finds the first code whose vcc current reaches 20 mA and keeps it or the code below, whichever lies nearer, in 7 operating points in place of the compression bench's 32. It gave the same code as the search over all 32 codes at all five corners (14, 26, 21, 6 and 2 at tt, slow_cold, slow_hot, fast_cold and fast_hot). At that code an ac run gives S21 at 5.0 GHz, two .noise runs with the Sparse solver give the noise figure at 5.0 GHz with every device's contribution and its spectrum from 2 to 8 GHz, and eight single-tone transients at -30, -20, -15, -10, -6, -3, 0 and +3 dBm give G(A). Each single tone runs 12 ns at a 2 ps step and is read over its last 2 ns, which differs from the 2 ns before it by at most 0.007 dB in gain at every corner. The bench then runs two tones at -20 dBm each on the transistors for 30 ns and reads IMD3 over the last 20 ns. The parameters include no two-tone run.

The figures below come from the model bench at each corner, with the extracted hbt_core and its return inductance inside the schematics of the other blocks (``make model-sweeps`` at commit 364a12d, records runs/model_sweep_CORNER.txt). Model figures are marked as such, and the transistor IMD3 comes from the bench's own two-tone run.

.. list-table::
   :header-rows: 1

   * - Corner
     - IMD3, model (dBc)
     - IMD3, transistors (dBc)
     - Difference (dB)
     - OIP3, model (dBm)
     - Gain, model (dB)
     - P1dB, model (dBm)
     - NF, model (dB)
     - DR, model (dB)
   * - tt
     - -47.83
     - -47.96
     - 0.13
     - 15.81
     - 12.00
     - 5.27
     - 3.83
     - 75.97
   * - slow_cold
     - -46.86
     - -47.06
     - 0.20
     - 15.32
     - 12.01
     - 4.21
     - 3.29
     - 76.00
   * - slow_hot
     - -48.16
     - -48.53
     - 0.37
     - 14.29
     - 10.31
     - 3.69
     - 4.95
     - 75.34
   * - fast_cold
     - -47.11
     - -47.14
     - 0.04
     - 16.48
     - 13.04
     - 5.82
     - 3.10
     - 76.22
   * - fast_hot
     - -47.81
     - -47.96
     - 0.15
     - 15.41
     - 11.61
     - 5.12
     - 4.54
     - 75.49

The model meets the specification's 2 dB at typical with 0.13 dB, and its OIP3 of +15.8 dBm meets the stretch row's +12 dBm. Since the single tones settle 6 ns in place of 10 ns (CPU time per run), the sign-off run of the clean clone of 89457b3 reads 0.17 dB and +15.8 dBm at tt; the records above are not remade. The bench took 297 to 393 s of ngspice CPU per corner in these runs, against a budget of 6 minutes. At tt that is 14 s for the trim, ac and noise runs, 216 s for the single tones and 67 s for the two tones. The hot corners cost the most. The sweeps from -50 to -5 dBm per tone put the model's IMD3 at -35 dBc near -14 dBm per tone at tt, and are drawn with the transistor points in doc/plots/model_two_tone.png. The noise figure against frequency is in doc/plots/model_noise.png.

Poly resistors in .noise
   The kit's rppd and rsil are r3_cmc devices loaded through OSDI. The per-device contributions of the .noise run list body and end-resistance thermal noise for each of them, and the bench fails when either kind is absent or silent. At tt at 5.0 GHz the 26 rppd resistors (base resistors of array and replica, feedback and cold-end damping) give 41.6% of the output noise power and the 26 rsil resistors 0.74%. The rsil share is small because each ballast is bypassed by its 15 pF capacitor at 5.0 GHz.

Polynomial fit of the AM-AM curve
   A least-squares polynomial in A² through all eight single-tone levels put the model's IMD3 at tt 1.3 dB (fourth order) or 0.8 dB (fifth order) from the transistors in a first exploration on the same single-tone points, because the strongly compressed levels bend the fit near small signal, where the products are made. A second-order fit through the four lowest levels came within 0.3 dB but has no compression curve for the sweeps. The gain is therefore interpolated through every level, which keeps the small-signal curvature of the lowest levels and follows compression up to +3 dBm.

Window of the two-tone run
   A 50 ns two-tone run at tt gave -47.58 dBc over 10 to 30 ns and -47.59 dBc over 30 to 50 ns in the first exploration, so one 20 ns window after 10 ns of settling is kept. ``make model-window`` repeats the comparison with the bench itself (runs/model_window_tt.txt, commit 8b82910), in which the window from 30 to 50 ns reads 0.009 dB from the one before it. Halves of a window cannot be compared, since 10 ns holds 49.5 and 50.5 periods of the tones. Their mean vcc currents then differ by 0.36% through the RF ripple alone.

Bench bring-up
   The first bisection stopped on a missing vector, because ngspice keeps a vector that is first assigned after an analysis in that analysis's plot, which destroy removes. The vectors of the search are now made before the first analysis. A .noise run over a span leaves its integrated-noise plot current, so each noise plot is selected by name before it is written.

Planted faults
--------------

Five [[fault]] entries of signoff/motlane.toml and hbt_core.toml, and one of signoff/pair.toml, apply a patch from tests/faults to a copy of the project, and the sign-off run must see each one fail its row.

.. list-table::
   :header-rows: 1

   * - Patch
     - Slip
     - Row that catches it
   * - follower_tail_width.patch
     - the follower's tail sink ten times too wide in bias.sch
     - power
   * - feedback_resistor_length.patch
     - the feedback resistor drawn with l=0.5u for l=5u in the RF path
     - gain, at every corner
   * - ballast_strap_short.patch
     - a Metal2 strap over one array cell's ballast that joins its emitter to ground, in layout/hbt_core.tcl
     - LVS of signoff/hbt_core.toml
   * - range_check_polarity.patch
     - the check at code 31 taking the polarity of the check at code 0 in trim_sar
     - logic_bench
   * - start_up_switch_polarity.patch
     - the start-up resistor's switch in reference.sch gated from the wrong side of the power-down level shifter
     - wake, at slow_cold
   * - pair_code_bus_reversed.patch
     - channel B's code bus in reverse order in the pair's analog
     - channel_balance (signoff/pair.toml)

Start-up switch on the wrong side of the shifter
   With the switch's gate on the node that is high when awake, the start-up resistor is open while the channel runs and closed, with its 5.5 uA, while it sleeps. An operating point still finds the running reference, so only a wake from a sleep reached by a transient sees the slip. At slow_cold the PTAT cell then stays at zero current and the core is not back within the 10 us of the run (wake 10 us), while at tt and slow_hot the leakage of the lifted line restarts it without help (2.2 and 2.8 us), and the sleep current rises to 1.9 to 2.9 uA, under its row (``signoff sim signoff/motlane.toml powerdown --corner tt,slow_cold,slow_hot`` on a patched copy of commit da283fc, extracted hbt_core). The fault is caught by the wake row at slow_cold.

Feedback resistor with width and length swapped
   The first slip tried for the second circuit fault, rfb drawn with w=5.65u l=4u, took only 0.8 dB of gain (11.17 dB at tt and 9.43 dB at slow_hot, from `signoff sim signoff/motlane.toml sparam --corner tt,slow_hot` on a patched copy, extracted hbt_core), so no binding row saw it. A slipped decimal point in the length is the planted fault. With the feedback at l = 5 um (l=0.5u for l=5u) it takes 5.1 to 6.6 dB at every corner, down to 5.06 dB at fast_hot (``signoff sim signoff/motlane.toml sparam`` at the five corners on a patched copy of commit c3789a6, extracted hbt_core).

Patched copy left unpatched
   ``make fault-model`` first applied the patch with git apply inside build/, which lies in this repository, and git apply skipped the paths there without an error, so both runs simulated the committed tree. The target now applies the patch with patch and fails when the copy's rf_path.spice equals the tree's.

The feedback-resistor fault also moves the behavioural model, as ``make fault-model`` records in runs/fault_feedback_model.txt (model bench at tt on the tree of commit 364a12d and on a patched copy, extracted hbt_core). The model's gain falls from 12.00 to 6.26 dB, its IMD3 at -20 dBm per tone from -47.83 to -56.44 dBc, its OIP3 from 15.81 to 14.44 dBm and its noise figure rises from 3.83 to 7.39 dB. Model and transistors move together, so model_imd3 stays met (0.01 dB), and the gain row catches the fault at every corner.

