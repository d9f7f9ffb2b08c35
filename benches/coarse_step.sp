coarse_step : large-signal step of each coarse unit
* ============================================================================
* coarse_step.sp : coarse bank capacitance against thermometer code
* ============================================================================

.param amp    = 0.53
.param cm     = 0.55
.param freq   = 2.4g
.param settle = 9.5
.param slot   = {(1 + settle)/freq}

.csparam freq   = {freq}
.csparam settle = {settle}

.option method=gear

vdd vdd 0 {vdd}

* tank drive
vp srcp 0 sin({cm} {amp} {freq})
vn srcn 0 sin({cm} {-amp} {freq})
rp srcp tankp 10
rn srcn tankn 10

* thermometer lines, one more each slot
vct0  drvct0  0 pwl(0 0 {1*slot} 0 {1*slot+50p} {vdd})
vct1  drvct1  0 pwl(0 0 {2*slot} 0 {2*slot+50p} {vdd})
vct2  drvct2  0 pwl(0 0 {3*slot} 0 {3*slot+50p} {vdd})
vct3  drvct3  0 pwl(0 0 {4*slot} 0 {4*slot+50p} {vdd})
vct4  drvct4  0 pwl(0 0 {5*slot} 0 {5*slot+50p} {vdd})
vct5  drvct5  0 pwl(0 0 {6*slot} 0 {6*slot+50p} {vdd})
vct6  drvct6  0 pwl(0 0 {7*slot} 0 {7*slot+50p} {vdd})
vct7  drvct7  0 pwl(0 0 {8*slot} 0 {8*slot+50p} {vdd})
vct8  drvct8  0 pwl(0 0 {9*slot} 0 {9*slot+50p} {vdd})
vct9  drvct9  0 pwl(0 0 {10*slot} 0 {10*slot+50p} {vdd})
vct10 drvct10 0 pwl(0 0 {11*slot} 0 {11*slot+50p} {vdd})
vct11 drvct11 0 pwl(0 0 {12*slot} 0 {12*slot+50p} {vdd})
vct12 drvct12 0 pwl(0 0 {13*slot} 0 {13*slot+50p} {vdd})
vct13 drvct13 0 pwl(0 0 {14*slot} 0 {14*slot+50p} {vdd})
vct14 drvct14 0 pwl(0 0 {15*slot} 0 {15*slot+50p} {vdd})
rct0  drvct0  ct0  1k
rct1  drvct1  ct1  1k
rct2  drvct2  ct2  1k
rct3  drvct3  ct3  1k
rct4  drvct4  ct4  1k
rct5  drvct5  ct5  1k
rct6  drvct6  ct6  1k
rct7  drvct7  ct7  1k
rct8  drvct8  ct8  1k
rct9  drvct9  ct9  1k
rct10 drvct10 ct10 1k
rct11 drvct11 ct11 1k
rct12 drvct12 ct12 1k
rct13 drvct13 ct13 1k
rct14 drvct14 ct14 1k

xbank tankp tankn ct0 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14 vdd 0 coarse_bank

.save v(tankp) v(tankn) i(vp) i(vn)

.control
set num_threads=1
shell rm -f coarse_cap.txt
* A unit turns on through its plate pull-downs in about 0.1 ns, but its bias
* inverter kicks the shared off level, which settles through 5 kohm and
* 0.5 pF in about 2.5 ns. Each code therefore settles for 9.5 periods. With
* 1.5 periods the steps alternated by about 1% with the code. The step is
* 1/84 of a period, and a slot holds a whole number of steps, so every code
* sees the same time grid.
let stop_time = 16*(1 + settle)/freq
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
let cap = vector(16)
let failures = 0
let code = 0
while code < 16
  let start = ((1 + settle)*code + settle)*period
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
    let cap[code] = capacitance
    let cap_ff = capacitance*1e15
    echo $&code $&cap_ff >> coarse_cap.txt
  end
  let code = code + 1
end

* largest departure of one unit's step from the mean step
if failures = 0
  let mean = (cap[15] - cap[0])/15
  let spread = 0
  let code = 0
  while code < 15
    let departure = abs(cap[code + 1] - cap[code] - mean)/mean
    if departure > spread
      let spread = departure
    end
    let code = code + 1
  end
  let unit_ff = mean*1e15
  let off_ff = cap[0]*1e15
  let spread_pct = 100*spread
  echo unit_ff = $&unit_ff
  echo off_ff = $&off_ff
  echo spread_pct = $&spread_pct
else
  shell rm -f coarse_cap.txt
end
.endc

.end
