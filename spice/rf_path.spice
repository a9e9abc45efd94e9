* motlane rf path: matching, feedback and coils around hbt_core

.param lreturn=6.1p

* lumped coil, series loss for q = 15 at 5.0 ghz
* The probe carries no signal unless a bench drives it, which lets the sparam
* bench put a loss of q = 15 at every frequency in series afterwards.
.subckt rf_coil a b l=1n
lcoil a mid {l}
rloss mid probe {2*3.14159265*5e9*l/15}
vprobe probe b dc 0 ac 0
.ends rf_coil

.subckt rf_path rf_in rf_out vcc feed col base vee rtn

* shared emitter return of the core, from its ground plane to the pins.
* rtn is the channel's ground pin, which a pair keeps apart from gnd
lret vee rtn {lreturn}

* input match
* 16.6 pF only blocks dc (1.9 ohm at 5 GHz)
xcin rf_in base cap_cmim w=105u l=105u m=1
* 2.3 nH resonates the base capacitance at 5.0 GHz and carries the base bias
xlin base feed rf_coil l=2.3n
* 1.8 pF decouples the coil's cold end and carries its 5 GHz current, so the
* 2.8 ohm in series is kept small. With coils of constant q, more resistance
* here lowered K near 2.3 GHz at fast_cold, and the bias loop sees the
* capacitor as its second pole.
xcdec feed decmid cap_cmim w=35u l=35u m=1
xrdec decmid rtn gnd rppd w=72u l=0.5u m=1 b=0

* shunt feedback
* about 340 ohm keeps K above 1 at fast_cold with coils of q = 15 at every
* frequency, even without the core's return inductance, 25 pF only blocks dc
xrfb col fbmid gnd rppd w=4u l=5u m=1 b=0
xcfb fbmid base cap_cmim w=130u l=130u m=1

* output match
* 0.65 nH choke drops 27 mV at 20 mA and resonates the collector capacitance
xlch vcc col rf_coil l=0.65n
* 0.97 nH with 0.26 pF shorts the second harmonic at the collector
xlt col trap rf_coil l=0.97n
xct trap rtn cap_cmim w=13.2u l=13.2u m=1
* series 1.4 pF and shunt 0.77 nH step 50 ohm down to 12 to 14 ohm at the collector
xcout col rf_out cap_cmim w=30.5u l=30.5u m=1
xlsh rf_out rtn rf_coil l=0.77n

.ends rf_path
