# Motlane

Motlane is a 5 GHz SiGe HBT transmit driver macro for a radar motion sensor, on IHP SG13G2 (npn13G2 with the kit's compact model). A single common-emitter stage of 16 ballasted npn13G2 cells drives a 50 ohm load through lumped matching networks. Its quiescent bias comes from a replica of the array, and the replica current is trimmed in production by a 5-bit current DAC whose code is found by an on-chip binary search against a reference current from the tester. The trimmed bias keeps the array on its designed load line at every corner, which holds its third-order intermodulation margin over process.

```
 vbias 3.0-3.6 V                                      vcc 1.14-1.26 V
   |                                                        |
 reference --> dac --> bias (replica mirror, cascode, follower)   choke
   |            ^          |                 | feed            |
   |        code[4:0]      | rep_c, rep_b    v shunt coil      |
   |            |       +--+-----------------------------+     |
   |       trim_sar     | hbt_core: 16 array cells,      +-----+-- output match -- rf_out
   |            ^       | 8 replica instances            |
 iref --> comparator    +---------------^----------------+
            ^ sense copy                | shunt feedback, collector to base
            +-- bias        rf_in -- input match
```

## Results

Figures of the sign-off run `signoff run signoff/motlane.toml` made by `.ci/run` on a clean clone of commit c039313 on 2026-12-25, which ended in SIGNOFF PASS, as did signoff/hbt_core.toml. The clean-clone run of 6a452c2 gave the same table. The whole `.ci/run`, with signoff/pair.toml in it, took 35.1 minutes and 186.8 CPU-minutes on 8 cores, over the plan's 30 minutes and 180 CPU-minutes, which stands in signoff/pending (doc/design_notes.rst, Power-down in the CPU budget). hbt_core is drawn, and every transistor-level bench simulates its extracted netlist (capacitance only) inside the schematics of the bias network, the comparator and the RF path, with the core's shared return inductance (6.1 pH, estimated from the drawn plane) between its ground and the driver's. Rows on those benches are marked extracted core. signoff itself words every such status as on the schematic, because the other blocks stay schematic. The model rows come from the behavioural model with its parameters from the model bench at tt, the logic rows from Icarus, and the flow rows from the routed logic. Each figure is the worst value over the corners and mismatch samples that the row names.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transducer gain at 5.0 GHz between 50 ohm ports | at least 9 | 10.3146 | dB | slow_hot | 10.315 | 13.051 | met, extracted core |
| Rollett K, least value from 0.5 to 20 GHz (above 1) | at least 1 | 1.60966 |  | fast_hot | 1.6097 | 2.0335 | met, extracted core |
| Rollett \|Delta\|, greatest value from 0.5 to 20 GHz (below 1) | at most 1 | 0.775531 |  | fast_cold | 0.66808 | 0.77553 | met, extracted core |
| IMD3, tones at 4.95 and 5.05 GHz, -20 dBm available each, typical | at most -35 | -48.0206 | dBc | tt | -48.0206 | -48.0206 | met, extracted core |
| IMD3, tones at 4.95 and 5.05 GHz, -20 dBm available each | at most -35 | -47.1059 | dBc | slow_cold | -48.551 | -47.106 | met, extracted core |
| Core quiescent collector current after the on-chip search, error from target | at least -5, at most 5 | 0.65295 | % | slow_cold | -0.15605 | 0.65295 | met, extracted core |
| Output P1dB into 50 ohm at 5.0 GHz | at least 0 | 3.59265 | dBm | slow_hot | 3.5926 | 5.7729 | met, extracted core |
| Peak collector-emitter voltage of any HBT at P1dB drive | at most 1.6 | 1.41957 | V | fast_cold | 1.1046 | 1.4196 | met, extracted core |
| Core quiescent collector current after the trim procedure, error from target, each corner and mismatch sample | at least -5, at most 5 | 2.2928 | % | slow_cold sample 4 | -2.1842 | 2.2928 | met, extracted core |
| Largest step of core current between adjacent trim codes, share of target | at most 2 | 1.79755 | % | fast_hot sample 6 | 1.1899 | 1.7975 | met, extracted core |
| Margin by which the trim range brackets the target current | at least 0 | 1.12115 | % | slow_cold sample 2 | 1.1212 | 21.329 | met, extracted core |
| Total quiescent supply power, both rails, typical | at most 36 | 31.4897 | mW | tt | 31.4897 | 31.4897 | met, extracted core |
| Least phase margin of any feedback loop in the bias network | at least 45 | 63.5065 | deg | fast_cold | 63.507 | 67.374 | met, extracted core |
| Time from both rails up to core current within 5% of its final value, either rail first | at most 10 | 2.06039 | us | slow_hot | 0.69562 | 2.0604 | met, extracted core |
| Model IMD3 against the transistors at -20 dBm per tone, typical | at most 2 | 0.16766 | dB | tt | 0.16766 | 0.16766 | met, extracted core |
| Self-checking logic bench around the model, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Reset test in Icarus, outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed logic, slow and fast corners, 5% derate | at least 0 | 3.993 | ns | tt | 3.993 | 3.993 | met |
| Worst hold slack of the routed logic, slow and fast corners, 5% derate | at least 0 | 0.133 | ns | tt | 0.133 | 0.133 | met |
| Violations left after detailed routing of the logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| Margin of the trimmed replica current to half an LSB plus the comparator's 0.5% of target, each corner and mismatch sample | at least 0 | 0.212 | LSB | slow_cold sample 4 | 0.212 | 0.908 | met, extracted core |
| Current into the vcc pin with vbias up and vcc at 0 V, settled, either way of reaching that state, signed | at least -10, at most 10 | -0.000377653 | uA | tt | -0.00037765 | -4.2547e-05 | met, extracted core |
| Peak core current above its normal value while the rails come up, either rail first and after vcc returns | at most 5 | 0.774812 | % | fast_cold | 0 | 0.77481 | met, extracted core |
| Current from both rails in power-down, from a transient, sum of the vcc and vbias pins | at most 10 | 0.742973 | uA | fast_hot | 0.22881 | 0.74297 | met, extracted core |
| Time from pd falling until the core current stays within 1% of its normal value, from a sleep reached by a transient | at most 5 | 2.87237 | us | slow_hot | 1.2656 | 2.8724 | met, extracted core |
| Peak core current above its normal value after pd falls | at most 5 | 0.0529513 | % | slow_cold | 0 | 0.052951 | met, extracted core |
| Frequency of peak \|S21\|, typical | at least 4.8, at most 5.2 | 4.95 | GHz | tt | 4.95 | 4.95 | met, extracted core |
| Rollett K, least value from 0.5 to 20 GHz with every coil at Q = 15 at each frequency (above 1) | at least 1 | 1.4384 |  | fast_cold | 1.4384 | 1.9662 | met, extracted core |
| Rollett \|Delta\|, greatest value from 0.5 to 20 GHz with every coil at Q = 15 at each frequency (below 1) | at most 1 | 0.862497 |  | fast_cold | 0.7287 | 0.8625 | met, extracted core |
| Transducer gain at 5.0 GHz, design target | at least 10 | 10.3146 | dB | slow_hot | 10.315 | 13.051 | met, extracted core |
| Peak collector-emitter voltage of any HBT at P1dB drive, design target | at most 1.5 | 1.41957 | V | fast_cold | 1.1046 | 1.4196 | met, extracted core |
| Output P1dB into 50 ohm at 5.0 GHz, design target | at least 3 | 3.59265 | dBm | slow_hot | 3.5926 | 5.7729 | met, extracted core |
| IMD3, tones at 4.95 and 5.05 GHz, -20 dBm available each, design target | at most -42 | -47.1059 | dBc | slow_cold | -48.551 | -47.106 | met, extracted core |
| Total quiescent supply power, both rails, typical, design target | at most 33 | 31.4897 | mW | tt | 31.4897 | 31.4897 | met, extracted core |
| Largest change of the core current and the slow bias nodes between the two last windows at P1dB drive | at most 0.1 | 0.0388436 | % | fast_hot | 0.018843 | 0.038844 | met, extracted core |
| Largest change of the core current and the slow bias nodes between the two 20 ns windows of the two-tone run | at most 0.1 | 0.0203236 | % | fast_cold | 0.0020143 | 0.020324 | met, extracted core |

The rows after the flow's are the project's own: the trim's rounding margin, the vcc pin with vcc off and the overshoot when the rails come up (each with pd low and with the channel asleep through a vcc cycle), the current in sleep, the wake time and the overshoot after a wake, the peak of \|S21\| at tt, K and \|Delta\| with coils of Q = 15 at every frequency, the design targets over the specification (gain, peak Vce, P1dB, IMD3 and power), and the settling of the two large-signal benches. signoff/hbt_core.toml, the drawn core's own sign-off (DRC, LVS, extraction, the array's collector-base capacitance and the extracted capacitance from col and from base to ground), ended in SIGNOFF PASS in the same run. The five planted faults of the channel (the follower's tail width, the feedback resistor's length, a strap over a ballast in the layout, the polarity of the range check in trim_sar, and the start-up resistor's switch gated from the wrong side of the power-down level shifter) were each caught. signoff/pending, which CI prints, holds only rows of the pair (see Motlane pair).

## Setting up and running

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), ngspice 45 with its XSPICE code models and d_cosim, Icarus Verilog 13, xschem, Magic and KLayout with its Python module, OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow) with OpenROAD and Yosys, Python 3.11, and signoff, the project's sign-off tool. Only a SIGNOFF PASS on the last line of a `signoff run` is signed off. An OPEN verdict means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make all` | netlists the schematics, compiles the logic and draws hbt_core into build/layout/hbt_core.gds, printing the emitter centroids of the array and the replica read back from it |
| `make driver` | installs the Python packages, builds everything and runs the whole driver at typical (test-mode search, then two tones with the stored code), printing imd3_dbc and core_error_pct |
| `make test` | the same set-up, then the kit-rule script on the drawn core, the pytest tests and `signoff run` on each configuration in signoff/ (hbt_core.toml, motlane.toml and pair.toml) |
| `make long-window` | one 300 ns run of the compression bench at P1dB drive at fast_cold, recorded in runs/long_window_fast_cold.txt |
| `make mismatch-driver` | the whole driver with four fixed-seed mismatch samples at tt and at fast_hot, recorded in runs/mismatch_driver.txt |
| `make crossings` | the shortest bench of every block at the crossings of the specification's ranges (signoff/records/crossings.toml), recorded in runs/crossings.txt |
| `make logic-bench` | the self-checking Icarus testbench of trim_sar around a model of the analog, and the reset test (the logic bench) |
| `make logic-bench-pair` | the same for trim_pair, the two-channel trim logic, with one model of the analog per channel |
| `make pair-corners` | the pair bench at all five corners with two tones into both channels at once, recorded in runs/pair_corners.txt |
| `make pair-slope` | gain and phase of the pair at codes 12 to 16 at every corner, and their slope against core current, recorded in runs/pair_slope.txt |
| `make flow` | the kit's stock OpenROAD flow through detailed routing on trim_sar (the flow bench) and then on trim_pair, each in its own folder under build/flow and timed at the slow and fast corners |
| `make model-sweeps` | the model bench at each corner, then two-tone sweeps of the behavioural model from -50 to -5 dBm per tone, recorded in runs/model_sweep_CORNER.txt |
| `make model-window` | the model bench's two-tone window against a second window after it, recorded in runs/model_window_tt.txt |
| `make model-plots` | the datasheet's IMD3, OIP3 and noise-figure plots from the sweep records |
| `make fault-model` | the model bench at tt with and without the feedback-resistor fault, recorded in runs/fault_feedback_model.txt |
| `make return-inductance` | the sparam bench at tt, slow_hot and fast_cold without the core's return inductance, at its estimate and at twice that, recorded in runs/return_inductance.txt |
| `make ground-drop` | the dc ground difference between array and replica on the drawn ground metals, solved by finite differences (motlane/ground_drop.py), recorded in runs/ground_drop.txt |
| `make ft` | fT of one npn13G2 with Nx = 8 against collector current at tt (benches/ft_npn13g2.sp), recorded in runs/ft_npn13g2.txt |
| `make cap-sensitivity` | the sparam bench at slow_hot with 0.5 pF added from col and from base to ground, in a copy of the tree, recorded in runs/cap_sensitivity.txt |
| `make op-alternatives` | one operating point of the driver by each way that ngspice offers and the dac bench's code sweep in whole, half and quarter steps, at every corner, recorded in runs/op_alternatives.txt |
| `make profile` | ngspice's statistics of every transistor-level bench at tt, for a tree of commit 87cf0be and one of HEAD, recorded in runs/profile_87cf0be.txt and runs/profile_head.txt |
| `make speed-ratio` | the CPU of trim, compression, driver and dac at tt for a tree of commit 87cf0be and for this one, one after the other, and their ratio, recorded in runs/speed_ratio.txt |
| `make touchstone` | the sparam bench at every corner, written as build/touchstone/motlane_CORNER.s2p |

