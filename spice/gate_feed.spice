* local gate lines of one channel, fed by a current from the shared reference

.subckt gate_feed vbias gnd ng_ref pg ng sleep wake

* sink placed beside the reference, 8 um long as its 10 um diode for matching, 3.99 times its width so that
* the local line sits at the reference's density at the higher drain voltage, about 100 uA. It stays on the
* line in power-down, because a switch in series kicked the reference's nmos line by 57 mV and moved the
* other channel by 2%, and it then takes its current from the lifted line while the other channel runs
xmsink pg ng_ref gnd gnd sg13_hv_nmos w=39.9u l=8u ng=8 m=1 as=8.329p ad=8.329p ps=48.23u pd=48.23u
* at the reference's density of 50 uA per 80 um, so the channel's sources keep their sizes
xmpd pg pg vbias vbias sg13_hv_pmos w=160u l=4u ng=16 m=1 as=31.9p ad=31.9p ps=176.4u pd=176.4u
* 25 uA into a copy of the reference's nmos diode for the follower tail and the dac
xmpn ng pg vbias vbias sg13_hv_pmos w=40u l=4u ng=4 m=1 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmnd ng ng gnd gnd sg13_hv_nmos w=10u l=2u ng=2 m=1 as=2.65p ad=2.65p ps=16.06u pd=16.06u

* power-down level shifter, static
xmls1 wake_hv sleep gnd gnd sg13_hv_nmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmls2 sleep_hv wake gnd gnd sg13_hv_nmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmls3 sleep_hv wake_hv vbias vbias sg13_hv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmls4 wake_hv sleep_hv vbias vbias sg13_hv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmap awake sleep_hv vbias vbias sg13_hv_pmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xman awake sleep_hv gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* power-down: the pmos line is lifted, and the nmos line falls with it through its own diode, because a
* direct pull-down stops the follower's tail before the base feed clamp acts and the core rises by 14%
xmpp pg awake vbias vbias sg13_hv_pmos w=10u l=0.5u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* wiring
xcw0 pg gnd cparasitic C=60f
xcw1 ng gnd cparasitic C=40f
xcw3 sleep_hv gnd cparasitic C=10f
xcw4 wake_hv gnd cparasitic C=10f
xcw5 awake gnd cparasitic C=10f

.ends gate_feed
