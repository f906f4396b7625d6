modchargeamp power bench: supply power of the whole channel at idle, from a transient
* Whole channel idle, leakage on. power_uw = vdd x supply current averaged over 20-40 us
* of a transient (a failed operating point would silently become a transient one).
.include spice/mca_csa.spice
.include spice/mca_channel.spice

vdd vdd 0 {vdd}
* detector model
cdet in 0 2p
ileak 0 in 1n
* no charge: idle
iq 0 in dc 0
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

* the range pin, a static CMOS input: normal range at 0, high range at 1 (--at rng=1)
.param rng=0
vrng prng 0 {rng*vdd}
rrng prng rng 1k

xch in vinj_lo vinj_hi strobe vth vbl hit shout rng vdd 0 mca_channel

.control
save i(vdd) v(vdd)
tran 10n 40u 0 100n
meas tran iavg avg i(vdd) from=20u to=40u
meas tran vsup avg v(vdd) from=20u to=40u
let power_uw = -iavg*vsup*1e6
echo "power_uw = $&power_uw"
.endc
.end
