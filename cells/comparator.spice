* strongarm latch with nor set-reset latch

.subckt comparator inp inn clk outp outn vdd vss

* tail switch
* 0.85 kohm um at ss gives about 20 mV of drop at the 160 uA peak
xtail tail clk vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* input pair
* l = 0.5 um peaks id/w at vgs = 0.5 V in ss (6.5 uA/um, gm/id 13.5)
* w l = 6 um2 keeps the pair near 2.3 mV sigma
xinp dp inp tail vss sg13_lv_nmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xinn dn inn tail vss sg13_lv_nmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* integration capacitors
* about 10 fF each lengthens integration, since input noise falls with the drain capacitance
xintp dp vss cap_cmim w=2.6u l=2.6u
xintn dn vss cap_cmim w=2.6u l=2.6u

* cross-coupled pair
* l = 0.3 um lowers vth to 0.42 V in ss and keeps mismatch near 6 mV before the preamp gain
xlatnp lp ln dp vss sg13_lv_nmos w=3u l=0.3u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xlatnn ln lp dn vss sg13_lv_nmos w=3u l=0.3u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* pmos offset is divided by the gain of the first two phases, so l = 0.2 um suffices
xlatpp lp ln vdd vdd sg13_lv_pmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlatpn ln lp vdd vdd sg13_lv_pmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* precharge
* 2.9 kohm um at ss resets the 25 fF drains in under 0.5 ns
xrstlp lp clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrstln ln clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrstdp dp clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrstdn dn clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* latch node buffers
* half the table inverter, near 55 ps into the nor input at ss
xbufnp sp lp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbufpp sp lp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbufnn sn ln vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbufpn sn ln vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* nor set-reset latch
* series pmos doubled to match the table inverter pull-up
xnorp1 outp sn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnorp2 outp outn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnorp3 norp sn vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnorp4 outp outn norp vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnorn1 outn sp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnorn2 outn outp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnorn3 norn sp vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnorn4 outn outp norn vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends comparator
