comparator decision time at its own trip point

.param vcm = {vref/2}
.param vfirst = 0
.param vsecond = 0
.param rsource = 1k
.csparam vhalf = {vdd/2}

vsupply vdd 0 {vdd}
vdriver vdrv 0 {vdd}

* dac stand-in
* the input steps to vsecond during the first reset phase and settles for 12 time constants
vinp srcp 0 pwl(0 {vcm+vfirst/2} 38n {vcm+vfirst/2} 39n {vcm+vsecond/2})
vinn srcn 0 pwl(0 {vcm-vfirst/2} 38n {vcm-vfirst/2} 39n {vcm-vsecond/2})
rsrcp srcp inp {rsource}
rsrcn srcn inn {rsource}
cdacp inp 0 2.36p
cdacn inn 0 2.36p

* clock driver
vclkin clkin 0 pulse({vdd} 0 5n 0.2n 0.2n 31.05n 62.5n)
xdrvn clk clkin 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrvp clk clkin vdrv vdrv sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwclk clk 0 5f

xdut inp inn clk outp outn vdd 0 comparator

* logic input behind a bridge plus wire
cloadp outp 0 10f
cloadn outn 0 10f

* start the set-reset latch in a stable state to avoid a metastable operating point
.nodeset v(outp)=0 v(outn)={vdd}

.save v(inp) v(inn) v(clk) v(outp) v(outn) i(vsupply)

.control
set noaskquit

* results live in the const plot, which every later plot can see
let lo = -0.04
let hi = 0.04
let steps = 0
let bracket = 0
let trip = 0
let mid = 0
let worst = 0
let first = 0
let second = 0
let up = 0
let down = 0
let energy = 0
let kickback = 0
let kickback_eval = 0

* bracket check
alterparam vfirst = -0.04
alterparam vsecond = -0.04
reset
tran 0.1n 36n
meas tran declo find v(outp) at=35.5n
if declo < vhalf
  let bracket = bracket + 1
end
let steps = steps + 1
alterparam vfirst = 0.04
alterparam vsecond = 0.04
reset
tran 0.1n 36n
meas tran dechi find v(outp) at=35.5n
if dechi > vhalf
  let bracket = bracket + 1
end
let steps = steps + 1

* trip search
repeat 14
  let mid = (lo + hi) / 2
  alterparam vfirst = $&mid
  alterparam vsecond = $&mid
  reset
  tran 0.1n 36n
  meas tran decision find v(outp) at=35.5n
  if decision > vhalf
    let hi = mid
  else
    let lo = mid
  end
  let steps = steps + 1
end
let trip = (lo + hi) / 2
echo "search_steps = $&steps"

* delay with outp rising
let first = trip - 0.02
let second = trip + 0.0005
alterparam vfirst = $&first
alterparam vsecond = $&second
reset
tran 0.1n 130n
meas tran up_outp trig v(clk) val=$&vhalf rise=2 targ v(outp) val=$&vhalf td=60n rise=1
meas tran up_outn trig v(clk) val=$&vhalf rise=2 targ v(outn) val=$&vhalf td=60n fall=1
meas tran charge integ i(vsupply) from=67.5n to=130n
let energy = abs(charge) * vhalf * 2
let up = up_outp
if up_outn > up
  let up = up_outn
end

* delay with outp falling
let first = trip + 0.02
let second = trip - 0.0005
alterparam vfirst = $&first
alterparam vsecond = $&second
reset
tran 0.1n 130n
meas tran down_outp trig v(clk) val=$&vhalf rise=2 targ v(outp) val=$&vhalf td=60n fall=1
meas tran down_outn trig v(clk) val=$&vhalf rise=2 targ v(outn) val=$&vhalf td=60n rise=1
let down = down_outp
if down_outn > down
  let down = down_outn
end

* kickback onto floating plates
alterparam rsource = 1g
alterparam vfirst = $&second
alterparam vsecond = $&second
reset
tran 0.1n 67n
meas tran before_p find v(inp) at=4.9n
meas tran before_n find v(inn) at=4.9n
meas tran evaluated_p find v(inp) at=36n
meas tran evaluated_n find v(inn) at=36n
meas tran released_p find v(inp) at=67n
meas tran released_n find v(inn) at=67n
let kickback = abs(released_p - released_n - before_p + before_n)
let kickback_eval = abs(evaluated_p - evaluated_n - before_p + before_n)

let worst = up
if down > worst
  let worst = down
end
if bracket < 2
  echo "trip point outside +/-40 mV"
  let worst = 1e-6
end
let delay_ns = worst * 1e9
let delay_up_ns = up * 1e9
let delay_down_ns = down * 1e9
let offset_mv = abs(trip) * 1e3
let trip_mv = trip * 1e3
let energy_pj = energy * 1e12
let kickback_mv = kickback * 1e3
let kickback_eval_mv = kickback_eval * 1e3
echo "delay_ns = $&delay_ns"
echo "delay_up_ns = $&delay_up_ns"
echo "delay_down_ns = $&delay_down_ns"
echo "offset_mv = $&offset_mv"
echo "trip_mv = $&trip_mv"
echo "energy_pj = $&energy_pj"
echo "kickback_mv = $&kickback_mv"
echo "kickback_eval_mv = $&kickback_eval_mv"
.endc

.end
