* deliberately overstressed booster, kept as a known case for the stress bench: its
* tie gate settles near 1.685 V at ff_1p32V_85C, over the 1.65 V limit

* top-plate switch with boosted gate

.subckt top_switch tp tn vcm tsw tswb vdd vss

* gate booster
* a tie at vdd gate drive sees 0.58 V at 0.5 V in ss (61 kohm um at l = 0.13 um), and a
* longer channel leaks more at ff, so the gate is lifted to about vcm + vdd instead
* cb of 14 fF against about 6 fF on the gate puts it at 1.54 V in ss and 1.68 V in ff
xcb boost tsw cap_cmim w=3.05u l=3.05u
xpc boost gate vdd boost sg13_lv_pmos w=0.3u l=0.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpg gate tswb boost boost sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* gate pull-down
* the cascode keeps the boosted gate off the lower device's drain
xnc gate vdd mid vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnd mid tswb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ties to vcm
* l = 0.13 um has the highest vth and 1.2 nA/um at vgs = 0 in ff, so w = 0.8 um keeps
* the differential leakage under 1.5 nA with one plate at 0 V
xtp tp gate vcm vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xtn tn gate vcm vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* wire load estimate
cwgate gate vss 2f
cwboost boost vss 1f

.ends top_switch
