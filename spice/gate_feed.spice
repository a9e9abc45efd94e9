* local gate lines of one pair channel, fed by a current from the shared reference

.subckt gate_feed vbias gnd ng_ref pg ng

* sink placed beside the reference, 3.84 times its 10 um diode, 96 uA
xmsink pg ng_ref gnd gnd sg13_hv_nmos w=38.4u l=2u ng=8 m=1 as=8.016p ad=8.016p ps=46.54u pd=46.54u
* at the reference's density of 50 uA per 80 um, so the channel's sources keep their sizes
xmpd pg pg vbias vbias sg13_hv_pmos w=160u l=4u ng=16 m=1 as=31.9p ad=31.9p ps=176.4u pd=176.4u
* 25 uA into a copy of the reference's nmos diode for the follower tail and the dac
xmpn ng pg vbias vbias sg13_hv_pmos w=40u l=4u ng=4 m=1 as=9.1p ad=9.1p ps=51.82u pd=51.82u
xmnd ng ng gnd gnd sg13_hv_nmos w=10u l=2u ng=2 m=1 as=2.65p ad=2.65p ps=16.06u pd=16.06u

* wiring
xcw0 pg gnd cparasitic C=60f
xcw1 ng gnd cparasitic C=40f

.ends gate_feed
