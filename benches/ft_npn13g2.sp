npn13G2 Nx = 8 transit frequency against collector current at Vce = 1.1 V, tt, 27 C

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.temp 27

xq col base 0 0 npn13G2 Nx=8

* collector on an ac short, base driven for h21 = ic / ib
vcol col 0 dc 1.1 ac 0
vbase base 0 dc 0.8 ac 1

.control
set num_threads=1
let fmeas = 10e9
let vstart = 0.80
let vstep = 0.5m
let points = 461
let ic = vector(points)
let ft = vector(points)

* fT taken as |h21| at 10 GHz times 10 GHz
let k = 0
while k < points
  let vbe = vstart + k * vstep
  alter vbase dc = vbe
  op
  let ic[k] = -i(vcol)
  ac lin 1 $&fmeas $&fmeas
  let ft[k] = abs(i(vcol) / i(vbase)) * fmeas
  destroy ac1
  destroy op1
  let k = k + 1
end

* peak, and the band within 1% of it
let ftpeak = vecmax(ft)
let kpeak = 0
let k = 0
while k < points
  if ft[k] = ftpeak
    let kpeak = k
  end
  let k = k + 1
end
if kpeak = 0 or kpeak = points - 1
  echo "error: fT peak at the end of the sweep"
end
let level = 0.99 * ftpeak
let k = kpeak
while k > 0 and ft[k - 1] >= level
  let k = k - 1
end
let lower = ic[k - 1] + (level - ft[k - 1]) * (ic[k] - ic[k - 1]) / (ft[k] - ft[k - 1])
let k = kpeak
while k < points - 1 and ft[k + 1] >= level
  let k = k + 1
end
let upper = ic[k] + (level - ft[k]) * (ic[k + 1] - ic[k]) / (ft[k + 1] - ft[k])

* the array cells' current, 20 mA over 16 cells
let target = 1.25m
let k = 0
while k < points - 1 and ic[k + 1] < target
  let k = k + 1
end
let ftcell = ft[k] + (target - ic[k]) * (ft[k + 1] - ft[k]) / (ic[k + 1] - ic[k])

let ic_min_ma = ic[0] * 1e3
let ic_max_ma = ic[points - 1] * 1e3
let ft_cell_ghz = ftcell / 1e9
let ft_peak_ghz = ftpeak / 1e9
let ic_peak_ma = ic[kpeak] * 1e3
let ic_band_low_ma = lower * 1e3
let ic_band_high_ma = upper * 1e3
echo "ic_min_ma = $&ic_min_ma"
echo "ic_max_ma = $&ic_max_ma"
echo "ft_cell_ghz = $&ft_cell_ghz"
echo "ft_peak_ghz = $&ft_peak_ghz"
echo "ic_peak_ma = $&ic_peak_ma"
echo "ic_band_low_ma = $&ic_band_low_ma"
echo "ic_band_high_ma = $&ic_band_high_ma"
.endc
.end
