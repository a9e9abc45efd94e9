Motlane datasheet
=================

Motlane is a single-stage 5 GHz transmit driver of 16 ballasted npn13G2 cells in common emitter, with a replica bias that is trimmed in test mode against a 50 uA reference from the tester. The array and its replica are drawn as one common-centroid core (hbt_core).

Each figure names its source. Extracted figures come from transistor-level benches that simulate the extracted hbt_core (capacitance only) inside the schematics of the bias network, the comparator and the RF path. Model figures come from the behavioural model (motlane/model.py), whose parameters the model bench takes from block simulations of the same circuit at the same corner. Unless a row says otherwise, the figures of Typical performance and Worst case over the corners are those of the sign-off run ``signoff run signoff/motlane.toml`` that ``.ci/run`` made on a clean clone of commit 89457b3 on 2026-12-25, which ended in SIGNOFF PASS, before power-down was added and the channel was given its own gate lines. The worst case of every row in the clean-clone CI run of commit 6a452c2, with power-down, is in the results table of the README. It moved the quiescent power at tt from 30.9 to 31.5 mW, and the other rows by little (gain at slow_hot 10.311 to 10.315 dB, IMD3 at slow_cold -47.06 to -47.11 dBc, P1dB at slow_hot 3.58 to 3.59 dBm).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - collector and logic supply (vcc)
     - 1.14 to 1.26 V, decoupled to gnd at the macro's pin: one channel carries no decoupling of its own on vcc. The output choke returns to this pin, and every figure of one channel is taken with an ideal supply there. A bond wire to the pin with no decoupling at it becomes part of the output match and can take Rollett K below 1.
   * - bias rail (vbias)
     - 3.0 to 3.6 V, either rail first, and vcc may be switched off while vbias stays up
   * - temperature
     - -40 to 125 C
   * - source and load
     - 50 ohm
   * - reference current (iref, test mode)
     - 50 uA into the pin

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - rf_in, rf_out
     - RF
     - 50 ohm input and output, AC coupled
   * - vcc, vbias, gnd
     - supply
     - collector and logic supply, bias rail, ground and substrate
   * - iref
     - input
     - reference current from the tester, used in test mode
   * - test_en, clk, rst_n
     - input
     - test mode (the search starts on its rising edge), 1 MHz test clock, asynchronous reset to code 14
   * - code_in[4:0], load
     - input
     - stored code, applied while load is high and stored on a rising clk edge
   * - code[4:0], done, out_of_range
     - output
     - trim code, search finished, target outside the DAC's range
   * - pd
     - input
     - power-down in mission mode, active high, code kept; ignored while test_en is high

Trim sequence for production test
---------------------------------

1. Raise both rails in either order with pd low, and wait 5 us for the bias network to start. pd must stay low from at least 5 us before test_en rises until the code is read, because a search that starts while the bias is still waking decides on an unsettled current (pd is ignored while test_en is high, so a pd that rises during the search has no effect).
2. Drive iref with 50 uA and run clk at 1 MHz, then raise test_en. The search makes one decision per clock period, MSB first, and rounds to the nearest code.
3. After five decisions (six where the search ends at code 0 or 31, which makes one more comparison there), read code[4:0], done and out_of_range, and measure the vcc current. The part passes when done is high and the vcc current lies within 5% of 400 x iref (20 mA at 50 uA). out_of_range is logged beside the verdict, because a part whose right code is 0 or 31 can raise it and still meet the 5%.
4. Store the code. In mission mode, apply it on code_in with load high, and give one rising clk edge to store it, after which clk may stop.

Typical performance
-------------------

