* comparator input of the pair: one channel's sense copy at a time, the other parked

.subckt sense_select vbias vcc gnd sel_b sense_a sense_b cmp_sense

* sel_b and its inverse on vcc
xminp sel_n sel_b vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xminn sel_n sel_b gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* level shift to vbias
* the pull-downs see only vcc on their gates, so the cross-coupled loads are long and weak
xmlp0 hv_n hv vbias vbias sg13_hv_pmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlp1 hv hv_n vbias vbias sg13_hv_pmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmln0 hv_n sel_b gnd gnd sg13_hv_nmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmln1 hv sel_n gnd gnd sg13_hv_nmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* steering switches, all four alike, under 1 kohm with the gate at vbias
xmsa sense_a hv_n cmp_sense gnd sg13_hv_nmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpa sense_a hv park_a gnd sg13_hv_nmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsb sense_b hv cmp_sense gnd sg13_hv_nmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpb sense_b hv_n park_b gnd sg13_hv_nmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* parking diodes drawn as the comparator's sense diode, so a parked copy sits at the voltage it will see
xmda park_a park_a gnd gnd sg13_hv_nmos w=56u l=28u ng=4 m=1 as=14.28p ad=9.52p ps=86.04u pd=57.36u
xmdb park_b park_b gnd gnd sg13_hv_nmos w=56u l=28u ng=4 m=1 as=14.28p ad=9.52p ps=86.04u pd=57.36u

* wiring
xcw0 sense_a gnd cparasitic C=40f
xcw1 sense_b gnd cparasitic C=40f
xcw2 cmp_sense gnd cparasitic C=40f
xcw3 hv gnd cparasitic C=20f
xcw4 hv_n gnd cparasitic C=20f

.ends sense_select
