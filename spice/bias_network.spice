* reference, trim dac and replica bias on the channel's own gate lines
.include gate_feed.spice

.subckt bias_network vbias vcc gnd b0 b1 b2 b3 b4 en rep_c rep_b feed sense cmp_bias iref iref_side sleep wake
xref vbias gnd pg pg ng cmp_bias sleep wake reference
xfeed vbias gnd ng pg_ch ng_ch sleep wake gate_feed
xdac vbias gnd ng_ch b0 b1 b2 b3 b4 en rep copy iref iref_side dac
xbias vbias vcc gnd pg_ch ng_ch rep_c rep_b feed rep sense copy sleep wake bias
.ends bias_network
