modchargeamp linearity bench: shaper peak against charge over 0.5 to 20 fC, deviation from the best-fit line
* Whole channel; 0.5, 1, 2, 5, 10, 20 fC from the detector, one a transient (DR9).
* inl_pct_fs: largest deviation from the least-squares line, share of the 20 fC peak.
.include spice/mca_csa.spice
.include spice/mca_channel.spice

vdd vdd 0 {vdd}
* detector model
cdet in 0 2p
ileak 0 in 1n
* charge Q: Q/5ns for 4 ns plus two 1 ns edges; the amplitude is set per run below
iq 0 in pulse(0 0.1u 1u 1n 1n 4n 100u)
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
.csparam rngv={rng}

.control
save v(xch.shi)
let q = vector(6)
let pk = vector(6)
let q[0] = 0.5
let q[1] = 1
let q[2] = 2
let q[3] = 5
let q[4] = 10
let q[5] = 20
* the high range's full scale is four times the normal range's: 2 to 80 fC
let charge_scale = 1
if rngv > 0.5
  let q = 4*q
  let charge_scale = 4
end
echo "charge_scale = $&charge_scale"
let i = 0
while i < 6
  let amp = q[i]*1e-15/5e-9
  alter @iq[pulse] = [ 0 $&amp 1u 1n 1n 4n 100u ]
  tran 1n 4u 0 5n
  meas tran base avg v(xch.shi) from=0.7u to=0.99u
  meas tran vpk min v(xch.shi) from=1u to=4u
  let pk[i] = (base - vpk)*1e3
  let i = i + 1
end
let mq = mean(q)
let mp = mean(pk)
let slope = (mean(q*pk) - mq*mp)/(mean(q*q) - mq*mq)
let icpt = mp - slope*mq
let dev = abs(pk - (icpt + slope*q))
let inl_pct_fs = vecmax(dev)/pk[5]*100
let peak_20fc_mv = pk[5]
* each peak, and its deviation from the line (% FS), for the datasheet's curve
let devp = (pk - (icpt + slope*q))/pk[5]*100
let k = 0
foreach lbl 0p5 1 2 5 10 20
  let pkk = pk[k]
  let dvk = devp[k]
  echo "peak_mv_q$lbl = $&pkk"
  echo "dev_pct_q$lbl = $&dvk"
  let k = k + 1
end
echo "lin_slope_mv_per_fc = $&slope"
echo "peak_20fc_mv = $&peak_20fc_mv"
echo "inl_pct_fs = $&inl_pct_fs"
.endc
.end
