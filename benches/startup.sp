motlane start-up, either rail first
.include ../spice/driver.spice

* order 1 ramps vcc first, order 2 ramps vbias first
.param order=1
.param tcc={order == 1 ? 0.5u : 2.5u}
.param tbias={order == 1 ? 2.5u : 0.5u}

vvcc vcc 0 dc {vdd} pwl(0 0 {tcc} 0 {tcc+1u} {vdd})
vvbias vbias 0 dc {vbias} pwl(0 0 {tbias} 0 {tbias+1u} {vbias})

iiref 0 irefs 50u
riref irefs 0 1meg
rir irefs iref 1k

* reset code 14 from a source that follows vcc, mission mode
vhigh high 0 dc {vdd} pwl(0 0 {tcc} 0 {tcc+1u} {vdd})
vlow low 0 0
rc0 low c0 1k
rc1 high c1 1k
rc2 high c2 1k
rc3 high c3 1k
rc4 low c4 1k
ren low en_in 1k

xdut rf_in rf_out vcc vbias 0 iref en_in c0 c1 c2 c3 c4 cmp 0 motlane_core
rsrc rf_in 0 50
rload rf_out 0 50

.control
set num_threads=1
let normal = 0
let settle = 0
let worst = 0
let tup = 3.5u
let tstop = 16u
let run = 1
let tlast = 0
let final = 0

* normal operating current at the same code and corner
op
let normal = -i(vvcc)
echo normal core current $&normal A

let run = 1
while run le 2
  if run eq 2
    alterparam order = 2
    reset
  end
  tran 10n 16u uic
  let error = abs(-i(vvcc)/normal - 1)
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
  let run = run + 1
end
let settle_us = worst*1e6
echo settle_us = $&settle_us
.endc
.end
