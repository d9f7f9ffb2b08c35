channel_step : largest step between adjacent channel codes
* ============================================================================
* channel_step.sp : channel bank capacitance at every code
* ============================================================================
* Each code gets a transient of its own from its own operating point, so no
* plate waits on its 150 kohm bias to settle. The large-signal capacitance
* is taken over the second period of the tank drive. A step dC moves the
* carrier by f dC / (2 C), taken at 2.50 GHz, where C resonates with 2 nH.
* The steps are measured code by code, because a unit's plates couple to
* its neighbours' plates, whose state then sets part of its step.

.param amp    = 0.53
.param cm     = 0.55
.param freq   = 2.4g
.param fband  = 2.5g
.param lband  = 2n

.csparam freq   = {freq}
.csparam fband  = {fband}
.csparam lband  = {lband}

.option method=gear

vdd vdd 0 {vdd}

* tank drive
vp srcp 0 sin({cm} {amp} {freq})
vn srcn 0 sin({cm} {-amp} {freq})
rp srcp tankp 10
rn srcn tankn 10

* channel bits
vch0 drvch0 0 0
vch1 drvch1 0 0
vch2 drvch2 0 0
vch3 drvch3 0 0
vch4 drvch4 0 0
vch5 drvch5 0 0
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
let supply = @vdd[dc]
let omega = 2*pi*freq
let period = 1/freq
let max_step = 1/(84*freq)
let stop_time = 2*period
let cap = vector(64)
let failures = 0

let code = 0
while code < 64
  let level = supply*(floor(code/1) - 2*floor(code/2))
  alter vch0 dc = $&level
  let level = supply*(floor(code/2) - 2*floor(code/4))
  alter vch1 dc = $&level
  let level = supply*(floor(code/4) - 2*floor(code/8))
  alter vch2 dc = $&level
  let level = supply*(floor(code/8) - 2*floor(code/16))
  alter vch3 dc = $&level
  let level = supply*(floor(code/16) - 2*floor(code/32))
  alter vch4 dc = $&level
  let level = supply*(floor(code/32) - 2*floor(code/64))
  alter vch5 dc = $&level
  tran 1p $&stop_time 0 $&max_step

  * quadrature parts over the second period
  let phase = omega*time
  let current = (i(vn) - i(vp))/2
  let voltage = v(tankp) - v(tankn)
  let current_cos = current*cos(phase)
  let current_sin = current*sin(phase)
  let voltage_cos = voltage*cos(phase)
  let voltage_sin = voltage*sin(phase)
  let icos = 0
  let isin = 0
  let vcos = 0
  let vsin = 0
  meas tran icos integ current_cos from=$&period to=$&stop_time > /dev/null
  meas tran isin integ current_sin from=$&period to=$&stop_time > /dev/null
  meas tran vcos integ voltage_cos from=$&period to=$&stop_time > /dev/null
  meas tran vsin integ voltage_sin from=$&period to=$&stop_time > /dev/null
  if icos*isin*vcos*vsin = 0
    let failures = failures + 1
  else
    let capacitance = (icos*vsin - isin*vcos)/(vcos*vcos + vsin*vsin)/omega
    let cap[code] = capacitance
    let cap_ff = capacitance*1e15
    echo $&code $&cap_ff >> channel_cap.txt
  end
  destroy
  let code = code + 1
end

* steps between adjacent codes
if failures = 0
  let tank = 1/((2*pi*fband)^2*lband)
  let largest = 0
  let code = 0
  while code < 63
    let step = abs(cap[code + 1] - cap[code])
    if step > largest
      let largest = step
    end
    let code = code + 1
  end
  let lsb_max_mhz = fband*largest/(2*tank)/1e6
  let unit_ff = (cap[63] - cap[0])/63*1e15
  let off_ff = cap[0]*1e15
  echo unit_ff = $&unit_ff
  echo off_ff = $&off_ff
  echo lsb_max_mhz = $&lsb_max_mhz
else
  shell rm -f channel_cap.txt
end
.endc

.end