At tt (1.2 V, 3.3 V, 27 C), after the on-chip search.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - transducer gain at 5.0 GHz
     - 12.00 dB
     - extracted
   * - frequency of peak \|S21\|
     - 4.95 GHz
     - extracted
   * - S11 and S22 at 5.0 GHz
     - -9.6 dB and -10.9 dB
     - extracted
   * - least Rollett K, 0.5 to 20 GHz, coils with fixed loss and with Q = 15 at every frequency
     - 1.82 and 1.77
     - extracted
   * - IMD3, two tones at 4.95 and 5.05 GHz, -20 dBm available each
     - -48.0 dBc
     - extracted, driver bench
   * - output power per tone at -20 dBm available
     - -8.1 dBm
     - extracted, driver bench
   * - OIP3
     - +15.8 dBm
     - model
   * - IMD3 at -20 dBm per tone, model against transistors
     - -47.79 dBc against -47.96 dBc (0.17 dB)
     - model and extracted, model bench
   * - noise figure at 5.0 GHz
     - 3.83 dB
     - model, from .noise
   * - dynamic range, 1 MHz bandwidth
     - 76.0 dB
     - model
   * - output P1dB at 5.0 GHz
     - +5.16 dBm (model +5.24 dBm)
     - extracted
   * - PAE at P1dB, collector rail
     - 11.3%
     - extracted
   * - peak Vce of any HBT at P1dB drive
     - 1.30 V
     - extracted
   * - core current after the search, error from 400 x iref (20 mA)
     - +0.33% (code 14)
     - extracted, driver bench, clean-clone CI run of commit a3193b4
   * - quiescent power, both rails, mission mode
     - 30.9 mW
     - extracted
   * - bias loop phase margin
     - 64.9 degrees
     - extracted
   * - start-up, either rail first
     - 2.6 us
     - extracted
   * - current into the vcc pin with vbias up and vcc at 0 V
     - -0.5 nA (out of the pin)
     - extracted

Worst case over the corners
---------------------------

Over tt, slow_cold, slow_hot, fast_cold and fast_hot, with eight mismatch samples for the trim rows. The transistor-level figures come from the sign-off run, and the model's from its sweep records.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst case
     - Where
     - Source
   * - transducer gain at 5.0 GHz
     - 10.31 dB
     - slow_hot
     - extracted
   * - least Rollett K and largest \|Delta\|, coils with fixed loss
     - 1.61 and 0.77
     - fast_hot and fast_cold
     - extracted
   * - least Rollett K and largest \|Delta\|, coils with Q = 15 at every frequency
     - 1.44 and 0.86
     - fast_cold
     - extracted
   * - IMD3 at -20 dBm per tone
     - -47.1 dBc
     - slow_cold
     - extracted
   * - OIP3
     - +14.3 dBm
     - slow_hot
     - model, runs/model_sweep_slow_hot.txt (make model-sweeps, commit 364a12d)
   * - noise figure at 5.0 GHz
     - 4.95 dB
     - slow_hot
     - model, same record
   * - dynamic range, 1 MHz bandwidth
     - 75.3 dB
     - slow_hot
     - model, same record
   * - model IMD3 against the transistors
     - 0.37 dB
     - slow_hot
     - model and extracted, same record
   * - output P1dB
     - +3.58 dBm
     - slow_hot
     - extracted
   * - peak Vce at P1dB drive
     - 1.42 V
     - fast_cold
     - extracted
   * - core current after the on-chip search
     - +1.08%
     - fast_hot
     - extracted
   * - core current after the trim procedure, eight samples a corner
     - -2.4% to +1.4%
     - fast_hot, sample 2
     - extracted
   * - largest step between adjacent codes
     - 1.83% of target
     - fast_hot, sample 6
     - extracted
   * - margin of the trim range
     - 1.12% of target
     - slow_cold, sample 2
     - extracted
   * - quiescent power, both rails, at the crossing of fast and hot devices with vcc at 1.14 V
     - 34.8 mW
     - fast_hot_low_supply
     - extracted, ``signoff sim signoff/records/crossings.toml power --corner fast_hot_low_supply`` at commit 364a12d
   * - bias loop phase margin
     - 63.4 degrees
     - fast_cold
     - extracted
   * - start-up
     - 3.5 us
     - slow_hot
     - extracted

Trim logic
----------

trim_sar passes its self-checking Icarus testbench (2495 checks, no failure) and the reset test (no unknown output). It makes the analog's power-down signal sleep from pd and test_en without a clock, low whenever test_en is high. Through the kit's stock OpenROAD flow it routes with no violation on a 104 um square, with 3.99 ns of setup slack and 0.133 ns of hold slack at the slow and fast corners with a 5% derate and a 10 ns clock, against the 1 us test clock. trim_pair, the pair's two trim_sar instances and their sequencer, passes its own testbench (12628 checks, no failure) and reset test, and routes with no violation on about 134 um square, with 3.69 ns of setup and 0.107 ns of hold slack (clean-clone CI run of 6a452c2).

Power-down
----------

