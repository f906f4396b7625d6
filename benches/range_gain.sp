modchargeamp range_gain bench: shaper peak per fC in the normal range (1 fC) and the high range (4 fC), and their ratio
.include spice/mca_csa.spice
.include spice/mca_channel.spice

vdd vdd 0 {vdd}
.csparam vsup={vdd}
* detector model
cdet in 0 2p
ileak 0 in 1n
* 1 fC: 0.2 uA for 4 ns plus two 1 ns edges; 4 fC set below for the high range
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
* range pin: a static CMOS input through 1 kOhm, set per run below
vrng prng 0 0
rrng prng rng 1k
* the shout pin's load in the dosimeter: pad and ESD, about 1 pF
cpad shout 0 1p
chit hit 0 20f

xch in vinj_lo vinj_hi strobe vth vbl hit shout rng vdd 0 mca_channel

.control
save v(xch.shi)

* normal range, 1 fC
tran 1n 4u 0 5n
meas tran base avg v(xch.shi) from=0.7u to=0.99u
meas tran vpk min v(xch.shi) from=1u to=4u
let gn = (base - vpk)*1e3
set gain_n = "$&gn"

* high range, 4 fC
alter vrng dc = $&vsup
alter @iq[pulse] = [ 0 0.8u 1u 1n 1n 4n 100u ]
tran 1n 4u 0 5n
meas tran base avg v(xch.shi) from=0.7u to=0.99u
meas tran vpk min v(xch.shi) from=1u to=4u
let dsh = deriv(v(xch.shi))
meas tran tpk when dsh=0 cross=1 from=1.2u to=4u
let gain_high_mv_per_fc = (base - vpk)*1e3/4
let peaking_high_us = (tpk - 1.003u)*1e6
let gain_normal_mv_per_fc = $gain_n
let range_gain_ratio = gain_normal_mv_per_fc/gain_high_mv_per_fc
echo "gain_normal_mv_per_fc = $&gain_normal_mv_per_fc"
echo "gain_high_mv_per_fc = $&gain_high_mv_per_fc"
echo "peaking_high_us = $&peaking_high_us"
echo "range_gain_ratio = $&range_gain_ratio"
.endc
.end
