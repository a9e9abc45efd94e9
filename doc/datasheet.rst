Motlane datasheet
=================

Motlane is a single-stage 5 GHz transmit driver of 16 ballasted npn13G2 cells in common emitter, with a replica bias that is trimmed in test mode against a 50 uA reference from the tester. The array and its replica are drawn as one common-centroid core (hbt_core), and every figure below comes from the extracted hbt_core inside the schematics of the bias network, the comparator and the RF path, unless it says otherwise. The figures are those of the sign-off run ``signoff run signoff/motlane.toml`` that ``.ci/run`` made on a clean clone of commit b92fdef on 2026-12-24, whose figures equal those of the clean clone of e9f93d4. The worst case of every row over the corners and mismatch samples is in the results table of the README.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - collector and logic supply (vcc)
     - 1.14 to 1.26 V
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

Trim sequence for production test
---------------------------------

1. Raise both rails in either order and wait 5 us for the bias network to start.
2. Drive iref with 50 uA and run clk at 1 MHz, then raise test_en. The search makes one decision per clock period, MSB first, and rounds to the nearest code.
3. After five decisions (six where the search ends at code 0 or 31, which makes one more comparison there), read code[4:0], done and out_of_range. A part with out_of_range high, or done low, fails.
4. Store the code. In mission mode, apply it on code_in with load high, and give one rising clk edge to store it, after which clk may stop.

Typical performance
-------------------

At tt (1.2 V, 3.3 V, 27 C), after the on-chip search.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - transducer gain at 5.0 GHz
     - 11.96 dB
   * - frequency of peak \|S21\|
     - 4.93 GHz
   * - S11 and S22 at 5.0 GHz
     - -8.4 dB and -10.8 dB
   * - least Rollett K, 0.5 to 20 GHz
     - 1.68
   * - IMD3, two tones at 4.95 and 5.05 GHz, -20 dBm available each
     - -47.6 dBc
   * - output P1dB at 5.0 GHz
     - +5.1 dBm
   * - PAE at P1dB, collector rail
     - 11.1%
   * - peak Vce of any HBT at P1dB drive
     - 1.30 V
   * - core current after the search, error from 20 mA
     - +0.22% (code 14)
   * - quiescent power, both rails, mission mode
     - 31.0 mW
   * - bias loop phase margin
     - 65.8 degrees
   * - start-up, either rail first
     - 2.6 us
   * - vcc pin current with vbias up and vcc at 0 V
     - 4 nA

Worst case over the corners
---------------------------

Over tt, slow_cold, slow_hot, fast_cold and fast_hot, with eight mismatch samples for the trim rows, in the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst case
     - Where
   * - transducer gain at 5.0 GHz
     - 10.10 dB
     - slow_hot
   * - least Rollett K and largest \|Delta\|
     - 1.47 and 0.84
     - fast_cold
   * - output P1dB
     - +3.5 dBm
     - slow_hot
   * - peak Vce at P1dB drive
     - 1.41 V
     - fast_cold
   * - IMD3 at -20 dBm per tone
     - -46.1 dBc over four corners; the driver bench stopped at slow_cold on its own settled-state check (design notes), so slow_cold has no figure
     - fast_cold
   * - core current after the trim procedure
     - -1.5% to +3.1%
     - slow_hot, sample 7
   * - quiescent power, both rails, at the crossing of fast and hot devices with vcc at 1.14 V (runs/crossings.txt, commit 581a75b)
     - 34.8 mW
     - fast_hot_low_supply
   * - start-up
     - 3.5 us
     - slow_hot

Curves
------

The plots of measured data are made by ``python3 -m motlane.plots RUN/spec doc/plots`` from the run folders of that sign-off run, and the layout by layout/plot.py from build/layout/hbt_core.gds.

.. figure:: plots/sparam.png

   Small-signal \|S21\| and Rollett K at the five corners, each after its own bias trim (sparam bench, extracted core).

.. figure:: plots/compression.png

   Output power against available input power at 5.0 GHz at the five corners (compression bench, extracted core).

.. figure:: plots/two_tone.png

   Output spectrum at tt with two tones at -20 dBm available each, over the last two 20 ns windows of the driver bench's mission-mode run (extracted core).

.. figure:: plots/hbt_core.png

   The drawn hbt_core: 16 array cells in a 4 x 4 grid, split by the channel that holds the replica group and its ground return at the centroid.