pd puts the channel to sleep in mission mode and keeps its code. The reference, the DAC, the replica source and the follower's tail are off, the clamps hold the follower's gate, the base feed and the cascode gate at ground, and the reference's start-up resistor is opened. On wake the reference restarts through its start-up, and the clamps are held by a timer that runs from the channel's returning gate line and are then released through the soft clamp. A channel woken 5 us before it transmits is within 1% of its current, which is within about 0.05 dB of its settled gain.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Where
   * - both rails' current in sleep
     - at most 10 uA
     - 0.74 uA
     - fast_hot
   * - pd falling to the core within 1% of its normal current
     - at most 5 us
     - 2.87 us
     - slow_hot
   * - core overshoot after pd falls
     - at most 5%
     - 0.053%
     - slow_cold
   * - core rise for a few nanoseconds as pd rises
     - none
     - 1.05%
     - fast_cold

The figures are the worst over the five corners in the sign-off run of the clean-clone CI run of commit 6a452c2 (powerdown bench, extracted). The pair's figures are in Motlane pair below.

.. figure:: plots/powerdown_wake.png

   Core current through a sleep from 1 to 7 us and the wake after it, at the corner of the slowest wake, with the band of 1% about the normal current (powerdown bench, extracted core, the clean-clone CI run of commit 6a452c2).

Drawn core and integration
--------------------------

hbt_core, the array and its replica, is drawn and extracted (capacitance only). It measures about 580 um x 676 um (0.392 mm2, the area that its sign-off reports), with the collector pin at the bottom centre, the base pin at the top centre and ground pins of TopMetal2 along all four edges. The array's emitter centroid and the replica's coincide to within 0.001 um, as ``make layout`` reads them from the GDS. The shared emitter return of the core's ground plane is estimated at 6.1 pH from the drawn plane and is included in every RF figure here. Inductance between the core's ground pins and the package ground adds to it, and each 6 pH costs about 0.15 dB of gain at slow_hot (runs/return_inductance.txt), so all four edges must be joined to a ground of low inductance.

Motlane pair
------------

Motlane pair holds two driver channels, A and B, on one reference, one comparator and one trim logic (trim_pair), with its own RF ports and ground for each channel. Both channels are searched against the same iref after one rising edge of test_en, A first, and done rises after both. Unless a row says otherwise, the figures come from the sign-off run ``signoff run signoff/pair.toml`` of the same clean-clone run (b41de47), with the extracted hbt_core in both channels and the other blocks schematic. The benches reach vcc and vbias through 1 nH and 0.2 ohm, and each channel ground reaches the board through 20 pH and 10 milliohm, with the two joined on chip through 0.1 ohm and 0.3 nH.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - rf_in_a, rf_out_a, rf_in_b, rf_out_b
     - RF
     - 50 ohm inputs and outputs of the two channels, AC coupled
   * - vcc, vbias
     - supply
     - shared by both channels, 203 pF and 51 pF of MIM decoupling on chip
   * - gnd_a, gnd_b
     - supply
     - each channel's core, RF path and RF port returns, on their own pins and downbonds
   * - gnd
     - supply
     - reference, comparator and logic ground, and substrate
   * - iref, test_en, clk, rst_n
     - input
     - as for one channel, one search of both channels, A then B
   * - code_in_a[4:0], code_in_b[4:0], load
     - input
     - stored codes, applied while load is high
   * - code_a[4:0], code_b[4:0], done, out_of_range_a, out_of_range_b
     - output
     - held codes, both searches finished, each channel's range flag
   * - pd_a, pd_b
     - input
     - power-down of each channel in mission mode, as pd of one channel; the shared reference sleeps only while both are high

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Where
     - Source
   * - gain difference between the channels, 5.0 GHz, after trim
     - at most 0.2 dB (plan)
     - 0.333 dB, missed
     - slow_cold sample 7
     - extracted, 8 samples a corner
   * - S21 phase difference between the channels
     - at most 2 degree
     - 1.07 degree
     - fast_hot sample 7
     - extracted, 8 samples a corner
   * - input isolation (other output below own output)
     - at least 30 dB
     - 53.3 dB
     - fast_hot
     - extracted
   * - output isolation (output to output)
     - at least 30 dB
     - 56.8 dB
     - slow_hot
     - extracted
   * - core current of each channel after the pair's search, against 400 x iref
     - within 5%
     - +1.11%
     - fast_hot
     - extracted, tt, slow_cold, fast_hot
   * - quiescent power of the pair, both rails
     - at most 72 mW
     - 62.1 mW
     - tt
     - extracted
   * - IMD3 of each channel with two tones into both at once, -20 dBm available each
     - none
     - -47.1 dBc
     - slow_cold
     - extracted, runs/pair_corners.txt, four corners (the bench fails at slow_hot)
   * - gain and phase slope against core current
     - none
     - 0.0255 dB and 0.0333 degree per percent
     - slow_hot
     - extracted, runs/pair_slope.txt
   * - running channel's core current while the other channel sleeps, wakes and sleeps again
     - within 1%
     - 0.38%
     - slow_cold
     - extracted, every corner
   * - both rails' current with both channels and the reference asleep
     - at most 10 uA
     - 1.52 uA
     - fast_hot
     - extracted, every corner
   * - pd falling to the core within 1% of its normal current, either channel alone or both
     - at most 5 us
     - 2.92 us
     - slow_hot
     - extracted, every corner

