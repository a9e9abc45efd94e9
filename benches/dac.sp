motlane trim dac, core current at every code
.include ../spice/driver.spice

vvcc vcc 0 {vdd}
vvbias vbias 0 {vbias}

* tester reference, 50 uA with 1 Mohm source impedance
iiref 0 irefs 50u
riref irefs 0 1meg
rir irefs iref 1k

* code and mode pins
vc0 c0s 0 0
vc1 c1s 0 0
vc2 c2s 0 0
vc3 c3s 0 0
vc4 c4s 0 0
ven ens 0 0
vside sides 0 0
rc0 c0s c0 1k
rc1 c1s c1 1k
rc2 c2s c2 1k
rc3 c3s c3 1k
rc4 c4s c4 1k
ren ens en_in 1k
rside sides side_in 1k

xdut rf_in rf_out vcc vbias 0 iref en_in c0 c1 c2 c3 c4 cmp side_in motlane_core
rsrc rf_in 0 50
rload rf_out 0 50

* starting guesses for the bias loop, without which an operating point
* can fail to converge at slow_hot with some mismatch samples
.nodeset v(xdut.feed)=0.9 v(xdut.xbias.rep)=2.0 v(xdut.xbias.pg)=2.1 v(xdut.rep_c)=1.1 v(xdut.rep_b)=0.9 v(xdut.base)=0.9

.control
set num_threads=1
* every operating point of the core ends in gmin stepping, so skip the
* direct iterations that fail first
option noopiter
let target = 20m
let core = vector(32)
let replica = vector(32)
let high = 0
let level = 0
let bit = 0
let k = 0
let half = 0
let steered = 0
let left = 0
op
let high = v(vcc)

* one operating point per code, bits set on the code sources
let k = 0
while k lt 32
  let bit = 0
  while bit lt 5
    let level = high*(floor(k/2^bit) - 2*floor(k/2^(bit+1)))
    alter vc$&bit dc = $&level
    let bit = bit + 1
  end
  op
  let core[k] = -i(vvcc)
  let replica[k] = @n.xdut.xbias.xbias.xmc.nsg13_hv_nmos[ids]
  let k = k + 1
end

* half-LSB sunk from the sense copy in test mode, at the reset code
let bit = 0
while bit lt 5
  let level = high*(floor(14/2^bit) - 2*floor(14/2^(bit+1)))
  alter vc$&bit dc = $&level
  let bit = bit + 1
end
alter ven dc = $&high
op
let half = @n.xdut.xbias.xdac.xmhw.nsg13_hv_nmos[ids]

* the same sink steered onto iref, as in the check at code 31
alter vside dc = $&high
op
let steered = @n.xdut.xbias.xdac.xmhi.nsg13_hv_nmos[ids]
let left = @n.xdut.xbias.xdac.xmhw.nsg13_hv_nmos[ids]

let step = core[1] - core[0]
let k = 1
while k lt 32
  let change = core[k] - core[k-1]
  if change gt step
    let step = change
  end
  let k = k + 1
end
let top = core[31]/target - 1
let bottom = 1 - core[0]/target
let margin = bottom
if top lt bottom
  let margin = top
end
let lsb_pct = 100*step/target
let range_margin_pct = 100*margin
let pretrim_error_pct = 100*(core[14]/target - 1)
let threshold_offset_pct = 100*half/(target/16/25)
let steered_offset_pct = 100*steered/(target/16/25)
let steered_leak_pct = 100*left/(target/16/25)
print core replica
echo lsb_pct = $&lsb_pct
echo range_margin_pct = $&range_margin_pct
echo pretrim_error_pct = $&pretrim_error_pct
echo threshold_offset_pct = $&threshold_offset_pct
echo steered_offset_pct = $&steered_offset_pct
echo steered_leak_pct = $&steered_leak_pct
.endc
.end
