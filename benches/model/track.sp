sampling-gate resistance of a bottom switch and the common-mode reference

.param size_switch = 1
.param levels = 9
.csparam top = {vref}
.csparam step = {vref / (levels - 1)}

vsupply vdd 0 {vdd}
vreference vref 0 {vref}

* sampling gate on, the plate side 1 mV above or below the input
* the difference of the two sweeps cancels junction leakage into the input
vin in 0 0
efollow follow 0 in 0 1
vdelta bot follow 1m
vtrk trk 0 {vdd}
vtrkb trkb 0 0
vupb upb 0 {vdd}
vdn dn 0 0
xsw bot in trk trkb upb dn vref vdd 0 bottom_switch size={size_switch}

* common-mode reference, unloaded
xvcm vref vcm 0 vcm_gen

.control
set noaskquit
op
let vcm_v = v(vcm)
echo "vcm_v = $&vcm_v"

dc vin 0 $&top $&step
alter vdelta dc = -1m
dc vin 0 $&top $&step
let level = v(in)
let ron = 2m / (dc1.vin#branch - vin#branch)

let index = 0
while index < length(ron)
  let value = ron[index]
  let input = level[index]
  echo "level_$&index = $&input"
  echo "ron_$&index = $&value"
  let index = index + 1
end
.endc

.end
