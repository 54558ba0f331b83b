* top-plate switch with boosted gate

.subckt top_switch tp tn vcm tsw tswb vdd vss

* gate booster
* the gate must stay under the 1.65 V limit at 1.32 V and wcs capacitors, so the boost is
* only about 1.2 vdd, which still leaves the ties 0.75 V of drive at vcm in ss
* the tie gates alone are about 6 fF and nonlinear, so most of the gate load is a mim
* ballast and the boost ratio follows the capacitor corners instead of the mos ones
* cb 24.6 fF against 11 fF of ballast gives 1.58 V worst case at 1.32 V and 1.26 V in ss
xcb boost tsw cap_cmim w=4u l=4u
xcg gate vss cap_cmim w=2.65u l=2.65u
* 0.3 um refills cb in a few ns of the 690 ns off phase, 60 uA/um at 1 V in ss
xpc boost gate vdd boost sg13_lv_pmos w=0.3u l=0.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 1.5 um carries 120 uA at 1 V in ss, so the gate keeps up with the 0.2 ns lift of cb
* and the boost node cannot run ahead of it
xpg gate tswb boost boost sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* gate pull-down
* the cascode keeps the boosted gate off the lower device's drain
xnc gate vdd mid vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnd mid tswb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ties to vcm
* l = 0.13 um has the highest vth and 1.2 nA/um at vgs = 0 in ff, so w = 0.8 um keeps
* the differential leakage under 1.5 nA with one plate at 0 V
* 49 uA/um at 0.8 V in ss settles the plates well inside the 250 ns of tracking
xtp tp gate vcm vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xtn tn gate vcm vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* wire load estimate
cwgate gate vss 2f
cwboost boost vss 1f

.ends top_switch