The record targets run outside CI, keep failures in their records, and take `JOBS=N` to bound their cores. The Python packages are numpy, scipy, scikit-rf, pytest and matplotlib from PyPI.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| rf_in | input | RF | 50 ohm input, AC coupled |
| rf_out | output | RF | 50 ohm output, AC coupled |
| vcc | supply | 1.14 to 1.26 V | collector supply and logic supply, decoupled to gnd at the macro's pin: one channel carries no decoupling of its own on vcc. The output choke returns to this pin, and every figure of one channel is taken with an ideal supply there. A bond wire to the pin with no decoupling at it becomes part of the output match and can take Rollett K below 1. |
| vbias | supply | 3.0 to 3.6 V | bias rail |
| gnd | supply | 0 V | ground and substrate |
| iref | input | analog | 50 uA reference current from the tester, sunk by the pin, used in test mode |
| test_en | input | vcc logic | test mode, the search starts on its rising edge |
| clk | input | vcc logic | test clock, 1 MHz |
| rst_n | input | vcc logic | asynchronous reset, active low, sets code 14 |
| code_in[4:0] | input | vcc logic | stored code |
| load | input | vcc logic | in mission mode, passes code_in to the DAC while high and stores it on a rising clk edge, after which clk may stop |
| code[4:0] | output | vcc logic | trim code, held after the search and outside test mode |
| done | output | vcc logic | search finished |
| out_of_range | output | vcc logic | the search ended at code 0 or 31 and one more comparison there puts the target outside the DAC's range |
| pd | input | vcc logic | power-down in mission mode, active high: reference, DAC, bias and core off, code kept; ignored while test_en is high |

