modchargeamp function bench: discriminator hits for test charges above and below a threshold, through the injector and the detector
* Whole channel as in the pulse bench (every block as transistors). The baseline is read
* as a tester reads it, at the shout pin (20 kOhm and a 5 pF probe) in an operating point
* of this deck with the detector's 1 nA leakage flowing (DR5; second review of the plan,
* case 2): vth = baseline - 2 fC x 20 mV/fC, through 10 kOhm. Four transients, one charge
* each (DR9): 1 fC (no hit expected) and 3 fC (one hit expected), each through the
* injector (strobe rising at 1 us) and through the detector model. hit_errors counts the
* missed and the false rising edges of hit. vbl_offset_mv: idle baseline minus vbl (vref),
* the offset a tester would carry if it took vbl for the baseline. hits_QP: the hits
* counted for Q fC (1 or 3) through the injector (P = 1) or the detector (P = 0).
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
cprobe shout 0 5p
chit hit 0 20f

xch in vinj_lo vinj_hi strobe vth vbl hit shout vdd 0 mca_channel

.control
save v(hit) v(shout) v(vbl)
op
let base = v(shout)
let vbloff = (v(shout) - v(vbl))*1e3
let vthset = base - 2*20e-3
echo "idle_baseline_v = $&base"
echo "vbl_offset_mv = $&vbloff"
echo "vth_v = $&vthset"
alterparam vthv = $&vthset
set errs = 0
foreach q 1 3
  foreach path 1 0
    alterparam qfc = $q
    alterparam via_inj = $path
    reset
    tran 2n 5u 0 10n
    let h = v(hit) gt 0.5*v(hit)[0] + 0.45
    let n = length(h)
    let rises = h[1,n-1]*(1 - h[0,n-2])
    let nhit = mean(rises)*length(rises)
    let expect = 0
    if $q = 3
      let expect = 1
    end
    let err = abs(nhit - expect)
    echo "hits_$q$path = $&nhit"
    let errs = $errs + err
    set errs = "$&errs"
  end
end
let hit_errors = $errs
echo "hit_errors = $&hit_errors"
.endc
.end
