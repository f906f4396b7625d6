modchargeamp pulse bench: 1 fC from the detector model through the whole channel; gain and peaking time at the shaper peak
* Whole channel as transistors. Detector: 2 pF, 1 nA, 5 ns charge pulse at 1 us.
* Tester pins through 1 kOhm (100 pF at the level pins), vth through 10 kOhm, pad 1 pF on
* shout, 20 fF on hit. Also prints vgf_v, mf_isat_na (from Mf's V_SD at 1 nA), in_dc_v (the
* detector's bias point) and vref_in_mv (DR4, DR6).
.include spice/mca_csa.spice
.include spice/mca_channel.spice

vdd vdd 0 {vdd}
* detector model
cdet in 0 2p
ileak 0 in 1n
* 1 fC: 0.2 uA for 4 ns plus two 1 ns edges (area 0.2 uA x 5 ns)
iq 0 in pulse(0 0.2u 1u 1n 1n 4n 100u)
* tester pins
vlo plo 0 0.05
rlo plo vinj_lo 1k
clo vinj_lo 0 100p
vhi phi 0 0.09
rhi phi vinj_hi 1k
chi vinj_hi 0 100p
vst pst 0 0
rst pst strobe 1k
vvth pth 0 0.3
rth pth vth 10k
* the shout pin's load in the dosimeter, its pad and ESD (about 1 pF): the figure is the dosimeter's
cpad shout 0 1p
chit hit 0 20f
* the corner's temperature as a voltage, for the thermal voltage of Mf's law
btemp ntemp 0 v=temper

* the range pin, a static CMOS input: normal range at 0, high range at 1 (--at rng=1)
.param rng=0
vrng prng 0 {rng*vdd}
rrng prng rng 1k

xch in vinj_lo vinj_hi strobe vth vbl hit shout rng vdd 0 mca_channel

.control
save v(xch.shi) v(in) v(vbl) v(xch.out) v(xch.vgf) v(ntemp)
op
let ut = 8.617333e-5*(v(ntemp)+273.15)
let vsd = v(in) - v(xch.out)
let isat = 1e-9/(1 - exp(-vsd/ut))
let vgf_v = v(xch.vgf)
let mf_isat_na = isat*1e9
let vref_in_mv = (v(vbl) - v(in))*1e3
let in_dc_v = v(in)
echo "in_dc_v = $&in_dc_v"
echo "vgf_v = $&vgf_v"
echo "mf_isat_na = $&mf_isat_na"
echo "vref_in_mv = $&vref_in_mv"
tran 1n 4u 0 5n
meas tran base avg v(xch.shi) from=0.7u to=0.99u
meas tran vpk min v(xch.shi) from=1u to=4u
let dsh = deriv(v(xch.shi))
meas tran tpk when dsh=0 cross=1 from=1.2u to=4u
let gain_mv_per_fc = (base - vpk)*1e3
let peaking_us = (tpk - 1.003u)*1e6
echo "gain_mv_per_fc = $&gain_mv_per_fc"
echo "peaking_us = $&peaking_us"
.endc
.end