## Trim

The core current is I(code) = s x 20 mA x (0.80 + 0.0145 x code), where s is the untrimmed scale of the reference, its mirrors and the DAC. The search runs MSB first at one decision per clock period. A bit is cleared when the sensed replica current, less half an LSB, exceeds iref, so the search rounds to the nearest code. The half LSB is sunk from the sense copy by a cell of the DAC, is derived from the reference and scales with s. After five decisions done rises and the code is held.

A search that went the same way at every decision ends at code 0 or 31 and makes one more comparison at that code before done rises, so a part whose right code is 0 or 31 is kept while a missing or wrong iref is rejected.

| End of search | Extra comparison, one clock period later | out_of_range when |
|---|---|---|
| every bit cleared, code 0 | sense copy less half an LSB against iref | the sense copy less half an LSB still exceeds iref |
| every bit kept, code 31 | half-LSB sink moved onto the iref diode, sense copy against iref less half an LSB | the sense copy plus half an LSB does not reach iref |

For the check at code 31, trim_sar raises iref_side from a register at the edge of the fifth decision, while the code stays at 31. In the DAC it opens the sense path of the half-LSB sink and closes a second sg13_hv switch onto iref, whose comparator diode matches the sense diode, so taking half an LSB from iref is the same as adding it to the sense copy. The comparator is sampled at the next rising edge, where done and out_of_range rise and iref_side falls again. iref_side is low in mission mode and at every other time, and a fall of test_en during the check clears it at the next clock edge.

