intsplitsar converting a dc input, transistor halves with the logic in d_cosim
.include $ROOT/cells/half.spice
.include $ROOT/cells/intsplitsar.spice

.param vin_fs=0.5
.param tstart=30n period=62.5n
.param tconv2={tstart + 16*period}
.param tconv3={tstart + 32*period}

xdut vinp vinn vref vdda vddd 0 clk rst_n cal_en
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dout_valid intsplitsar

* input through 500 ohm each, 0.5 v common mode
vinp_src inp_src 0 {0.5 + vin_fs*vref/2}
vinn_src inn_src 0 {0.5 - vin_fs*vref/2}
rinp inp_src vinp 500
rinn inn_src vinn 500

* supplies
vref_src vref_src 0 {vref}
rref vref_src vref 10
vdda_src vdda_src 0 {vdd}
rdda vdda_src vdda 1
vddd_src vddd 0 {vdd}

* 16 mhz clock with 1 ns edges
vclk clk 0 pulse(0 {vdd} {tstart} 1n 1n 30.25n 62.5n)

* power-on reset pulse, released before the first edge
* the asynchronous reset acts on its falling edge in the co-simulated logic, so rst_n
* must start high: held low from time zero it never resets the registers
vrst rst_n 0 pwl(0 {vdd} 2n {vdd} 3n 0 10n 0 11n {vdd})
vcal cal_en 0 0

.tran 5n {tconv3 + 3*period}

* supply and reference current over the second conversion
.meas tran idda avg i(vdda_src) from={tconv2} to={tconv3}
.meas tran iref avg i(vref_src) from={tconv2} to={tconv3}

* top plates over the last 10 ns before decision 2 of the second conversion is compared
* the comparator changes its input capacitance once clocked, so both points lie in its reset phase
.meas tran a_d2_early find par('v(xdut.xa.tp)-v(xdut.xa.tn)') at={tconv2 + 6*period - 11n}
.meas tran a_d2_compare find par('v(xdut.xa.tp)-v(xdut.xa.tn)') at={tconv2 + 6*period - 1n}
.meas tran b_d2_early find par('v(xdut.xb.tp)-v(xdut.xb.tn)') at={tconv2 + 6*period - 11n}
.meas tran b_d2_compare find par('v(xdut.xb.tp)-v(xdut.xb.tn)') at={tconv2 + 6*period - 1n}

* output word of the second conversion, loaded early in the third
.meas tran valid find v(dout_valid) at={tconv3 + 1.5*period}
.meas tran bit0 find v(dout0) at={tconv3 + 1.5*period}
.meas tran bit1 find v(dout1) at={tconv3 + 1.5*period}
.meas tran bit2 find v(dout2) at={tconv3 + 1.5*period}
.meas tran bit3 find v(dout3) at={tconv3 + 1.5*period}
.meas tran bit4 find v(dout4) at={tconv3 + 1.5*period}
.meas tran bit5 find v(dout5) at={tconv3 + 1.5*period}
.meas tran bit6 find v(dout6) at={tconv3 + 1.5*period}
.meas tran bit7 find v(dout7) at={tconv3 + 1.5*period}
.meas tran bit8 find v(dout8) at={tconv3 + 1.5*period}
.meas tran bit9 find v(dout9) at={tconv3 + 1.5*period}

* corner values for the post script
.meas tran supply find v(vdda_src) at={tconv2}
.meas tran reference find v(vref_src) at={tconv2}
.meas tran input_fs param='vin_fs'

.end
