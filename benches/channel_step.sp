channel_step : largest channel step from the bank's own bit steps
* ============================================================================
* channel_step.sp : channel bank capacitance step between adjacent codes
* ============================================================================
* The bits turn on one after another, and each bit's step is the change of
* large-signal capacitance that it brings. The units are independent
* capacitors on a driven tank, so the step between two adjacent codes is the
* sum of the steps of the bits that change. A step dC moves the carrier by
* f dC / (2 C), taken at 2.50 GHz, where C resonates with 2 nH.

.param amp    = 0.53
.param cm     = 0.55
.param freq   = 2.4g
.param settle = 2.5
.param slot   = {(1 + settle)/freq}
.param fband  = 2.5g
.param lband  = 2n

.csparam freq   = {freq}
.csparam settle = {settle}
.csparam fband  = {fband}
.csparam lband  = {lband}

.option method=gear

vdd vdd 0 {vdd}

* tank drive
vp srcp 0 sin({cm} {amp} {freq})
vn srcn 0 sin({cm} {-amp} {freq})
rp srcp tankp 10
rn srcn tankn 10

* channel bits, one more each slot
vch0 drvch0 0 pwl(0 0 {1*slot} 0 {1*slot+50p} {vdd})
vch1 drvch1 0 pwl(0 0 {2*slot} 0 {2*slot+50p} {vdd})
vch2 drvch2 0 pwl(0 0 {3*slot} 0 {3*slot+50p} {vdd})
vch3 drvch3 0 pwl(0 0 {4*slot} 0 {4*slot+50p} {vdd})
vch4 drvch4 0 pwl(0 0 {5*slot} 0 {5*slot+50p} {vdd})
vch5 drvch5 0 pwl(0 0 {6*slot} 0 {6*slot+50p} {vdd})
rch0 drvch0 ch0 1k
rch1 drvch1 ch1 1k
rch2 drvch2 ch2 1k
rch3 drvch3 ch3 1k
rch4 drvch4 ch4 1k
rch5 drvch5 ch5 1k

xbank tankp tankn ch0 ch1 ch2 ch3 ch4 ch5 vdd 0 channel_bank

.save v(tankp) v(tankn) i(vp) i(vn)

.control
set num_threads=1
shell rm -f channel_cap.txt
let stop_time = 7*(1 + settle)/freq
let max_step = 1/(84*freq)
tran 1p $&stop_time 0 $&max_step

* quadrature parts over the last period of each slot
let omega = 2*pi*freq
let period = 1/freq
let phase = omega*time
let current = (i(vn) - i(vp))/2
let voltage = v(tankp) - v(tankn)
let current_cos = current*cos(phase)
let current_sin = current*sin(phase)
let voltage_cos = voltage*cos(phase)
let voltage_sin = voltage*sin(phase)
let cap = vector(7)
let failures = 0
let state = 0
while state < 7
  let start = ((1 + settle)*state + settle)*period
  let stop = start + period
  let icos = 0
  let isin = 0
  let vcos = 0
  let vsin = 0
  meas tran icos integ current_cos from=$&start to=$&stop > /dev/null
  meas tran isin integ current_sin from=$&start to=$&stop > /dev/null
  meas tran vcos integ voltage_cos from=$&start to=$&stop > /dev/null
  meas tran vsin integ voltage_sin from=$&start to=$&stop > /dev/null
  if icos*isin*vcos*vsin = 0
    let failures = failures + 1
  else
    let capacitance = (icos*vsin - isin*vcos)/(vcos*vcos + vsin*vsin)/omega
    let cap[state] = capacitance
    let cap_ff = capacitance*1e15
    echo $&state $&cap_ff >> channel_cap.txt
  end
  let state = state + 1
end

* steps between adjacent codes
if failures = 0
  let bit = vector(6)
  let index = 0
  while index < 6
    let bit[index] = cap[index + 1] - cap[index]
    let index = index + 1
  end
  let tank = 1/((2*pi*fband)^2*lband)
  let largest = 0
  let code = 0
  while code < 63
    let step = 0
    let index = 0
    while index < 6
      let weight = 2^index
      let before = floor(code/weight) - 2*floor(code/(2*weight))
      let after = floor((code + 1)/weight) - 2*floor((code + 1)/(2*weight))
      let step = step + (after - before)*bit[index]
      let index = index + 1
    end
    if abs(step) > largest
      let largest = abs(step)
    end
    let code = code + 1
  end
  let lsb_max_mhz = fband*largest/(2*tank)/1e6
  let unit_ff = (cap[6] - cap[0])/63*1e15
  let off_ff = cap[0]*1e15
  echo unit_ff = $&unit_ff
  echo off_ff = $&off_ff
  echo lsb_max_mhz = $&lsb_max_mhz
end
.endc

.end