The rows down to the slope come from the run of b41de47 and the three power-down rows from the clean-clone CI run of c039313, in which the power-down devices changed the mismatch draws and the gain difference was 0.255 dB at most (tt sample 1, 9 of 40 samples over 0.2 dB) and the phase difference 0.91 degree. The gain difference between the channels is set by the area draws of each channel's 16 array cells, which move the collector-base capacitance at equal current, and not by the trimmed currents, which differ by at most 2.7% between the channels. It misses the 0.2 dB of the plan in 14 of the 40 samples and stands in signoff/pending.

Trim sequence of the pair
   As for one channel, with both channels' codes read after done rises: drive iref, run clk at 1 MHz and raise test_en. A is searched first with its sense copy at the comparator, B after it. done rises at the 14th rising clk edge after test_en rises, counting the edge that starts the search, and one edge later for each channel that makes the extra comparison at code 0 or 31 (at most the 16th). A fall of test_en during either search leaves done low. Both channels pass when done is high, both out_of_range flags are logged, and each channel's vcc current lies within 5% of 400 x iref. Store both codes and apply them on code_in_a and code_in_b with load high.

Views
-----

Each leaf cell has an xschem symbol beside its schematic in xschem/. ``make touchstone`` writes the S-parameters of the whole driver at every corner, from the sparam bench with the extracted hbt_core, as build/touchstone/motlane_CORNER.s2p.

Curves
------

The plots of the sign-off run are made by ``python3 -m motlane.plots RUN/spec doc/plots`` from its run folders, the pair's by ``python3 -m motlane.plots pair RUN/spec doc/plots`` from the pair's, the model's by ``make model-plots`` from the sweep records, and the layout by layout/plot.py from build/layout/hbt_core.gds.

.. figure:: plots/sparam.png

   \|S21\|, S11 and S22 (dashed), and Rollett K at the five corners, each after its own bias trim (sparam bench, extracted).

.. figure:: plots/compression.png

   Output power against available input power at 5.0 GHz at the five corners (compression bench, extracted).

.. figure:: plots/two_tone.png

   Output spectrum at tt with two tones at -20 dBm available each, over the last two 20 ns windows of the driver bench's mission-mode run (extracted).

.. figure:: plots/model_two_tone.png

   IMD3 and OIP3 against available power per tone from -50 to -5 dBm at the five corners (model, runs/model_sweep_CORNER.txt), with the two-tone transistor point of the model bench at -20 dBm per tone at each corner (extracted).

.. figure:: plots/model_noise.png

   Noise figure from 2 to 8 GHz at the five corners, from .noise runs of the whole driver (model bench, extracted).

.. figure:: plots/hbt_core.png

   The drawn hbt_core: 16 array cells in a 4 x 4 grid, split by the channel that holds the replica group and its ground return at the centroid.

.. figure:: plots/pair_tracking.png

   Gain and S21 phase difference between the channels at 5.0 GHz after each channel's own search, for each of the eight mismatch samples at the five corners (tracking bench, extracted core), with the 0.2 dB and 2 degree limits dashed.

.. figure:: plots/pair_isolation.png

   Isolation at 5.0 GHz at the five corners without mismatch: one channel's output over the other's when the first channel's input is driven (input), and the wave at one output over what reaches the other output (output), both ways, with the 30 dB limit dashed (isolation bench, extracted core).
