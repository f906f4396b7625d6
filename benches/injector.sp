modchargeamp injector bench: gain through the on-chip injector against the same charge through the detector model
* Whole channel, strobe coupling estimate (5 aF into in). 1 and 20 fC through the injector
* (strobe rising at 1 us, vinj_hi = vinj_lo + Q/Cinj) and through the detector, one a
* transient (DR9). Cinj from this corner's ca and dw. Post step (injector_post.tcl): Cinj
* again from the capacitor helper (fails beyond 0.1 %), inj_error_pct the worse charge.
.include spice/mca_csa.spice
.include spice/mca_channel.spice

vdd vdd 0 {vdd}
* detector model
cdet in 0 2p
ileak 0 in 1n
* the run: qfc, the charge in fC; via_inj, 1 through the injector, 0 through the detector
.param qfc=1 via_inj=1
.param cinj_ff={sw_cap_mim_ca*1e15*(3.4+sw_cap_mim_dw*1e6)*(3.4+sw_cap_mim_dw*1e6)}
* the detector's charge, Q/5ns for 4 ns plus two 1 ns edges
iq 0 in pulse(0 {(1-via_inj)*qfc*1e-15/5e-9} 1u 1n 1n 4n 100u)
* tester pins
vlo plo 0 0.05
rlo plo vinj_lo 1k
clo vinj_lo 0 100p
vhi phi 0 {0.05 + qfc/cinj_ff}
* Cinj of this corner from the kit's own MIM parameters, ca (w + dw)^2 in fF, as a voltage
vcinj ncinj 0 {cinj_ff}
rhi phi vinj_hi 1k
chi vinj_hi 0 100p
vst pst 0 pulse(0 {vdd*via_inj} 1u 2n 2n 20u 100u)
rst pst strobe 1k
vvth pth 0 0.3
rth pth vth 10k
* the shout pin's load in the dosimeter, its pad and ESD (about 1 pF), where the test-mode
* sequencer fires the injector; a ratio of two runs on one load (a 5 pF probe moves it
* by under 0.001%)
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
save v(xch.shi) v(ncinj)
* test charges: 1 and 20 fC, in the high range 4 and 20 fC (the level window gives 23.4 fC at the lowest density)
set charges = ( 1 20 )
if rngv > 0.5
  set charges = ( 4 20 )
end
echo inj_charges = $charges
foreach q $charges
  foreach path 1 0
    alterparam qfc = $q
    alterparam via_inj = $path
    reset
    tran 1n 4u 0 5n
    meas tran base avg v(xch.shi) from=0.7u to=0.99u
    meas tran vpk min v(xch.shi) from=1u to=4u
    let pk = (base - vpk)*1e3
    let cinj = v(ncinj)[0]
    let step = $q/cinj
    if $path = 1
      echo "inj_peak_inj_mv_q$q = $&pk"
      echo "inj_step_v_q$q = $&step"
      echo "inj_charge_fc_q$q = $q"
      echo "cinj_deck_ff = $&cinj"
    else
      echo "inj_peak_det_mv_q$q = $&pk"
    end
  end
end
.endc
.end
