modchargeamp range_settle bench: shout back at its idle level after rng toggles, normal to high and high to normal
.include spice/mca_csa.spice
.include spice/mca_channel.spice

vdd vdd 0 {vdd}
.csparam vsup={vdd}
* detector model, no charge
cdet in 0 2p
ileak 0 in 1n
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
* range pin: a static level, then a 10 ns edge at 10 us (set per run below)
vrng prng 0 0
rrng prng rng 1k
cpad shout 0 1p
chit hit 0 20f

xch in vinj_lo vinj_hi strobe vth vbl hit shout rng vdd 0 mca_channel

.control
save v(shout) v(xch.vgf)
let lo = 0
let hi = vsup

* idle shout in each range
op
let idle_normal_v = v(shout)
set idle_n = "$&idle_normal_v"
alter vrng dc = $&hi
op
let idle_high_v = v(shout)
set idle_h = "$&idle_high_v"

* normal to high: the settling time runs from the toggle to the last time shout is more than
* 1 mV from the new range's idle level
alter @vrng[pwl] = [ 0 $&lo 10u $&lo 10.01u $&hi ]
tran 20n 410u 0 100n
let dev = abs(v(shout) - $idle_h)
meas tran tup when dev=1m fall=last from=10u to=410u
meas tran dup max dev from=10u to=410u
meas tran gup max v(xch.vgf) from=10u to=410u
meas tran g0 avg v(xch.vgf) from=5u to=9.9u
let settle_up_us = (tup - 10u)*1e6
let shout_jump_up_mv = dup*1e3
let vgf_jump_up_mv = (gup - g0)*1e3
echo "shout_jump_up_mv = $&shout_jump_up_mv"
echo "vgf_jump_up_mv = $&vgf_jump_up_mv"
set s_up = "$&settle_up_us"

* high to normal
alter @vrng[pwl] = [ 0 $&hi 10u $&hi 10.01u $&lo ]
tran 20n 410u 0 100n
let dev = abs(v(shout) - $idle_n)
meas tran tdn when dev=1m fall=last from=10u to=410u
meas tran ddn max dev from=10u to=410u
let shout_jump_down_mv = ddn*1e3
echo "shout_jump_down_mv = $&shout_jump_down_mv"
let settle_down_us = (tdn - 10u)*1e6
let settle_up_us = $s_up
let range_settle_us = settle_up_us
if settle_down_us > range_settle_us
  let range_settle_us = settle_down_us
end
let idle_normal_v = $idle_n
let idle_high_v = $idle_h
echo "idle_normal_v = $&idle_normal_v"
echo "idle_high_v = $&idle_high_v"
echo "settle_up_us = $&settle_up_us"
echo "settle_down_us = $&settle_down_us"
echo "range_settle_us = $&range_settle_us"
.endc
.end
