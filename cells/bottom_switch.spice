* bottom-plate switch: sampling gate and reference inverter

.subckt bottom_switch bot in trk trkb upb dn vref vdd vss size=1
* size is the plate capacitance in 64 Cu units
.param wtn={max(1u*size, 0.15u)}
.param wtp={max(1u*size, 0.15u)}
.param wsp={max(1.1u*size, 0.15u)}
.param wsn={max(0.3u*size, 0.15u)}

* sampling gate
* l = 0.5 um is the lowest nmos resistance at mid-rail in ss, 9.5 kohm um at 0.5 V
* l = 0.3 um pmos carries 0.6 to 1 V, so the gate stays under 21 kohm um (3 ns on 64 Cu)
xtn bot trk in vss sg13_lv_nmos w={wtn} l=0.5u as={wtn*0.34u} ad={wtn*0.34u} ps={2*(wtn+0.34u)} pd={2*(wtn+0.34u)}
xtp bot trkb in vdd sg13_lv_pmos w={wtp} l=0.3u as={wtp*0.34u} ad={wtp*0.34u} ps={2*(wtp+0.34u)} pd={2*(wtp+0.34u)}

* reference inverter
* the pmos matches the nmos resistance (2.64 and 0.70 kohm um at tt, 2.87 and 0.85 at ss),
* so the comparator's common-mode kickback moves both top plates alike whatever the code
* pmos 2.4 kohm at 1 V in tt, 0.33 ns on 64 Cu
* nmos 2.3 kohm at 0 V in tt, 0.32 ns on 64 Cu
xsp bot upb vref vdd sg13_lv_pmos w={wsp} l=0.13u as={wsp*0.34u} ad={wsp*0.34u} ps={2*(wsp+0.34u)} pd={2*(wsp+0.34u)}
xsn bot dn vss vss sg13_lv_nmos w={wsn} l=0.13u as={wsn*0.34u} ad={wsn*0.34u} ps={2*(wsn+0.34u)} pd={2*(wsn+0.34u)}

.ends bottom_switch
