* inverter driver

.subckt driver in out vdd vss size=1
.param wn={max(0.3u*size, 0.15u)}
.param wp={max(0.6u*size, 0.15u)}

* size 1 is 0.3 of the table inverter, about 0.15 ns into a 5 fF switch gate in ss
xp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xn out in vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}

.ends driver