The trim procedure (motlane/trim.py) reads code, done, out_of_range and the vcc pin current after the search, as a tester would. It passes the part when done is high, iref_side has fallen and the core current lies within 5% of 400 x iref, and it reports out_of_range beside that verdict, because a part whose right code is 0 or 31 can raise out_of_range and still meet the 5%. A part searched with the iref pin open is judged against the iref that the tester meant to drive, so it fails unless its current at code 0 happens to meet the target.

| Search at typical, no mismatch | Code | out_of_range | Core against 400 x iref | Verdict |
|---|---|---|---|---|
| iref 62.0 and 62.5 uA | 31 | low | +0.7% and -0.1% | pass |
| iref 63.5 and 65 uA | 31 | high | -1.7% and -3.9% | pass |
| iref 39 uA | 0 | high | +2.7% | pass |
| iref 70 uA and 35 uA | 31 and 0 | high | -10.8% and +14.4% | fail |
| iref pin open, judged against 50 uA | 0 | high | -19.9% | fail |

These are the transistor-level searches of tests/test_trim.py, with the schematics of every block and the return inductance, run through motlane.trim.run_search on the tree of commit 3cab5c1 to print their figures. At 63.5 and 65 uA the part passes on its current while out_of_range rises, because the replica reads 0.3% below a 16th of the array (replica_ratio 0.9966 in these searches) and the range check compares the replica. Until the single channel had its own gate lines, 62.5 uA (then 0.5% below 400 x iref at code 31) raised out_of_range as well and stood as a strict expected failure and a listed miss. With the local lines the untrimmed scale at tt rose by about 0.4%, the core at code 31 is 0.1% from 400 x iref, out_of_range stays low, and the test passes. Code 31 is the right answer only for s at or below about 0.805, below the corners' spread, so the sampled trim rows never reach it. The logic bench runs the same edge cases around a model of the analog.

