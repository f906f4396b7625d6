mca_csa design bench: the CSA output's step for 1 fC, its 10-90% rise and its settling tail
* The whole channel as in the pulse bench (mca_channel: the CSA loaded by the shaper's Cpz
* into OTA1's summing node; tester pins, probe and logic loads the same), detector 1 pF and
* then 2 pF with 1 nA leakage. The charge: 1 fC in 0.5 ns at t0 = 1 us (2.5 uA, 0.1 ns
* edges, 0.3 ns flat).
* Mf starts draining Cf at once (Cf/g ~ 1-2 us), so the output is no flat step. The step is
* taken with Mf's drain put back: y = (base - out) + dQ_Mf/Cfb, with dQ_Mf the charge Mf has
* carried from in to out beyond its idle current since the charge (its drain current,
* integrated). Cfb, the feedback capacitance as the loop sees it, comes from the same run:
* once the step has settled, out moves only by Mf's drain, so Cfb = d(dQ_Mf)/d(out) between
* t0 + 0.6 us and t0 + 1.4 us. y is normalised by its plateau (mean over t0 + 0.6 to
* 1.4 us).
* Figures (suffix _1p, _2p): out_step_mv (the plateau: Q/Cfb seen at out), cfb_ff, rise_ns
* (10-90%), t85_ns t95_ns t99_ns (from t0 to the last crossing of 85, 95, 99% of the
* plateau); and of the output as it is, Mf's drain included: raw_peak_pct (its peak against
* the plateau), raw_rise_ns (10-90% of that peak).
.include kit.spice
.include spice/mca_bias.spice
.include spice/mca_injector.spice
.include spice/mca_range.spice
.include spice/mca_shaper.spice
.include spice/mca_disc.spice
.include spice/mca_csa_core.spice
.include spice/mca_csa_src.spice
.include spice/mca_csa.spice
.include spice/mca_channel.spice

vdd vdd 0 {vdd}
cdet in 0 1p
ileak 0 in 1n
iq 0 in pulse(0 2.5u 1u 0.1n 0.1n 0.3n 100u)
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
cprobe shout 0 5p
chit hit 0 20f

* the range pin, a static CMOS input: normal range at 0, high range at 1 (--at rng=1)
.param rng=0
vrng prng 0 {rng*vdd}
rrng prng rng 1k

xch in vinj_lo vinj_hi strobe vth vbl hit shout rng vdd 0 mca_channel

.control
set num_threads=1
save v(xch.out) @m.xch.xcsa.xcore.xmf.msky130_fd_pr__pfet_01v8_lvt[id]
let t0 = 1.00025u
foreach cd 1 2
  let cdv = $cd*1e-12
  alter cdet = $&cdv
  tran 0.1n 2.5u 0 0.5n
  let imf = abs(@m.xch.xcsa.xcore.xmf.msky130_fd_pr__pfet_01v8_lvt[id])
* every measure is cleared first: a failed meas keeps its old value
  let base = 0
  let imf0 = 0
  meas tran base avg v(xch.out) from=0.7u to=0.99u
  meas tran imf0 avg imf from=0.7u to=0.99u
  let raw = base - v(xch.out)
  let dq = integ(imf - imf0)
  let raw1 = 0
  let raw2 = 0
  let dq1 = 0
  let dq2 = 0
  meas tran raw1 find raw at=1.6u
  meas tran raw2 find raw at=2.4u
  meas tran dq1 find dq at=1.6u
  meas tran dq2 find dq at=2.4u
  let cfb = (dq2 - dq1)/(raw1 - raw2)
  let y = raw + dq/cfb
  let plat = 0
  meas tran plat avg y from=1.6u to=2.4u
  let r = y/plat
  let t10 = 0
  let t90 = 0
  let t85 = 0
  let t95 = 0
  let t99 = 0
  meas tran t10 when r=0.1 cross=1 from=1u
  meas tran t90 when r=0.9 cross=1 from=1u
  meas tran t85 when r=0.85 cross=last from=1u
  meas tran t95 when r=0.95 cross=last from=1u
  meas tran t99 when r=0.99 cross=last from=1u
  let rpk = 0
  let rr10 = 0
  let rr90 = 0
  meas tran rpk max raw from=1u to=2.5u
  let rpk10 = 0.1*rpk
  let rpk90 = 0.9*rpk
  meas tran rr10 when raw=rpk10 cross=1 from=1u
  meas tran rr90 when raw=rpk90 cross=1 from=1u
  let raw_peak_pct = 100*rpk/plat
  let raw_rise_ns = (rr90 - rr10)*1e9
  let out_step_mv = plat*1e3
  let cfb_ff = cfb*1e15
  let rise_ns = (t90 - t10)*1e9
  let t85_ns = (t85 - t0)*1e9
  let t95_ns = (t95 - t0)*1e9
  let t99_ns = (t99 - t0)*1e9
  echo "out_step_mv_{$cd}p = $&out_step_mv"
  echo "cfb_ff_{$cd}p = $&cfb_ff"
  echo "rise_ns_{$cd}p = $&rise_ns"
  echo "t85_ns_{$cd}p = $&t85_ns"
  echo "t95_ns_{$cd}p = $&t95_ns"
  echo "t99_ns_{$cd}p = $&t99_ns"
  echo "raw_peak_pct_{$cd}p = $&raw_peak_pct"
  echo "raw_rise_ns_{$cd}p = $&raw_rise_ns"
end
.endc
.end
