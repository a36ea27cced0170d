* bias start-up: from a PD falling edge and from a supply ramp

.param vdd=1.2
.param ramp=0

* ramp = 0: supply on, PD high until 1 us
* ramp = 1: supply ramps from 0 V over 10 us, PD low
vsup vdd 0 pwl(0 {vdd*(1-ramp)} 10u {vdd})
vpd pdin 0 pwl(0 {vdd*(1-ramp)} 1u {vdd*(1-ramp)} 1.0001u 0)
rpd pdin pd 1k

xbias vdd 0 pd ib1 ib2 vcmi vbcm bias

* ota reference loads, currents probed at their sources
vib1 vdd s1 0
xload1 ib1 ib1 s1 s1 sg13_lv_pmos w=2u l=1u ng=1
vib2 vdd s2 0
xload2 ib2 ib2 s2 s2 sg13_lv_pmos w=1u l=1u ng=1

.control
save i(vib1)
let starts = vector(2)
let events = vector(2)
let events[0] = 1u
let events[1] = 10u
let spans = vector(2)
let spans[0] = 4u
let spans[1] = 13u
let failed = 0

let case = 0
while case < 2
  if case = 1
    alterparam ramp=1
    reset
  end
  let stop = spans[case]
  tran 1n $&stop
  let current = i(vib1)
  let points = length(time)
  let final = current[points - 1]

  * a missing or dead reference must not produce a figure
  if time[points - 1] < stop * 0.999
    echo "error: start-up case $&case stopped early"
    let failed = 1
  end
  if abs(final) < 1u
    echo "error: start-up case $&case has no reference current"
    let failed = 1
  end

  let tail = time ge (stop - 200n)
  if vecmax(abs(current - final) * tail) > 0.002 * abs(final)
    echo "error: start-up case $&case still moving at the end of the run"
    let failed = 1
  end

  let outside = abs(current - final) gt (0.01 * abs(final))
  let after = time ge events[case]
  let last = vecmax(outside * after * vector(points))
  if last < 1
    let settled = events[case]
  else
    let settled = time[last + 1]
  end
  let starts[case] = (settled - events[case]) * 1e9
  let case = case + 1
end

if failed = 0
  let start_edge = starts[0]
  let start_ramp = starts[1]
  echo "start-up from PD edge $&start_edge ns, from supply ramp $&start_ramp ns"
  let start_ns = vecmax(starts)
  echo "start_ns = $&start_ns"
else
  quit 1
end
.endc

.end
