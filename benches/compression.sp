motlane single-tone compression at 5.0 GHz after bias trim

.include ../spice/driver.spice

.param code=14 pav=-30
* long=1 adds a run of longstop at the p1db drive, outside sign-off
.param long=0 longstop=1u
.csparam long={long}
.csparam longstop={longstop}
.param vamp={sqrt(8*50*1e-3*10**(pav/10))}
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

* 50 ohm source and load
vsrc src 0 dc 0 sin(0 {vamp} 5e9)
rsrc src rf_in 50
rload rf_out 0 50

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
echo "code = $&best"

* power sweep, 6 ns to settle and a 2 ns window of ten periods. 10 ns of settling
* moved no gain or P1dB by more than 0.04 dB at tt (design notes, CPU time per run)
* results live in the const plot, which every tran plot can read
setplot const
let levels=vector(8)
let levels[0]=-30
let levels[1]=-15
let levels[2]=-10
let levels[3]=-7
let levels[4]=-5
let levels[5]=-3
let levels[6]=0
let levels[7]=4
let gains=vector(8)
let pouts=vector(8)
let twopi=2*3.14159265358979
let j=0
while j < 8
  let level=levels[j]
  alterparam pav=$&level
  reset
  save v(rf_out)
  tran 2p 8n 6n 2p
  linearize v(rf_out)
  let vc=mean(v(rf_out)*cos(twopi*5e9*time))
  let vs=mean(v(rf_out)*sin(twopi*5e9*time))
  let amp=2*sqrt(vc^2+vs^2)
  let pouts[j]=10*log10(amp^2/100/1e-3)
  let gains[j]=pouts[j]-levels[j]
  let pout=pouts[j]
  echo $&level $&pout >> compression.txt
  destroy
  let j=j+1
end
print levels gains pouts

* first crossing of 1 dB below the small-signal gain
setplot const
let glin=gains[0]
let found=0
let pin1=0
let pout1=0
let j=1
while j < 8
  if found = 0
    if gains[j] < glin-1
      let frac=(gains[j-1]-(glin-1))/(gains[j-1]-gains[j])
      let pin1=levels[j-1]+frac*(levels[j]-levels[j-1])
      let pout1=pin1+glin-1
      let found=1
    end
  end
  let j=j+1
end

* rerun at the p1db drive for vce and pae. It runs 50 ns and reads 46 to 50 ns,
* because the core current settles with about 10 ns after the drive steps up and
* stood 0.17% from its settled value at 20 ns.
if found = 1
* the headroom record at 3 dB above it runs only with long=1, outside sign-off
set extras = ( 0 )
if long > 0
  set extras = ( 0 3 )
