motlane s-parameters after bias trim

.include ../spice/driver.spice

.param code=14
.param bit0={floor(code/1)-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}

xdut rf_in rf_out vcc vbias 0 iref en_in c0 c1 c2 c3 c4 cmp 0 0 motlane_core

* supplies
vvcc vcc 0 {vdd}
vvbias vbias 0 {vbias}

* tester reference and mode
iiref 0 iref 50u
riref iref 0 1meg
ven en_src 0 0
ren en_src en_in 1k

* code pins
vc0 c0_src 0 {vdd*bit0}
vc1 c1_src 0 {vdd*bit1}
vc2 c2_src 0 {vdd*bit2}
vc3 c3_src 0 {vdd*bit3}
vc4 c4_src 0 {vdd*bit4}
rc0 c0_src c0 1k
rc1 c1_src c1 1k
rc2 c2_src c2 1k
rc3 c3_src c3 1k
rc4 c4_src c4 1k

* 50 ohm ports
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0=50
vport2 rf_out 0 dc 0 ac 1 portnum 2 z0=50

.control
set num_threads=1
* every operating point of the core ends in gmin stepping, so skip the
* direct iterations that fail first
option noopiter

* trim: the code whose vcc current is nearest 20 mA. The DAC is monotonic,
* so bisection finds the last code at or below 20 mA, and its neighbour above
* is the other candidate.
let best=0
let trial=0
let weight=16
let below=0
let above=0
while weight >= 1
  let trial=best+weight
  alterparam code=$&trial
  reset
  op
  if -i(vvcc) <= 20m
    let best=trial
  end
  destroy
  let weight=weight/2
end
alterparam code=$&best
reset
op
let below=-i(vvcc)
destroy
if best < 31
  let trial=best+1
  alterparam code=$&trial
  reset
  op
  let above=-i(vvcc)
  destroy
  if above-20m < 20m-below
    let best=trial
  end
end
alterparam code=$&best
reset

op
let icore=-i(vvcc)*1e3
echo "code = $&best"
echo "icore_ma = $&icore"

* 25 MHz steps, written for motlane.post, which takes gain, K and Delta from them
sp lin 781 0.5e9 20e9
wrdata sparam.txt s_1_1 s_2_1 s_1_2 s_2_2

* coils with q = 15 at every frequency, by compensation: each port and each
* coil's probe is driven alone, and motlane.post adds the loss that the coils
* lack away from 5.0 GHz in series with them. A loss that reads hertz would
* make ngspice solve the operating point again at every frequency, which takes
* minutes at the hot corners.
let loss = @r.xdut.xrf.xlin.rloss[resistance]
echo "$&loss" > coil_losses.txt
let loss = @r.xdut.xrf.xlch.rloss[resistance]
echo "$&loss" >> coil_losses.txt
let loss = @r.xdut.xrf.xlt.rloss[resistance]
echo "$&loss" >> coil_losses.txt
let loss = @r.xdut.xrf.xlsh.rloss[resistance]
echo "$&loss" >> coil_losses.txt

alter @vport2[acmag]=0
ac lin 781 0.5e9 20e9
wrdata drive_1.txt v(rf_in) v(rf_out) i(v.xdut.xrf.xlin.vprobe) i(v.xdut.xrf.xlch.vprobe) i(v.xdut.xrf.xlt.vprobe) i(v.xdut.xrf.xlsh.vprobe)
alter @vport1[acmag]=0
alter @vport2[acmag]=1
ac lin 781 0.5e9 20e9
wrdata drive_2.txt v(rf_in) v(rf_out) i(v.xdut.xrf.xlin.vprobe) i(v.xdut.xrf.xlch.vprobe) i(v.xdut.xrf.xlt.vprobe) i(v.xdut.xrf.xlsh.vprobe)
alter @vport2[acmag]=0
alter @v.xdut.xrf.xlin.vprobe[acmag]=1
ac lin 781 0.5e9 20e9
wrdata drive_3.txt v(rf_in) v(rf_out) i(v.xdut.xrf.xlin.vprobe) i(v.xdut.xrf.xlch.vprobe) i(v.xdut.xrf.xlt.vprobe) i(v.xdut.xrf.xlsh.vprobe)
alter @v.xdut.xrf.xlin.vprobe[acmag]=0
alter @v.xdut.xrf.xlch.vprobe[acmag]=1
ac lin 781 0.5e9 20e9
wrdata drive_4.txt v(rf_in) v(rf_out) i(v.xdut.xrf.xlin.vprobe) i(v.xdut.xrf.xlch.vprobe) i(v.xdut.xrf.xlt.vprobe) i(v.xdut.xrf.xlsh.vprobe)
alter @v.xdut.xrf.xlch.vprobe[acmag]=0
alter @v.xdut.xrf.xlt.vprobe[acmag]=1
ac lin 781 0.5e9 20e9
wrdata drive_5.txt v(rf_in) v(rf_out) i(v.xdut.xrf.xlin.vprobe) i(v.xdut.xrf.xlch.vprobe) i(v.xdut.xrf.xlt.vprobe) i(v.xdut.xrf.xlsh.vprobe)
alter @v.xdut.xrf.xlt.vprobe[acmag]=0
alter @v.xdut.xrf.xlsh.vprobe[acmag]=1
ac lin 781 0.5e9 20e9
wrdata drive_6.txt v(rf_in) v(rf_out) i(v.xdut.xrf.xlin.vprobe) i(v.xdut.xrf.xlch.vprobe) i(v.xdut.xrf.xlt.vprobe) i(v.xdut.xrf.xlsh.vprobe)
alter @v.xdut.xrf.xlsh.vprobe[acmag]=0
.endc
.end
