* single array cell of hbt_core, drawn and extracted alone
.subckt hbt_cell col base gnd
XQA col bi ea gnd npn13G2 Nx=8
XRB base bi gnd rppd w=1e-6 l=1.08e-6 m=1 b=0
XRA ea gnd gnd rsil w=2e-6 l=33.2e-6 m=1 b=0
XCA ea gnd cap_cmim w=100e-6 l=100e-6 m=1
.ends
