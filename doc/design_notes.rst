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

vcc pin fed from vbias with vcc at 0 V
   With vbias up and vcc at 0 V the cascode was off, the replica loop drove out to the top and the follower put the array bases near 1.2 V, so the base-collector junctions fed 6.4 mA into the vcc pin at slow_cold (8.9 mA at tt, 11 mA at fast_hot). The cascode gate's own 12.5 uA also flowed into vcc through MGD. When vcc returned, the core overshot to 30.7 mA with 1 us ramps and 112 mA with 10 ns ramps, against 17.0 mA. sg13_hv NMOS clamps now hold out, feed and cgate at ground. Their gate (hold) comes from vbias through a ratioed vcc detector (MPU against MND, which trips at vcc 0.6 to 0.8 V) and two inverters, so the clamps are on whenever vbias is up without vcc. The vcc pin then carries about 5 nA at every corner, and vbias about 1.26 mA (slow_cold, mostly MF into the out clamp) in place of 9.4 mA. In mission mode only the 1.25 uA of MPU is added. These figures come from the startup bench on the schematic, recorded in runs/ with the commands that made them, except the vbias current, which comes from a copy of that deck at slow_cold that also saved i(vvbias).

Core overshoot when the clamps let go
   Released at once, out slewed from ground at 21 V/us (MF and the DAC into the 60 pF of CC), faster than the loop could follow through the follower's output pole, and its swing kicked pg through the gate-drain capacitance of MF. The core overshot by 4.2% (slow_hot) to 11.2% (fast_cold) with vbias first, then dipped about 7% and took 2 us to recover. A slower fall of hold alone brought slow_cold only from 6.8% to 5.7%, because MKO hands over within a few hundred millivolts of its gate. A capacitor from hold to out, for a Miller ramp, forced out up past its target until MKO was off, and the core reached 105 mA. The fix is a second clamp on out, MKS, which mirrors a diode (MSD) fed with 25 uA while vcc is absent. When vcc appears the feed stops, the diode discharges its 20 pF (CS), and MKS lets go of out over about 1 us, so the loop stays closed while the replica current takes over. MSR then pulls the diode's node to ground to end its subthreshold tail. The peak core current now equals the normal current at all five corners with 1 us ramps, and at slow_cold with 10 ns ramps. Start-up is 1.95 to 3.55 us (1.90 to 3.44 us before).

Unclamped design stalled the startup bench at fast_cold
   The transient that switches vcc off under vbias ran for more than 13 minutes at fast_cold on the unclamped bias and was stopped, while the other corners took about 30 s. With the clamps the same run takes about as long as the others.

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
