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

ngspice FFT read IMD3 wrong
   The fft command gave -16 dBc scaling one to one with drive, an artefact of its window. The tone amplitudes are taken by a single-bin DFT over whole periods (motlane.measure).

Bias network
------------

PTAT pair mismatch above budget
   Eight unit diodes against 64 at equal currents give about 1.8% sigma of s from area mismatch alone. The two sides run at a 4 to 1 current ratio (VT ln 32 across the rsil), which brings it to about 1.1%. The pre-trim spread in the dac bench, which also holds the array-to-replica mismatch, is 0.84 to 1.14% sigma across the corners.

DAC switching disturbed the reference
   A one-LSB step overshot by 45% with a 2 us tail, because the DAC sources' gate-drain capacitance kicked the shared PMOS gate, which recovers slowly through the reference loop. The DAC has its own 100 uA PMOS diode fed from the NMOS mirror, and start-up fell from 4.3 to 2.5 us.

Operating point failure at slow_hot in one mismatch sample
   Sample 6 at code 17 gave NaN. The dac and loops benches give .nodeset starting guesses for the bias loop. The same guesses broke the uic transient of the startup bench, which does without them.

Comparator and logic
--------------------

Logic never reset
   rst_n held low from time zero gives Icarus no falling edge, so trim_sar stayed unknown. The benches clock during reset.

Double clocking through the input bridge
   An adc_bridge with a band passes 0 to x and x to 1 as two rising edges. The bridges use one threshold at 0.6 V.

Comparator too slow, with 0.17% systematic offset
   The first stage's output saturated and a 0.1 uA overdrive took 0.83 us. A 100 kohm rhigh across the first-stage load, a matched second stage and a larger tail fixed both. The half-LSB decision after an opposite 7-LSB step now takes 0.34 to 0.44 us.

Search started before the bias network had settled
   With the full bias network the core was still near 18 mA at the first decision, so the MSB went the wrong way (code 16, +3.1% at tt). The search starts at 4.25 us, after start-up.

ngspice failures that exit 0
   ngspice goes on when the vvp cannot be opened or a vector is missing. motlane.sim treats both as errors.

Good part at code 31 rejected
   The half-LSB cell could only sink from the sense node, so the only comparison left at code 31 repeated the fifth decision, and out_of_range rose whenever every bit was kept. The DAC now has a second sg13_hv switch (MHI) that moves the sink onto the iref node, whose comparator diode matches the sense diode, while trim_sar's registered iref_side is high. A series switch (MHWS) opens the sense path at the same time, its gate pulled to vbias by 5 uA and down by iref_side like the bit switches. The dac bench at tt (two samples, schematic) gives 0.640 to 0.710% of target for the steered sink against 0.640 to 0.711% on the sense side, with 2e-9% left through the open sense path.

Sense copy reads high, so the search nearly truncates
   At tt without mismatch the sense copy is 0.36 to 0.63% above a 25th of the replica current across the codes, while the half LSB is 0.57 to 0.88% of the sense current, so most of the rounding is lost and the two cancel at code 31. A reference of 62.0 uA, for which code 31 lies closest, ended at code 30 with the replica 0.98 LSB below its target. The sense copy's sources (MSN and the DAC's sense shares) drive the sense diode at 1.22 to 1.37 V, while the replica sources drive the rep node at 1.90 to 2.00 V, and channel-length modulation at l = 4 um gives the difference. The trim_rounding row misses by 0.02 LSB at tt sample 5 (`signoff sim signoff/motlane.toml trim --corner tt,fast_hot,slow_cold -j 2`, schematic). The fix is open: the sense copy's drains must sit at the rep node's voltage, by a cascode in the sense path or a matched level shift under both comparator diodes.

Driver bench
------------

Operating point with every node held diverged
   The two-tone run starts from the final node voltages of the coarse settle run through .ic. With the base feed and the nodes tied to it through the shunt coil held, ngspice's operating point went to NaN in the HBTs' thermal limiting. Only the inner nodes of the bias network, the core and the comparator are held, which are the slow states. The bench fails when the core current before the tones differs by more than 1% of target from the current at the end of the search.

Logic not found from a folder with capitals in its path
   The first clean-clone run failed because ngspice folds the case of model parameters, so the absolute path of the vvp in the d_cosim model no longer named a file. The model names trim_sar.vvp relative to the simulation folder, and the command benches copy it there. The decks that use only motlane_core no longer load the logic.

Settle run too short
   A 4 us settle run ended inside the bias network's start-up. It runs 7 us.

CPU time per run at tt
----------------------

Measured on this machine (8 cores, schematic, one thread per ngspice run). The driver, trim and compression figures come from the sign-off run of commit a82c340, in which all eight cores were busy, and the others from single runs of each bench at tt. The budget is the architecture's.

.. list-table::
   :header-rows: 1

   * - Bench
     - Timepoints
     - CPU
     - Budget
   * - sparam
     - 33 operating points, 781 frequencies
     - 3 s
     - 30 s
   * - driver
     - search 13,345 at 1 ns (67 s), settle run of 7 us at 1 ns (73 s), tones 28,210 at 2 ps (117 s)
     - 4.3 min
     - 3 min
   * - compression
     - 11 transients of at least 11,000 points at 2 ps
     - 6.7 min (wall time of the run)
     - 4 min
   * - trim
     - 13,350 at a 1 ns step over 10.5 us
     - 65 s (45 to 53 s on a quiet machine)
     - 30 s
   * - dac
     - 34 operating points
     - 7 to 15 s
     - 20 s
   * - power
     - 918
     - 3 s
     - 30 s
   * - loops
     - 4 AC runs of 71 points
     - 2.4 s
     - 20 s
   * - startup
     - 1,718 and 1,781
     - 10 s
     - 60 s

The trim and driver benches are over their budgets because 4 us of each search go to the bias network's start-up before the first decision, and the driver adds its 7 us settle run. The compression bench is over its budget because each of its transients costs about 35 s with the whole bias network in the circuit. The whole sign-off run took 18 minutes of wall time on 8 cores, inside the 30 minutes that CI aims at.