The trim bench also prints the replica current's distance from its target (25 x iref, 1.25 mA nominal) in LSBs, with the LSB taken from the s that the final code and current give, and rounding_margin_lsb, the margin left to half an LSB plus the comparator's budget of 0.5% of target. Row trim_rounding holds that margin at or above zero.

## Power-down

pd stops the channel between bursts without taking vcc away. The logic passes it on as sleep only while test_en is low, so a search always runs on a channel that is awake. In sleep the reference, the channel's gate lines, the DAC, the replica source and the follower's tail are off, the clamps hold the follower's gate, the base feed and the cascode gate at ground, the reference's start-up resistor is opened, and the logic keeps its code. On wake the reference restarts through its start-up, and a timer, discharged from the channel's nmos line once it returns, holds the clamps while the soft clamp's diode charges, so that the core comes up through the soft release.

| Figure | Limit | Worst | Where |
|---|---|---|---|
| both rails' current in sleep | at most 10 uA | 0.74 uA | fast_hot |
| pd falling to the core within 1% of its normal current | at most 5 us | 2.87 us | slow_hot |
| core overshoot after pd falls | at most 5% | 0.053% | slow_cold |
| core rise for a few nanoseconds as pd rises, printed | none | 1.05% | fast_cold |

The figures are the worst over the five corners in the sign-off run of the clean-clone CI run of commit 6a452c2 (powerdown bench, extracted hbt_core, other blocks schematic). Each wake starts from a sleep that the same transient reached, and is measured against the operating-point current of the same circuit and code (benches/powerdown.sp). doc/plots/powerdown_wake.png shows the core current through the sleep and the wake at the corner of the slowest wake. A test of the trim keeps pd low for at least 5 us before test_en rises (doc/datasheet.rst, Trim sequence for production test).

## Motlane pair

Motlane pair is the two-channel macro for a sensor that steers or separates its beams by the channels' relative gain and phase. Channels A and B are full drivers, each with its hbt_core, RF path, bias block and DAC, and share one reference, one comparator and the logic. The reference hands each channel a current, from which the channel makes its own gate lines, so nothing one channel does reaches the other's gates through a shared line. The comparator reads one channel's sense copy at a time through matched sg13_hv switches while the other copy is parked on a diode at the same voltage. Each channel returns its core, RF path and RF ports on its own ground. trim_pair searches A, then B, after one rising edge of test_en, each against the same iref, and raises done after both.

