motlane start-up, either rail first, and vcc switched off under vbias
.include ../spice/driver.spice

* order 1 ramps vcc first, order 2 ramps vbias first and holds vcc at 0 V
* for 7 us, order 3 is order 1 followed by 8 us of vcc off under vbias, and
* order 4 is order 3 asleep until 2 us after vcc returns
.param order=1
.param ramp=1u
* order 3 switches vcc off and back with the edges of a switched supply
.param edge=10n
.param tcc={order == 2 ? 8.5u : 0.5u}
.param tbias={order == 2 ? 0.5u : 2.5u}
.param tdrop={order >= 3 ? 10.5u : 1}
.param treturn={order >= 3 ? 18.5u : 2}
.param asleep={order == 4 ? 1 : 0}
.param tpdlow={order == 4 ? 20.5u : 3}

vvcc vcc 0 dc {vdd} pwl(0 0 {tcc} 0 {tcc+ramp} {vdd} {tdrop} {vdd} {tdrop+edge} 0 {treturn} 0 {treturn+edge} {vdd})
vvbias vbias 0 dc {vbias} pwl(0 0 {tbias} 0 {tbias+ramp} {vbias})

iiref 0 irefs 50u
riref irefs 0 1meg
rir irefs iref 1k

* reset code 14 from a source that follows vcc, mission mode
vhigh high 0 dc {vdd} pwl(0 0 {tcc} 0 {tcc+ramp} {vdd} {tdrop} {vdd} {tdrop+edge} 0 {treturn} 0 {treturn+edge} {vdd})
vlow low 0 0
rc0 low c0 1k
rc1 high c1 1k
rc2 high c2 1k
rc3 high c3 1k
rc4 low c4 1k
ren low en_in 1k

* sleep from the logic, which follows vcc
vsleep sleep_in 0 pwl(0 0 {tcc} 0 {tcc+ramp} {asleep*vdd} {tdrop} {asleep*vdd} {tdrop+edge} 0 {treturn} 0
+ {treturn+edge} {asleep*vdd} {tpdlow} {asleep*vdd} {tpdlow+edge} 0)

xdut rf_in rf_out vcc vbias 0 iref en_in c0 c1 c2 c3 c4 cmp 0 sleep_in motlane_core
rsrc rf_in 0 50
rload rf_out 0 50

.csparam ramp={ramp}
.csparam edge={edge}

* Sparse, because KLU loses the operating point at slow_hot once the power-down switches are in

.control
set num_threads=1
let normal = 0
let settle = 0
let worst = 0
let tup = 0
let tstop = 0
let tstep = 10n
let run = 1
let tlast = 0
let final = 0

* core collector current, from the driver's ammeter at the core's col port
save i(vvcc) v(vcc) v(vbias) i(v.xdut.varray)

* normal operating current at the same code and corner
op
let normal = i(v.xdut.varray)
echo normal core current $&normal A

* the step follows a short ramp so that its edge is resolved
if ramp lt 100n
  let tstep = ramp/5
end

while run le 4
  if run eq 1
    let tup = 2.5u + ramp
    let tstop = tup + 12.5u
  end
  if run eq 2
    alterparam order = 2
    reset
    let tup = 8.5u + ramp
    let tstop = tup + 12.5u
  end
  if run eq 3
    alterparam order = 3
    reset
    let tup = 18.5u + edge
    let tstop = tup + 8u
  end
  if run eq 4
    alterparam order = 4
    reset
    let tup = 20.5u + edge
    let tstop = tup + 8u
  end
  * reset forgets what was saved
  if run gt 1
    save i(vvcc) v(vcc) v(vbias) i(v.xdut.varray)
  end
  tran $&tstep $&tstop uic
  let core = i(v.xdut.varray)
  let normal_vec = 0*time + normal
  if run eq 1
    wrdata startup_1.txt i(vvcc) v(vcc) v(vbias) core normal_vec
  end
  if run eq 2
    wrdata startup_2.txt i(vvcc) v(vcc) v(vbias) core normal_vec
  end
  if run eq 3
    wrdata startup_3.txt i(vvcc) v(vcc) v(vbias) core normal_vec
  end
  if run eq 4
    wrdata startup_4.txt i(vvcc) v(vcc) v(vbias) core normal_vec
  end

  * settling is judged on the first rise of both rails
  if run le 2
    let error = abs(core/normal - 1)
    let final = error[length(error) - 1]
    let outside = error gt 0.05
    let tlast = vecmax(outside*time)
    if final gt 0.05 or normal lt 1m
      let settle = tstop
    else
      let settle = tlast - tup
      if settle lt 0
        let settle = 0
      end
    end
    echo order $&run settles in $&settle s
    if settle gt worst
      let worst = settle
    end
  end
  let run = run + 1
end
let settle_us = worst*1e6
echo settle_us = $&settle_us
.endc
.end
