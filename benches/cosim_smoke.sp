sar_cosim smoke test under d_cosim
.param vdd=1.2

vclk clk 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
vrst rst_n 0 pwl(0 0 100n 0 101n {vdd})
vcal cal_en 0 0
vaoutp a_outp 0 {vdd}
vaoutn a_outn 0 0
vboutp b_outp 0 0
vboutn b_outn 0 {vdd}

* in_vec, bit 6 first
ain [b_outn b_outp a_outn a_outp cal_en rst_n clk]
+ [dboutn dboutp daoutn daoutp dcal drst dclk] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)

* out_vec, bit 240 first
acore [dboutn dboutp daoutn daoutp dcal drst dclk]
+ [ dvalid ddout9 ddout8 ddout7 ddout6 ddout5 ddout4 ddout3 ddout2 ddout1 ddout0
+ db114 db113 db112 db111 db110 db109 db108 db107 db106 db105 db104 db103
+ db102 db101 db100 db99 db98 db97 db96 db95 db94 db93 db92 db91
+ db90 db89 db88 db87 db86 db85 db84 db83 db82 db81 db80 db79
+ db78 db77 db76 db75 db74 db73 db72 db71 db70 db69 db68 db67
+ db66 db65 db64 db63 db62 db61 db60 db59 db58 db57 db56 db55
+ db54 db53 db52 db51 db50 db49 db48 db47 db46 db45 db44 db43
+ db42 db41 db40 db39 db38 db37 db36 db35 db34 db33 db32 db31
+ db30 db29 db28 db27 db26 db25 db24 db23 db22 db21 db20 db19
+ db18 db17 db16 db15 db14 db13 db12 db11 db10 db9 db8 db7
+ db6 db5 db4 db3 db2 db1 db0 da114 da113 da112 da111 da110
+ da109 da108 da107 da106 da105 da104 da103 da102 da101 da100 da99 da98
+ da97 da96 da95 da94 da93 da92 da91 da90 da89 da88 da87 da86
+ da85 da84 da83 da82 da81 da80 da79 da78 da77 da76 da75 da74
+ da73 da72 da71 da70 da69 da68 da67 da66 da65 da64 da63 da62
+ da61 da60 da59 da58 da57 da56 da55 da54 da53 da52 da51 da50
+ da49 da48 da47 da46 da45 da44 da43 da42 da41 da40 da39 da38
+ da37 da36 da35 da34 da33 da32 da31 da30 da29 da28 da27 da26
+ da25 da24 da23 da22 da21 da20 da19 da18 da17 da16 da15 da14
+ da13 da12 da11 da10 da9 da8 da7 da6 da5 da4 da3 da2
+ da1 da0 ]
+ sar_logic_model
.model sar_logic_model d_cosim simulation="$ROOT/build/cosim/sar_cosim.so"

