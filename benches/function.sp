modchargeamp function bench: discriminator hits for test charges above and below thresholds near both ends of the 0.5-20 fC range, through the injector and the detector
.include spice/mca_csa.spice
.include spice/mca_channel.spice

vdd vdd 0 {vdd}
* detector model
cdet in 0 2p
ileak 0 in 1n
* the run: qfc, the test charge in fC; via_inj, 1 through the injector, 0 through the
* detector; vthv, the threshold voltage, set from the idle baseline below
.param qfc=1 via_inj=1 vthv=0.5
.param cinj_ff={sw_cap_mim_ca*1e15*(3.4+sw_cap_mim_dw*1e6)*(3.4+sw_cap_mim_dw*1e6)}
* the detector's charge, Q/5ns for 4 ns plus two 1 ns edges
iq 0 in pulse(0 {(1-via_inj)*qfc*1e-15/5e-9} 1u 1n 1n 4n 100u)
* tester pins
vlo plo 0 0.05
rlo plo vinj_lo 1k
clo vinj_lo 0 100p
vhi phi 0 {0.05 + qfc/cinj_ff}
rhi phi vinj_hi 1k
chi vinj_hi 0 100p
vst pst 0 pulse(0 {vdd*via_inj} 1u 2n 2n 20u 100u)
rst pst strobe 1k
vvth pth 0 {vthv}
rth pth vth 10k
* the shout pin's load: a tester's 5 pF probe, which reads the idle baseline there (a
* production-test reading)
cprobe shout 0 5p
chit hit 0 20f

* the range pin, a static CMOS input: normal range at 0, high range at 1 (--at rng=1)
.param rng=0
vrng prng 0 {rng*vdd}
rrng prng rng 1k

xch in vinj_lo vinj_hi strobe vth vbl hit shout rng vdd 0 mca_channel

.control
save v(hit) v(shout) v(vbl) v(vdd)
op
let base = v(shout)
let vbloff = (v(shout) - v(vbl))*1e3
echo "idle_baseline_v = $&base"
echo "vbl_offset_mv = $&vbloff"
* What a threshold set from vbl would do (second review of the plan, case 2): vth = vbl -
* 1 fC x 20 mV/fC, idle, no charge; hit_idle_vbl_vth_v is hit's level then (high = stuck).
let vthvbl = v(vbl) - 1*20e-3
alterparam vthv = $&vthvbl
reset
op
let hit_idle_vbl_vth_v = v(hit)
echo "hit_idle_vbl_vth_v = $&hit_idle_vbl_vth_v"
* (vectors live in their plot: what the loop carries across transients is kept in
* shell variables)
let vth_low_v = op1.base - 1*20e-3
let vth_high_v = op1.base - 16*20e-3
echo "vth_low_v = $&vth_low_v"
echo "vth_high_v = $&vth_high_v"
set vthl = "$&vth_low_v"
set vthh = "$&vth_high_v"
set errs_low = 0
set errs_high = 0
foreach q 0.5 2 12 20
  if $q < 5
    alterparam vthv = $vthl
  else
    alterparam vthv = $vthh
  end
  set expect = 0
  if $q = 2
    set expect = 1
  end
  if $q = 20
    set expect = 1
  end
  set lbl = q$q
  if $q = 0.5
    set lbl = q0p5
  end
  foreach path 1 0
    alterparam qfc = $q
    alterparam via_inj = $path
    reset
    tran 2n 5u 0 10n
    let h = v(hit) gt 0.5*v(vdd)
    let n = length(h)
    let rises = h[1,n-1]*(1 - h[0,n-2])
    let nhit = mean(rises)*length(rises)
    let err = abs(nhit - $expect) + h[0] + h[n-1]
    if $path = 1
      echo "hits_inj_$lbl = $&nhit"
    else
      echo "hits_det_$lbl = $&nhit"
    end
    if $q < 5
      let e = $errs_low + err
      set errs_low = "$&e"
    else
      let e = $errs_high + err
      set errs_high = "$&e"
    end
  end
end
let hit_errors_low_vth = $errs_low
let hit_errors_high_vth = $errs_high
let hit_errors = $errs_low + $errs_high
echo "hit_errors_low_vth = $&hit_errors_low_vth"
echo "hit_errors_high_vth = $&hit_errors_high_vth"
echo "hit_errors = $&hit_errors"
.endc
.end
