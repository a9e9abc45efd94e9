* single array cell of hbt_core, drawn and extracted alone
.subckt hbt_cell col base vee
XQA col bi ea vee npn13G2 Nx=8
XRB base bi vee rppd w=1e-6 l=1.08e-6 m=1 b=0
XRA ea vee vee rsil w=2e-6 l=33.2e-6 m=1 b=0
XCA ea vee cap_cmim w=100e-6 l=100e-6 m=1
.ends
