comparator input-referred noise estimate from .noise

.param vcm = {vref/2}
.param vhold = {vdd - 0.2}
.csparam vdropped = {vdd - 0.4}
.csparam vhalf = {vdd/2}

vsupply vdd 0 {vdd}
vdriver vdrv 0 {vdd}

* noise copy held at mid integration
* clk is high, the latch nodes sit at their precharge level and the drains are
* 0.2 V down, each held through 1 mH so that the hold is open near 100 MHz and above
* 1 kohm sits in series because undamped 1 H chokes stalled the transient
vinp inp 0 dc {vcm} ac 1
vinn inn 0 dc {vcm}
vclkhigh clkhigh 0 {vdd}
vholdlatch holdlatch 0 {vdd}
vholddrain holddrain 0 {vhold}
rholdlp holdlatch chokelp 1k
rholdln holdlatch chokeln 1k
rholddp holddrain chokedp 1k
rholddn holddrain chokedn 1k
lholdlp chokelp xnoise.lp 1m
lholdln chokeln xnoise.ln 1m
lholddp chokedp xnoise.dp 1m
lholddn chokedn xnoise.dn 1m
xnoise inp inn clkhigh outpheld outnheld vdd 0 comparator
cloadpheld outpheld 0 10f
cloadnheld outnheld 0 10f
.nodeset v(outpheld)=0 v(outnheld)={vdd} v(outp)=0 v(outn)={vdd}

* timing copy, free running, for the integration window
* its inputs come through the dac stand-in at the common mode
vtimep srcp 0 {vcm}
vtimen srcn 0 {vcm}
rsrcp srcp timep 1k
rsrcn srcn timen 1k
cdacp timep 0 2.36p
cdacn timen 0 2.36p
vclkin clkin 0 pulse({vdd} 0 5n 0.2n 0.2n 31.05n 62.5n)
xdrvn clk clkin 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrvp clk clkin vdrv vdrv sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwclk clk 0 5f
xtime timep timen clk outp outn vdd 0 comparator
cloadp outp 0 10f
cloadn outn 0 10f

.control
set noaskquit
let density = 0
let window = 0

* input-referred density, white above the 1/f corner
noise v(xnoise.dp, xnoise.dn) vinp dec 10 1meg 10g
setplot noise1
let density = inoise_spectrum[20]
let density_1g_nv = inoise_spectrum[30] * 1e9
let point = frequency[20]
echo "density_at_hz = $&point"
echo "noise_density_1g_nv = $&density_1g_nv"

* integration window
* it ends when the drains have fallen by about the latch nmos threshold
tran 0.1n 20n
meas tran integration trig v(clk) val=$&vhalf rise=1 targ v(xtime.dp) val=$&vdropped fall=1
let window = integration

* white density over the equivalent noise bandwidth of an integrator, 1 / (2 window)
let noise_uv = sqrt(density^2 / (2 * window)) * 1e6
let density_nv = density * 1e9
let window_ns = window * 1e9
echo "noise_uv = $&noise_uv"
echo "noise_density_nv = $&density_nv"
echo "integration_ns = $&window_ns"
.endc

.end
