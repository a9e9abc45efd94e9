* reference, trim dac and replica bias
.subckt bias_network vbias vcc gnd b0 b1 b2 b3 b4 en rep_c rep_b feed sense cmp_bias iref iref_side
xref vbias gnd pg pg ng cmp_bias reference
xdac vbias gnd ng b0 b1 b2 b3 b4 en rep copy iref iref_side dac
xbias vbias vcc gnd pg ng rep_c rep_b feed rep sense copy bias
.ends bias_network
