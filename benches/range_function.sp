modchargeamp range_function bench: discriminator hits in the high range for 8 and 40 fC against a 20 fC threshold
.include spice/mca_csa.spice
.include spice/mca_channel.spice

vdd vdd 0 {vdd}
* detector model
cdet in 0 2p
ileak 0 in 1n
* the run: qfc in fC, via_inj 1 through the injector and 0 through the detector, vthv
.param qfc=8 via_inj=1 vthv=0.5
.param cinj_ff={sw_cap_mim_ca*1e15*(3.4+sw_cap_mim_dw*1e6)*(3.4+sw_cap_mim_dw*1e6)}
iq 0 in pulse(0 {(1-via_inj)*qfc*1e-15/5e-9} 1u 1n 1n 4n 100u)
* tester pins
vlo plo 0 0.05
rlo plo vinj_lo 1k
clo vinj_lo 0 100p
vhi phi 0 {0.05 + via_inj*qfc/cinj_ff}
rhi phi vinj_hi 1k
chi vinj_hi 0 100p
vst pst 0 pulse(0 {vdd*via_inj} 1u 2n 2n 20u 100u)
rst pst strobe 1k
vvth pth 0 {vthv}
rth pth vth 10k
* high range
vrng prng 0 {vdd}
rrng prng rng 1k
cprobe shout 0 5p
chit hit 0 20f

xch in vinj_lo vinj_hi strobe vth vbl hit shout rng vdd 0 mca_channel

.control
save v(hit) v(vdd) v(shout)

* read the idle baseline at the probe, as a tester does; threshold 20 fC x 5 mV/fC below it
op
let vth_v = v(shout) - 20*5e-3
echo "vth_high_range_v = $&vth_v"
set vthh = "$&vth_v"
alterparam vthv = $vthh

set errs = 0
* runs: 1 = 8 fC injector, 2 = 8 fC detector, 3 = 40 fC detector. 40 fC needs 1.6 V on Cinj
* at tt, beyond the injector's level window. An error is a missed or false rise of hit, or
* hit high at the start or the end.
foreach run 1 2 3
  set expect = 0
  alterparam qfc = 8
  alterparam via_inj = 1
  if $run = 2
    alterparam via_inj = 0
  end
  if $run = 3
    alterparam qfc = 40
    alterparam via_inj = 0
    set expect = 1
  end
  reset
  tran 2n 5u 0 10n
  let h = v(hit) gt 0.5*v(vdd)
  let n = length(h)
  let rises = h[1,n-1]*(1 - h[0,n-2])
  let nhit = mean(rises)*length(rises)
  let err = abs(nhit - $expect) + h[0] + h[n-1]
  echo "hits_run$run = $&nhit"
  let e = $errs + err
  set errs = "$&e"
end
let hit_errors = $errs
echo "hit_errors = $&hit_errors"
.endc
.end
