* motlane rf path: matching, feedback and coils around hbt_core

* lumped coil, series loss for q = 15 at 5.0 ghz
.subckt rf_coil a b l=1n
lcoil a mid {l}
rloss mid b {2*3.14159265*5e9*l/15}
.ends rf_coil

.subckt rf_path rf_in rf_out vcc feed col base gnd

* input match
* series 7.4 pF tunes out the base reactance left by the coil
xcin rf_in base cap_cmim w=70.0u l=70.0u m=1
* 3 nH carries the base bias and, through the damped cold end, loads the base
* near 2 GHz, where the emitter bypass leaves a negative input conductance
xlin base feed rf_coil l=3n
* 20 pF with 22 ohm in series terminates the cold end at 1 to 5 GHz. The
* capacitor is kept small because the bias loop sees it as its second pole.
xcdec feed decmid cap_cmim w=115u l=115u m=1
xrdec decmid gnd gnd rppd w=12u l=0.75u m=1 b=0

* shunt feedback
* 233 ohm sets K with the base resistors of the array, 20 pF only blocks dc
xrfb col fbmid gnd rppd w=4u l=3.32u m=1 b=0
xcfb fbmid base cap_cmim w=115u l=115u m=1

* output match
* 0.6 nH choke drops 25 mV at 20 mA and resonates the collector capacitance
xlch vcc col rf_coil l=0.6n
* 0.4 nH with 0.63 pF shorts the second harmonic at the collector (1 ohm at 10 GHz)
xlt col trap rf_coil l=0.4n
xct trap gnd cap_cmim w=20.5u l=20.5u m=1
* series 1.4 pF and shunt 1.0 nH step 50 ohm down to about 15 ohm at the collector
xcout col rf_out cap_cmim w=30.5u l=30.5u m=1
xlsh rf_out gnd rf_coil l=1.0n

.ends rf_path