```
 vbias                                   vcc (203 pF on chip)
   |                                       |
 reference --+-- gate_feed A -- bias A, dac A -- hbt_core A, RF path A -- rf_out_a     gnd_a
   | (51 pF)  |                    | sense A                 ^ rf_in_a
   |          +-- gate_feed B -- bias B, dac B -- hbt_core B, RF path B -- rf_out_b     gnd_b
   |                               | sense B                 ^ rf_in_b
 iref --> comparator <-- sense_select (A or B, the other parked)
              |               ^ sel_b
              +--> trim_pair: trim_sar A, trim_sar B, sequencer
```

| Port | Direction | Level | Function |
|---|---|---|---|
| rf_in_a, rf_out_a, rf_in_b, rf_out_b | input, output | RF | 50 ohm, AC coupled |
| vcc, vbias | supply | as for one channel | shared by both channels |
| gnd_a, gnd_b | supply | 0 V | each channel's core, RF path and RF port returns, on its own pins and downbonds |
| gnd | supply | 0 V | reference, comparator and logic ground, and substrate |
| iref | input | analog | tester reference, shared |
| test_en, clk, rst_n | input | vcc logic | one search of both channels, A then B |
| code_in_a[4:0], code_in_b[4:0], load | input | vcc logic | stored codes, applied as for one channel |
| code_a[4:0], code_b[4:0] | output | vcc logic | held codes |
| done | output | vcc logic | both searches finished |
| out_of_range_a, out_of_range_b | output | vcc logic | per channel, as out_of_range of one channel |
| pd_a, pd_b | input | vcc logic | power-down of each channel in mission mode, as pd of one channel; the shared reference sleeps only while both are high |

The top level is spice/motlane_pair.spice, the analog part spice/pair_core.spice, and the rows are in signoff/pair.toml, the project's own configuration beside the channel's. Its benches reach vcc and vbias through 1 nH and 0.2 ohm, and each channel ground reaches the bench ground through 20 pH and 10 milliohm, with the two joined on chip through 0.1 ohm and 0.3 nH. The tracking and isolation benches make each channel's search as operating points and then take the s-parameters of the four RF ports at 5.0 GHz. The pair bench runs trim_pair in d_cosim through both searches and then settles both channels in mission mode with the stored codes.

### Results

