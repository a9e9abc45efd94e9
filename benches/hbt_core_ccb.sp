hbt_core collector-base capacitance of the array at 5.0 GHz

xcore col base rep_c rep_b 0 hbt_core

* collector on the supply, base set for 20 mA of array current
vcol col 0 dc {vdd} ac 1
vbase base 0 dc 0.9 ac 0
vrepc rep_c 0 dc {vdd}
vrepb rep_b 0 dc 0.9

.control
set num_threads=1
let low = 0.7
let high = 1.2
let step = 0
* bisection on the base voltage, 30 halvings of a 0.5 V span
while step < 30
  let mid = (low + high) / 2
  alter vbase dc = mid
  alter vrepb dc = mid
  op
  if -i(vcol) > 20m
    let high = mid
  else
    let low = mid
  end
  let step = step + 1
end
let ic_ma = -i(vcol) * 1e3
echo "ic_ma = $&ic_ma"

* base on an ac ground, so the base current is y12 times the collector swing
ac lin 1 5e9 5e9
let ccb_ff = imag(i(vbase)) / (2 * pi * 5e9) * 1e15
echo "ccb_ff = $&ccb_ff"
.endc
.end