end
foreach extra $extras
  let drive=pin1+$extra
  alterparam pav=$&drive
  reset
  save v(rf_out) vvcc#branch v(vcc) v(xdut.col) v(xdut.rep_c)
  save v(xdut.xbias.rep) v(xdut.xbias.pg) v(xdut.feed) v(xdut.rep_b)
  save v(xdut.xcore.ea0) v(xdut.xcore.ea1) v(xdut.xcore.ea2) v(xdut.xcore.ea3)
  save v(xdut.xcore.ea4) v(xdut.xcore.ea5) v(xdut.xcore.ea6) v(xdut.xcore.ea7)
  save v(xdut.xcore.ea8) v(xdut.xcore.ea9) v(xdut.xcore.ea10) v(xdut.xcore.ea11)
  save v(xdut.xcore.ea12) v(xdut.xcore.ea13) v(xdut.xcore.ea14) v(xdut.xcore.ea15)
  save v(xdut.xcore.er0) v(xdut.xcore.er1) v(xdut.xcore.er2) v(xdut.xcore.er3)
  save v(xdut.xcore.er4) v(xdut.xcore.er5) v(xdut.xcore.er6) v(xdut.xcore.er7)
  save v(xdut.xbias.xref.cb) v(xdut.xbias.xref.ve) v(xdut.xbias.xref.vb)
  tran 2p 50n 46n 2p
  let vcepk=0
  let k=0
  while k < 16
    let vce=v(xdut.col)-v(xdut.xcore.ea{$&k})
    let pk=vecmax(vce)
    if pk > vcepk
      let vcepk=pk
    end
    let k=k+1
  end
  let k=0
  while k < 8
    let vce=v(xdut.rep_c)-v(xdut.xcore.er{$&k})
    let pk=vecmax(vce)
    if pk > vcepk
      let vcepk=pk
    end
    let k=k+1
  end

  * the reference's cascoded group and its diodes
  let pk=vecmax(v(xdut.xbias.xref.cb)-v(xdut.xbias.xref.ve))
  if pk > vcepk
    let vcepk=pk
  end
  let pk=vecmax(v(xdut.xbias.xref.vb))
  if pk > vcepk
    let vcepk=pk
  end

  if $extra = 0
    echo "vce_peak_v = $&vcepk"

    * core current and slow bias nodes, 46 to 48 ns against 48 to 50 ns
    linearize v(rf_out) vvcc#branch v(vcc) v(xdut.xbias.rep) v(xdut.xbias.pg) v(xdut.feed) v(xdut.rep_b) v(xdut.rep_c)
    let win=time ge 47.999n
    let drift=0
    foreach node vvcc#branch v(xdut.xbias.rep) v(xdut.xbias.pg) v(xdut.feed) v(xdut.rep_b) v(xdut.rep_c)
      let early=mean($node*(1-win))/mean(1-win)
      let late=mean($node*win)/mean(win)
      let change=100*abs(late-early)/abs(late)
      if change > drift
        let drift=change
      end
    end
    echo "settle_drift_pct = $&drift"

    let vc=mean(v(rf_out)*cos(twopi*5e9*time)*win)/mean(win)
    let vs=mean(v(rf_out)*sin(twopi*5e9*time)*win)/mean(win)
    let amp=2*sqrt(vc^2+vs^2)
    let pout=amp^2/100
    let pin=1e-3*10^(pin1/10)
    let pdc=mean(-vvcc#branch*v(vcc)*win)/mean(win)
    let pae=100*(pout-pin)/pdc
    echo "p1db drive $&pin1 dBm"
    echo "pae_pct = $&pae"
  else
    echo "vce_peak_3db_v = $&vcepk"
  end
  destroy
end

* short window against the settled state, one long run at the p1db drive
if long > 0
  alterparam pav=$&pin1
  reset
  save v(rf_out) vvcc#branch v(xdut.xbias.rep) v(xdut.xbias.pg) v(xdut.feed) v(xdut.rep_b) v(xdut.rep_c)
  tran 2p $&longstop 0 2p
  let timepoints=length(time)
  echo "long run timepoints $&timepoints"
  linearize v(rf_out) vvcc#branch v(xdut.xbias.rep) v(xdut.xbias.pg) v(xdut.feed) v(xdut.rep_b) v(xdut.rep_c)
  let short=(time ge 48n) * (time le 50n)
  let halfway=longstop/2
  let half=(time ge halfway-2n) * (time le halfway)
  let settled=(time ge longstop-2n) * (time le longstop)
  let worst=0
  foreach node vvcc#branch v(xdut.xbias.rep) v(xdut.xbias.pg) v(xdut.feed) v(xdut.rep_b) v(xdut.rep_c)
    let early=mean($node*short)/mean(short)
    let middle=mean($node*half)/mean(half)
    let final=mean($node*settled)/mean(settled)
    let change=100*(early-final)/abs(final)
    echo "long $node at 50 ns $&early halfway $&middle at the end $&final, short against settled $&change %"
    if abs(change) > worst
      let worst=abs(change)
    end
  end
  let powers=vector(3)
  let k=0
  let starts=vector(3)
  let starts[0]=48n
  let starts[1]=halfway-2n
  let starts[2]=longstop-2n
  while k < 3
    let win=(time ge starts[k]) * (time le starts[k]+2n)
    let vc=mean(v(rf_out)*cos(twopi*5e9*time)*win)/mean(win)
    let vs=mean(v(rf_out)*sin(twopi*5e9*time)*win)/mean(win)
    let powers[k]=10*log10((4*(vc^2+vs^2))/100/1e-3)
    let k=k+1
  end
  let pshort=powers[0]
  let phalf=powers[1]
  let psettled=powers[2]
  echo "long output power at 50 ns $&pshort dBm, halfway $&phalf dBm, at the end $&psettled dBm"
  let pchange=pshort-psettled
  echo "long_change_pct = $&worst"
  echo "long_pout_change_db = $&pchange"
end
end
.endc
.end
