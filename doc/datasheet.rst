Motlane datasheet
=================

Motlane is a single-stage 5 GHz transmit driver of 16 ballasted npn13G2 cells in common emitter, with a replica bias that is trimmed in test mode against a 50 uA reference from the tester. The figures below are schematic simulations (no block is drawn yet) from the sign-off run of commit a82c340 on 2026-12-23, made by `.ci/run` on a clean clone. The worst case of every row over the corners is in the results table of the README.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - collector and logic supply (vcc)
     - 1.14 to 1.26 V
   * - bias rail (vbias)
     - 3.0 to 3.6 V
   * - temperature
     - -40 to 125 C
   * - source and load
     - 50 ohm
   * - reference current (iref, test mode)
     - 50 uA into the pin

Typical performance
-------------------

At tt (1.2 V, 3.3 V, 27 C), after the on-chip search, with the kit's typical models.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - transducer gain at 5.0 GHz
     - 11.7 dB
   * - least Rollett K, 0.5 to 20 GHz
     - 1.54
   * - IMD3, two tones at 4.95 and 5.05 GHz, -20 dBm available each
     - -51.9 dBc
   * - output P1dB at 5.0 GHz
     - +6.8 dBm
   * - PAE at P1dB, collector rail
     - 16.0%
   * - peak Vce of any HBT at P1dB drive
     - 1.41 V
   * - core current after the search, error from 20 mA
     - +0.20% (code 14)
   * - quiescent power, both rails, mission mode
     - 31.0 mW
   * - bias loop phase margin
     - 59 degrees
   * - start-up, either rail first
     - 2.5 us

Curves
------

The plots are made by ``python3 -m motlane.plots RUN/spec doc/plots`` from the run folders of that sign-off run.

.. figure:: plots/sparam.png

   Small-signal |S21| and Rollett K at the five corners, each after its own bias trim (sparam bench).

.. figure:: plots/compression.png

   Output power against available input power at 5.0 GHz at the five corners (compression bench).

.. figure:: plots/two_tone.png

   Output spectrum at tt with two tones at -20 dBm available each, over the last two 20 ns windows of the driver bench's mission-mode run.

Trim
----

The test-mode search takes five decisions at one per period of the 1 MHz clock, after a 4 us wait for the bias network to start. Where it ends at code 0, one more comparison is made there. The stored code is then applied in mission mode through code_in and load. While load is high, code_in reaches the DAC directly, and one rising clk edge with load high stores it, after which clk may stop.
