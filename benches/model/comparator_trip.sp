comparator trip point by bisection of its first decision

.param vcm = {vref/2}
.param vin = 0
.csparam vhalf = {vdd/2}

vsupply vdd 0 {vdd}
vdriver vdrv 0 {vdd}

* dac stand-in, settled long before the first decision
vinp srcp 0 {vcm + vin/2}
vinn srcn 0 {vcm - vin/2}
rsrcp srcp inp 1k
rsrcn srcn inn 1k
cdacp inp 0 2.36p
cdacn inn 0 2.36p

* clock driver
vclkin clkin 0 pulse({vdd} 0 5n 0.2n 0.2n 31.05n 62.5n)
xdrvn clk clkin 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrvp clk clkin vdrv vdrv sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwclk clk 0 5f

xdut inp inn clk outp outn vdd 0 comparator
cloadp outp 0 10f
cloadn outn 0 10f

* start the set-reset latch in a stable state to avoid a metastable operating point
.nodeset v(outp)=0 v(outn)={vdd}

.save v(outp)

.control
set noaskquit
let lo = -0.04
let hi = 0.04
let mid = 0

* 12 steps resolve 20 uV, and a bound that never moved means the trip point lies outside
* with the 1 ns step limit, mismatch samples 1 and 2 of the extracted comparator at ss
* tripped within 20 uV of the comparator bench's 0.1 ns runs
repeat 12
  let mid = (lo + hi) / 2
  alterparam vin = $&mid
  reset
  tran 0.1n 36n 0 1n
  meas tran decision find v(outp) at=35.5n
  if decision > vhalf
    let hi = mid
  else
    let lo = mid
  end
end

let trip = (lo + hi) / 2
echo "trip_lo = $&lo"
echo "trip_hi = $&hi"
echo "trip_v = $&trip"
.endc

.end