* ngspice 45 crashed in .meas with all 241 lines on one dac_bridge, so each
* field has its own
* half A up_p
aout_a_up_p [da23 da22 da21 da20 da19 da18 da17 da16 da15 da14 da13 da12 da11 da10 da9 da8 da7 da6 da5 da4 da3 da2 da1 da0]
+ [ctrl_a23 ctrl_a22 ctrl_a21 ctrl_a20 ctrl_a19 ctrl_a18 ctrl_a17 ctrl_a16 ctrl_a15 ctrl_a14 ctrl_a13 ctrl_a12 ctrl_a11 ctrl_a10 ctrl_a9 ctrl_a8 ctrl_a7 ctrl_a6 ctrl_a5 ctrl_a4 ctrl_a3 ctrl_a2 ctrl_a1 ctrl_a0] to_analog
* half A dn_p
aout_a_dn_p [da47 da46 da45 da44 da43 da42 da41 da40 da39 da38 da37 da36 da35 da34 da33 da32 da31 da30 da29 da28 da27 da26 da25 da24]
+ [ctrl_a47 ctrl_a46 ctrl_a45 ctrl_a44 ctrl_a43 ctrl_a42 ctrl_a41 ctrl_a40 ctrl_a39 ctrl_a38 ctrl_a37 ctrl_a36 ctrl_a35 ctrl_a34 ctrl_a33 ctrl_a32 ctrl_a31 ctrl_a30 ctrl_a29 ctrl_a28 ctrl_a27 ctrl_a26 ctrl_a25 ctrl_a24] to_analog
* half A up_n
aout_a_up_n [da71 da70 da69 da68 da67 da66 da65 da64 da63 da62 da61 da60 da59 da58 da57 da56 da55 da54 da53 da52 da51 da50 da49 da48]
+ [ctrl_a71 ctrl_a70 ctrl_a69 ctrl_a68 ctrl_a67 ctrl_a66 ctrl_a65 ctrl_a64 ctrl_a63 ctrl_a62 ctrl_a61 ctrl_a60 ctrl_a59 ctrl_a58 ctrl_a57 ctrl_a56 ctrl_a55 ctrl_a54 ctrl_a53 ctrl_a52 ctrl_a51 ctrl_a50 ctrl_a49 ctrl_a48] to_analog
* half A dn_n
aout_a_dn_n [da95 da94 da93 da92 da91 da90 da89 da88 da87 da86 da85 da84 da83 da82 da81 da80 da79 da78 da77 da76 da75 da74 da73 da72]
+ [ctrl_a95 ctrl_a94 ctrl_a93 ctrl_a92 ctrl_a91 ctrl_a90 ctrl_a89 ctrl_a88 ctrl_a87 ctrl_a86 ctrl_a85 ctrl_a84 ctrl_a83 ctrl_a82 ctrl_a81 ctrl_a80 ctrl_a79 ctrl_a78 ctrl_a77 ctrl_a76 ctrl_a75 ctrl_a74 ctrl_a73 ctrl_a72] to_analog
* half A trk
aout_a_trk [da111 da110 da109 da108 da107 da106 da105 da104 da103 da102 da101 da100 da99 da98 da97 da96]
+ [ctrl_a111 ctrl_a110 ctrl_a109 ctrl_a108 ctrl_a107 ctrl_a106 ctrl_a105 ctrl_a104 ctrl_a103 ctrl_a102 ctrl_a101 ctrl_a100 ctrl_a99 ctrl_a98 ctrl_a97 ctrl_a96] to_analog
* half A trk_lsb, tsw, cclk
aout_a_trk_lsb [da114 da113 da112]
+ [ctrl_a114 ctrl_a113 ctrl_a112] to_analog
* half B up_p
aout_b_up_p [db23 db22 db21 db20 db19 db18 db17 db16 db15 db14 db13 db12 db11 db10 db9 db8 db7 db6 db5 db4 db3 db2 db1 db0]
+ [ctrl_b23 ctrl_b22 ctrl_b21 ctrl_b20 ctrl_b19 ctrl_b18 ctrl_b17 ctrl_b16 ctrl_b15 ctrl_b14 ctrl_b13 ctrl_b12 ctrl_b11 ctrl_b10 ctrl_b9 ctrl_b8 ctrl_b7 ctrl_b6 ctrl_b5 ctrl_b4 ctrl_b3 ctrl_b2 ctrl_b1 ctrl_b0] to_analog
* half B dn_p
aout_b_dn_p [db47 db46 db45 db44 db43 db42 db41 db40 db39 db38 db37 db36 db35 db34 db33 db32 db31 db30 db29 db28 db27 db26 db25 db24]
+ [ctrl_b47 ctrl_b46 ctrl_b45 ctrl_b44 ctrl_b43 ctrl_b42 ctrl_b41 ctrl_b40 ctrl_b39 ctrl_b38 ctrl_b37 ctrl_b36 ctrl_b35 ctrl_b34 ctrl_b33 ctrl_b32 ctrl_b31 ctrl_b30 ctrl_b29 ctrl_b28 ctrl_b27 ctrl_b26 ctrl_b25 ctrl_b24] to_analog
* half B up_n
aout_b_up_n [db71 db70 db69 db68 db67 db66 db65 db64 db63 db62 db61 db60 db59 db58 db57 db56 db55 db54 db53 db52 db51 db50 db49 db48]
+ [ctrl_b71 ctrl_b70 ctrl_b69 ctrl_b68 ctrl_b67 ctrl_b66 ctrl_b65 ctrl_b64 ctrl_b63 ctrl_b62 ctrl_b61 ctrl_b60 ctrl_b59 ctrl_b58 ctrl_b57 ctrl_b56 ctrl_b55 ctrl_b54 ctrl_b53 ctrl_b52 ctrl_b51 ctrl_b50 ctrl_b49 ctrl_b48] to_analog
* half B dn_n
aout_b_dn_n [db95 db94 db93 db92 db91 db90 db89 db88 db87 db86 db85 db84 db83 db82 db81 db80 db79 db78 db77 db76 db75 db74 db73 db72]
+ [ctrl_b95 ctrl_b94 ctrl_b93 ctrl_b92 ctrl_b91 ctrl_b90 ctrl_b89 ctrl_b88 ctrl_b87 ctrl_b86 ctrl_b85 ctrl_b84 ctrl_b83 ctrl_b82 ctrl_b81 ctrl_b80 ctrl_b79 ctrl_b78 ctrl_b77 ctrl_b76 ctrl_b75 ctrl_b74 ctrl_b73 ctrl_b72] to_analog
* half B trk
aout_b_trk [db111 db110 db109 db108 db107 db106 db105 db104 db103 db102 db101 db100 db99 db98 db97 db96]
+ [ctrl_b111 ctrl_b110 ctrl_b109 ctrl_b108 ctrl_b107 ctrl_b106 ctrl_b105 ctrl_b104 ctrl_b103 ctrl_b102 ctrl_b101 ctrl_b100 ctrl_b99 ctrl_b98 ctrl_b97 ctrl_b96] to_analog
* half B trk_lsb, tsw, cclk
aout_b_trk_lsb [db114 db113 db112]
+ [ctrl_b114 ctrl_b113 ctrl_b112] to_analog
* dout_valid, dout
aout_dout [dvalid ddout9 ddout8 ddout7 ddout6 ddout5 ddout4 ddout3 ddout2 ddout1 ddout0]
+ [dout_valid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)

.tran 1n 4.5u
.meas tran valid_rise2 when v(dout_valid)={vdd/2} rise=2
.meas tran valid_rise3 when v(dout_valid)={vdd/2} rise=3
.meas tran valid_fall2 when v(dout_valid)={vdd/2} fall=2
.meas tran valid_period_clocks param='(valid_rise3 - valid_rise2) / 62.5n'
.meas tran valid_width_clocks param='(valid_fall2 - valid_rise2) / 62.5n'
.meas tran dout_code find par('(v(dout9)*512 + v(dout8)*256 + v(dout7)*128 + v(dout6)*64 + v(dout5)*32 + v(dout4)*16 + v(dout3)*8 + v(dout2)*4 + v(dout1)*2 + v(dout0)) / {vdd}') at=3.5u

.end
