* rail decoupling of the pair, MIM devices at the kit's largest area (75 um x 75 um, 8.4 pF)

.subckt rail_decap vcc vbias gnd

* vcc, 24 devices, 203 pF
xcv0 vcc gnd cap_cmim w=75u l=75u m=1
xcv1 vcc gnd cap_cmim w=75u l=75u m=1
xcv2 vcc gnd cap_cmim w=75u l=75u m=1
xcv3 vcc gnd cap_cmim w=75u l=75u m=1
xcv4 vcc gnd cap_cmim w=75u l=75u m=1
xcv5 vcc gnd cap_cmim w=75u l=75u m=1
xcv6 vcc gnd cap_cmim w=75u l=75u m=1
xcv7 vcc gnd cap_cmim w=75u l=75u m=1
xcv8 vcc gnd cap_cmim w=75u l=75u m=1
xcv9 vcc gnd cap_cmim w=75u l=75u m=1
xcv10 vcc gnd cap_cmim w=75u l=75u m=1
xcv11 vcc gnd cap_cmim w=75u l=75u m=1
xcv12 vcc gnd cap_cmim w=75u l=75u m=1
xcv13 vcc gnd cap_cmim w=75u l=75u m=1
xcv14 vcc gnd cap_cmim w=75u l=75u m=1
xcv15 vcc gnd cap_cmim w=75u l=75u m=1
xcv16 vcc gnd cap_cmim w=75u l=75u m=1
xcv17 vcc gnd cap_cmim w=75u l=75u m=1
xcv18 vcc gnd cap_cmim w=75u l=75u m=1
xcv19 vcc gnd cap_cmim w=75u l=75u m=1
xcv20 vcc gnd cap_cmim w=75u l=75u m=1
xcv21 vcc gnd cap_cmim w=75u l=75u m=1
xcv22 vcc gnd cap_cmim w=75u l=75u m=1
xcv23 vcc gnd cap_cmim w=75u l=75u m=1

* vbias, 6 devices, 51 pF
xcb0 vbias gnd cap_cmim w=75u l=75u m=1
xcb1 vbias gnd cap_cmim w=75u l=75u m=1
xcb2 vbias gnd cap_cmim w=75u l=75u m=1
xcb3 vbias gnd cap_cmim w=75u l=75u m=1
xcb4 vbias gnd cap_cmim w=75u l=75u m=1
xcb5 vbias gnd cap_cmim w=75u l=75u m=1

.ends rail_decap
