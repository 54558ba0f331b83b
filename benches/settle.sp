settle: sampling network of both halves, full-scale step through 500 ohm

.include $ROOT/cells/half.spice

* decisions of the previous conversion, all at the far end of the range
.param far={0 - vin_fs - (vin_fs == 0)}
.param hi_prev={vdd*(far > 0)}
.param lo_prev={vdd*(far < 0)}
.param t0=5n
.param tsample={t0 + 250n}
* the top plates float from about 1 ns after tsample, so their charge is frozen here
.param tmeasure={t0 + 260n}

* supplies
vvdda vdda_pin 0 {vdd}
rvdda vdda_pin vdda 1
vvref vref_pin 0 {vref}
rvref vref_pin vref 10

* differential input step about a 0.5 V common mode
vvinp vinp_src 0 pwl(0 {0.5 + 0.5*far} {t0} {0.5 + 0.5*far} {t0 + 1n} {0.5 + 0.5*vin_fs})
vvinn vinn_src 0 pwl(0 {0.5 - 0.5*far} {t0} {0.5 - 0.5*far} {t0 + 1n} {0.5 - 0.5*vin_fs})
rinp vinp_src vinp 500
rinn vinn_src vinn 500

* control lines at vdd level with 1 ns edges, track and top-switch lines active low
vlo lo 0 0
vhi hi 0 {vdd}
vrelease release 0 pwl(0 {vdd} {t0} {vdd} {t0 + 1n} 0)
vhigh_prev high_prev 0 pwl(0 {hi_prev} {t0} {hi_prev} {t0 + 1n} 0)
vlow_prev low_prev 0 pwl(0 {lo_prev} {t0} {lo_prev} {t0 + 1n} 0)
vhold_high hold_high 0 pwl(0 {hi_prev} {t0} {hi_prev} {t0 + 1n} {vdd})
vhold_low hold_low 0 pwl(0 {lo_prev} {t0} {lo_prev} {t0 + 1n} {vdd})
vtsw_n tsw_n 0 pwl(0 {vdd} {t0} {vdd} {t0 + 1n} 0 {tsample} 0 {tsample + 1n} {vdd})

* vcm for both halves
xvcm vref vcm 0 vcm_gen

* two halves on the same inputs, unused units 15 and 7
xa vinp vinn vref vcm vdda 0 outp_a outn_a
+ high_prev high_prev high_prev high_prev high_prev high_prev high_prev high_prev high_prev high_prev high_prev high_prev
+ high_prev high_prev high_prev lo high_prev high_prev high_prev high_prev high_prev high_prev high_prev lo
+ low_prev low_prev low_prev low_prev low_prev low_prev low_prev low_prev low_prev low_prev low_prev low_prev
+ low_prev low_prev low_prev hi low_prev low_prev hold_low low_prev low_prev low_prev low_prev release
+ low_prev low_prev low_prev low_prev low_prev low_prev low_prev low_prev low_prev low_prev low_prev low_prev
+ low_prev low_prev low_prev lo low_prev low_prev low_prev low_prev low_prev low_prev low_prev release
+ high_prev high_prev high_prev high_prev high_prev high_prev high_prev high_prev high_prev high_prev high_prev high_prev
+ high_prev high_prev high_prev hi high_prev high_prev hold_high high_prev high_prev high_prev high_prev lo
+ release release release release release release release release release release release release
+ release release release hi release tsw_n lo
+ half
xb vinp vinn vref vcm vdda 0 outp_b outn_b
+ high_prev high_prev high_prev high_prev high_prev high_prev high_prev lo high_prev high_prev high_prev high_prev
+ high_prev high_prev high_prev high_prev high_prev high_prev high_prev high_prev high_prev high_prev high_prev lo
+ low_prev low_prev low_prev low_prev low_prev low_prev low_prev hi low_prev low_prev low_prev low_prev
+ low_prev low_prev low_prev low_prev low_prev low_prev hold_low low_prev low_prev low_prev low_prev release
+ low_prev low_prev low_prev low_prev low_prev low_prev low_prev lo low_prev low_prev low_prev low_prev
+ low_prev low_prev low_prev low_prev low_prev low_prev low_prev low_prev low_prev low_prev low_prev release
+ high_prev high_prev high_prev high_prev high_prev high_prev high_prev hi high_prev high_prev high_prev high_prev
+ high_prev high_prev high_prev high_prev high_prev high_prev hold_high high_prev high_prev high_prev high_prev lo
+ release release release release release release release hi release release release release
+ release release release release release tsw_n lo
+ half