Figures of the sign-off run `signoff run signoff/pair.toml` in the same clean-clone run of commit c039313, which ended in SIGNOFF OPEN: every row holds but the gain tracking and its design target, which stand in signoff/pending with three recorded attempts (runs/attempts/pair_tracking.txt). Both channels simulate the extracted hbt_core inside the schematics of the other blocks, as for one channel. The tracking rows hold eight mismatch samples at each corner, the isolation rows every corner without mismatch, the sleep and wake rows every corner without mismatch, and the pair rows tt, slow_cold and fast_hot, where the whole pair's transient fits the CI time (`make pair-corners` records all five corners with two tones). The logic rows come from Icarus and the flow rows from routed trim_pair.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transducer gain difference between the channels at 5.0 GHz after each channel's own search, both on | at most 0.2 | 0.254889 | dB | tt sample 1 | 0.019414 | 0.25489 | missed, extracted core (pending) |
| S21 phase difference between the channels at 5.0 GHz after each channel's own search, both on | at most 2 | 0.90745 | deg | fast_hot sample 3 | 0.014049 | 0.90745 | met, extracted core |
| Gain difference between the channels, design target | at most 0.15 | 0.254889 | dB | tt sample 1 | 0.019414 | 0.25489 | missed, extracted core (pending) |
| Difference between the channels' untrimmed scales, which separate mismatch draws must give in every sample | at least 0.001 | 0.301917 | % | fast_cold sample 1 | 0.30192 | 1.599 | met, extracted core |
| One channel's output over the other channel's output, both driven from the first channel's input, either way | at least 30 | 53.2252 | dB | fast_hot | 53.225 | 58.691 | met, extracted core |
| Wave at one channel's output over what reaches the other channel's output, either way | at least 30 | 56.8301 | dB | slow_hot | 56.83 | 66.144 | met, extracted core |
| Difference between the channels' untrimmed scales without mismatch | at most 0.5 | 4.71534e-10 | % | tt | 1.3365e-10 | 4.7153e-10 | met, extracted core |
| done after both searches | at least 1 | 1 |  | tt | 1 | 1 | met, extracted core |
| Channel A's out_of_range after the search | at most 0 | 0 |  | tt | 0 | 0 | met, extracted core |
| Channel B's out_of_range after the search | at most 0 | 0 |  | tt | 0 | 0 | met, extracted core |
| Channel A's core current in mission mode with the stored code, error from 400 x iref | at least -5, at most 5 | 0.6489 | % | slow_cold | -0.16155 | 0.6489 | met, extracted core |
| Channel B's core current in mission mode with the stored code, error from 400 x iref | at least -5, at most 5 | 0.6489 | % | slow_cold | -0.16155 | 0.6489 | met, extracted core |
| Both codes of the logic's search equal those of the operating-point search at the same corner | at least 1 | 1 |  | tt | 1 | 1 | met, extracted core |
| Quiescent power of the pair, both rails, mission mode after trim, typical | at most 72 | 62.4959 | mW | tt | 62.4959 | 62.4959 | met, extracted core |
| Current of the vcc and vbias rails added in magnitude over the last microsecond of 6 us with both channels and the reference asleep | at most 10 | 1.52302 | uA | fast_hot | 0.45665 | 1.523 | met, extracted core |
| Time from the falling sleep edge until the core current stays within 1% of its operating point, slowest of B beside A (judged until B sleeps again 3 us later) and of either channel when both wake | at most 5 | 2.92035 | us | slow_hot | 1.2955 | 2.9204 | met, extracted core |
| Peak core current above its operating point after a wake, largest of B beside A and of either channel when both wake | at most 5 | 0.0990972 | % | slow_cold | 0 | 0.099097 | met, extracted core |
| Largest deviation of A's core current from its operating point while B sleeps, wakes and sleeps again | at most 1 | 0.375397 | % | slow_cold | 0.22589 | 0.3754 | met, extracted core |
| Self-checking logic bench of trim_pair around two models of the analog, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Reset test of trim_pair in Icarus, outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of routed trim_pair, slow and fast corners, 5% derate | at least 0 | 3.688 | ns | tt | 3.688 | 3.688 | met |
| Worst hold slack of routed trim_pair, slow and fast corners, 5% derate | at least 0 | 0.107 | ns | tt | 0.107 | 0.107 | met |
| Violations left after detailed routing of trim_pair | at most 0 | 0 |  | tt | 0 | 0 | met |

The gain difference comes from the area draws of each channel's 16 array cells at equal current, not from the trimmed currents, which differ by at most 2.7% between the channels (design notes, Pair).

## Repository

| Folder | Contents |
|---|---|
| xschem | leaf schematics and symbols (hbt_core, bias, reference, dac, comparator) and the xschemrc that points at the kit |
| spice | the driver above the leaf cells, the gate feed that makes a channel's gate lines from the reference's current, the RF path, the trim logic's co-simulation wrapper, the loops bench's opened copy (generated), and the pair: its channel, gate feeds, sense steering, rail decoupling, logic wrapper and top level |
| rtl | trim_sar, and trim_pair of the second channel |
| benches | ngspice decks, one a bench, and the logic testbenches in benches/logic |
| flow | OpenROAD configurations, constraints and script for trim_sar and trim_pair |
| motlane | Python package: measurements, trim procedure, driver bench, behavioural model and its bench, the pair's benches and slope fit, kit-rule script, Touchstone writer, plots |
| tests | pytest tests, with cases/, fixtures/ and faults/ (planted faults as patches) |
| layout | the Magic script of hbt_core and the KLayout scripts that write its kit cells and its picture |
| signoff | the sign-off configurations (motlane.toml, hbt_core.toml, pair.toml), the locked limits copied unchanged, the pending list, and records/ with the configurations of the runs outside CI |
| doc | datasheet, design review table, design notes and plots |
| runs | recorded runs and the records of attempts |
