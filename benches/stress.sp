stress: top switch and its drivers through a long reset and three conversions

* timing
* reset holds tsw high from time zero, conversion k starts at t0 + k us
.param t0=300n
.param tclk=62.5n
.param tconv={16*tclk}
.param toff={t0 + 4*tclk}
.param trial={toff + tclk/2}
.param tstop={t0 + 3*tconv}
.param tgate={toff + 2*tconv - 1n}

* supplies
vvdda vdda_pin 0 {vdd}
rvdda vdda_pin vdd 1
vvref vref_pin 0 {vref}
rvref vref_pin vref 10
xvcm vref vcm 0 vcm_gen

* tsw line from the logic, active low, top switch on in cycles 0 to 3
* the first clock after reset turns it off once, to refresh the booster
vtsw_n tsw_n 0 pwl(0 0 {t0} 0 {t0 + 1n} {vdd} {t0 + tclk} {vdd} {t0 + tclk + 1n} 0
+ {toff} 0 {toff + 1n} {vdd} {t0 + tconv} {vdd} {t0 + tconv + 1n} 0
+ {toff + tconv} 0 {toff + tconv + 1n} {vdd} {t0 + 2*tconv} {vdd} {t0 + 2*tconv + 1n} 0
+ {toff + 2*tconv} 0 {toff + 2*tconv + 1n} {vdd})

* drivers and switch as in the converter half
xdtswn tsw_n tswi vdd 0 driver size=1
xdtswb tswi tswb vdd 0 driver size=1
xdtsw tswb tswd vdd 0 driver size=2
xtop tp tn vcm tswd tswb vdd 0 top_switch

* plate loads
* each plate carries 2.4 pF in four binary parts whose bottom plates follow
* the first four decisions of a full-scale input, so the plates swing 0 to 1 V
xcpa tp vref cap_cmim w=28.23u l=28.23u
xcpb tp bpb cap_cmim w=19.95u l=19.95u
xcpc tp bpc cap_cmim w=14.09u l=14.09u
xcpd tp bpd cap_cmim w=14.09u l=14.09u
xcna tn 0 cap_cmim w=28.23u l=28.23u
xcnb tn bnb cap_cmim w=19.95u l=19.95u
xcnc tn bnc cap_cmim w=14.09u l=14.09u
xcnd tn bnd cap_cmim w=14.09u l=14.09u

* bottom plates
vbpb bpb 0 pulse({vref} 0 {trial} 1n 1n {1*tclk - 1n} {tconv})
vbpc bpc 0 pulse({vref} 0 {trial} 1n 1n {2*tclk - 1n} {tconv})
vbpd bpd 0 pulse({vref} 0 {trial} 1n 1n {3*tclk - 1n} {tconv})
vbnb bnb 0 pulse(0 {vref} {trial} 1n 1n {1*tclk - 1n} {tconv})
vbnc bnc 0 pulse(0 {vref} {trial} 1n 1n {2*tclk - 1n} {tconv})
vbnd bnd 0 pulse(0 {vref} {trial} 1n 1n {3*tclk - 1n} {tconv})

* the plates hang on weak ties in the reset state, and at ss the operating point fails
* from a cold start, so they are held at vcm for it, where a reset of any length leaves them
.ic v(tp)=0.5 v(tn)=0.5
.nodeset v(xtop.gate)={vdd} v(xtop.boost)={vdd}

.csparam tstop={tstop}
.csparam tgate={tgate}

* every node of the top switch over the run, for the post script
.control
set noaskquit
set wr_singlescale
set wr_vecnames
tran 0.1n $&tstop 0 0.5n
wrdata stress_nodes.txt v(tp) v(tn) v(vcm) v(tswd) v(tswb) v(vdd) v(xtop.boost) v(xtop.gate) v(xtop.mid)
meas tran gate_dc_v find v(xtop.gate) at=0
meas tran gate_v find v(xtop.gate) at=$&tgate
meas tran boost_max_v max v(xtop.boost)
.endc

.end