* comparator outputs load a logic input each
coutp_a outp_a 0 2f
coutn_a outn_a 0 2f
coutp_b outp_b 0 2f
coutn_b outn_b 0 2f

* sampled input from the top-plate charge, in volts
* a top plate carries 1104 Cu of dac and about 54 Cu of wire, tie and comparator input
bsample_a sample_a 0 v={(1158*(v(xa.tn) - v(xa.tp))
+ + 64*(v(xa.bp0) - v(xa.bn0)) + 64*(v(xa.bp1) - v(xa.bn1)) + 64*(v(xa.bp2) - v(xa.bn2)) + 64*(v(xa.bp3) - v(xa.bn3))
+ + 64*(v(xa.bp4) - v(xa.bn4)) + 64*(v(xa.bp5) - v(xa.bn5)) + 64*(v(xa.bp6) - v(xa.bn6)) + 64*(v(xa.bp7) - v(xa.bn7))
+ + 64*(v(xa.bp8) - v(xa.bn8)) + 64*(v(xa.bp9) - v(xa.bn9)) + 64*(v(xa.bp10) - v(xa.bn10)) + 64*(v(xa.bp11) - v(xa.bn11))
+ + 64*(v(xa.bp12) - v(xa.bn12)) + 64*(v(xa.bp13) - v(xa.bn13)) + 64*(v(xa.bp14) - v(xa.bn14)) + 64*(v(xa.bp15) - v(xa.bn15))
+ + 32*(v(xa.bp16) - v(xa.bn16)) + 16*(v(xa.bp17) - v(xa.bn17)) + 16*(v(xa.bp18) - v(xa.bn18)) + 8*(v(xa.bp19) - v(xa.bn19))
+ + 4*(v(xa.bp20) - v(xa.bn20)) + 2*(v(xa.bp21) - v(xa.bn21)) + 1*(v(xa.bp22) - v(xa.bn22)) + 1*(v(xa.bp23) - v(xa.bn23))
+ ) / 1024}
bsample_b sample_b 0 v={(1158*(v(xb.tn) - v(xb.tp))
+ + 64*(v(xb.bp0) - v(xb.bn0)) + 64*(v(xb.bp1) - v(xb.bn1)) + 64*(v(xb.bp2) - v(xb.bn2)) + 64*(v(xb.bp3) - v(xb.bn3))
+ + 64*(v(xb.bp4) - v(xb.bn4)) + 64*(v(xb.bp5) - v(xb.bn5)) + 64*(v(xb.bp6) - v(xb.bn6)) + 64*(v(xb.bp7) - v(xb.bn7))
+ + 64*(v(xb.bp8) - v(xb.bn8)) + 64*(v(xb.bp9) - v(xb.bn9)) + 64*(v(xb.bp10) - v(xb.bn10)) + 64*(v(xb.bp11) - v(xb.bn11))
+ + 64*(v(xb.bp12) - v(xb.bn12)) + 64*(v(xb.bp13) - v(xb.bn13)) + 64*(v(xb.bp14) - v(xb.bn14)) + 64*(v(xb.bp15) - v(xb.bn15))
+ + 32*(v(xb.bp16) - v(xb.bn16)) + 16*(v(xb.bp17) - v(xb.bn17)) + 16*(v(xb.bp18) - v(xb.bn18)) + 8*(v(xb.bp19) - v(xb.bn19))
+ + 4*(v(xb.bp20) - v(xb.bn20)) + 2*(v(xb.bp21) - v(xb.bn21)) + 1*(v(xb.bp22) - v(xb.bn22)) + 1*(v(xb.bp23) - v(xb.bn23))
+ ) / 1024}

* the previous conversion ends with both top plates near vcm, its residue being a few Cu,
* and with each comparator latch holding a decision rather than the metastable operating point
.ic v(xa.tp)=0.5 v(xa.tn)=0.5 v(xb.tp)=0.5 v(xb.tn)=0.5 v(outp_a)=0 v(outp_b)=0

.tran 0.5n {tmeasure} 0 5n

.meas tran sample_a find v(sample_a) at={tmeasure}
.meas tran sample_b find v(sample_b) at={tmeasure}
.meas tran error_a_lsb param='abs(sample_a - vin_fs) / 1.953m'
.meas tran error_b_lsb param='abs(sample_b - vin_fs) / 1.953m'
.meas tran error_lsb param='max(error_a_lsb, error_b_lsb)'

.end
