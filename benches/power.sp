motlane quiescent supply power, mission mode
.include ../spice/driver.spice

vvcc vcc 0 pwl(0 0 0.5u 0 1.5u {vdd})
vvbias vbias 0 pwl(0 0 0.5u 0 1.5u {vbias})

iiref 0 irefs 50u
riref irefs 0 1meg
rir irefs iref 1k

* reset code 14, en low
vhigh high 0 pwl(0 0 0.5u 0 1.5u {vdd})
vlow low 0 0
rc0 low c0 1k
rc1 high c1 1k
rc2 high c2 1k
rc3 high c3 1k
rc4 low c4 1k
ren low en_in 1k

xdut rf_in rf_out vcc vbias 0 iref en_in c0 c1 c2 c3 c4 cmp 0 0 motlane_core
rsrc rf_in 0 50
rload rf_out 0 50

.control
set num_threads=1
let pcc = 0
let pbias = 0
let total_mw = 0
tran 10n 8u uic
let collector = -v(vcc)*i(vvcc)
let bias = -v(vbias)*i(vvbias)
meas tran pcc avg collector from=6u to=8u
meas tran pbias avg bias from=6u to=8u
let total_mw = 1000*(pcc + pbias)
echo vcc $&pcc W, vbias $&pbias W
echo total_mw = $&total_mw
.endc
.end
