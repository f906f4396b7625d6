mca_injector design bench: settling, non-overlap and injected charge for five level pairs
* Five copies of the injector share one strobe source; each has its own tester pins, supply
* and load. Pairs: p1 vlo=0 vhi=1.1 (the widest step of the window), p2 vlo=0.05
* vhi=0.0897 (1 fC at typ), p3 vlo=0.1 vhi=0.9, p4 vlo=0.1 vhi=0.95 (the gates' highest on-resistance,
* ~16 kOhm at ss 1.7 V 0 C, lies near 0.95 V), p5 vlo=0.1 vhi=1.1 (the window's top corner,
* both levels at their highest).
* Strobe: logic level 0..vdd, 2 ns edges, through 1 kOhm; rises at 0.2 us, falls at 1.202 us.
* Tester pins: ideal level -> 1 kOhm -> block pin, 100 pF to ground at the block pin.
* Load: Cinj = kit cap_mim_m3_1 w=3.4 l=3.4 from inj (bottom plate c1) to a 0.85 V source (the
* CSA's virtual ground, top plate c0), plus the 0.7 fF bottom-plate estimate from inj to vss.
* Figures (suffix _p1.._p5 per pair):
*  settle_rise_ns / settle_fall_ns: strobe 50% to the last time inj is off its final level
*    (taken just before the next edge) by more than 0.1% of the step |vhi - vlo|
*  overlap_ns: time both TGs conduct; a TG counts as conducting from the first of its two
*    gates passing 10% of the swing towards on (n gate above 0.1*vdd or p gate below 0.9*vdd)
*    until the last of them is back within 10% of off; max over both edges; <= 0 is a gap
*  charge_error_pct: charge into the 0.85 V source integrated from before the rising edge to
*    1.2 us (just before the strobe's falling edge starts), against Cinj*(vhi - vlo), Cinj = ca*(3.4 + dw)^2 of the corner
*  idd_idle_na: supply current with the strobe still (worst of low and high), qdd_cycle_fc:
*    supply charge over one strobe cycle
* method=trap: with gear the post-run integral of the Cinj current differs from the charge
* gear itself stored by up to 0.06% on the 1 fC pair (a numerical artefact, not the circuit).
.include kit.spice
.include spice/mca_injector.spice

.param cinj = {sw_cap_mim_ca*(3.4 + sw_cap_mim_dw*1e6)*(3.4 + sw_cap_mim_dw*1e6)}
* expose the corner's Cinj (in fF) and the levels to the .control section as node voltages
Vcinj ncinj 0 {cinj*1e15}
Vstrb sts 0 PULSE(0 {vdd} 0.2u 2n 2n 1u 10u)

.subckt inj_load strobe_src inj vtop lo=0 hi=1
* one injector with its supply, tester pins, strobe resistance and CSA-side load
Vdd vddl 0 {vdd}
Rst strobe_src st 1k
Vlo los 0 {lo}
Rlo los vlo 1k
Clo vlo 0 100p
Vhi his 0 {hi}
Rhi his vhi 1k
Chi vhi 0 100p
XI st vlo vhi inj vddl 0 mca_injector
XCinj vtop inj sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
Cpb inj 0 0.7f
Vcsa vtop 0 0.85
.ends inj_load

X1 sts inj1 vt1 inj_load lo=0 hi=1.1
X2 sts inj2 vt2 inj_load lo=0.05 hi=0.0897
X3 sts inj3 vt3 inj_load lo=0.1 hi=0.9
X4 sts inj4 vt4 inj_load lo=0.1 hi=0.95
X5 sts inj5 vt5 inj_load lo=0.1 hi=1.1
* the levels as nodes for the .control section
Vl1 l1 0 0
Vh1 h1 0 1.1
Vl2 l2 0 0.05
Vh2 h2 0 0.0897
Vl3 l3 0 0.1
Vh3 h3 0 0.9
Vl4 l4 0 0.1
Vh4 h4 0 0.95
Vl5 l5 0 0.1
Vh5 h5 0 1.1

.options reltol=1e-5 vntol=1e-8 abstol=1e-15 chgtol=1e-19 method=trap

.control
save ncinj x1.vddl l1 h1 l2 h2 l3 h3 l4 h4 l5 h5
save x1.st inj1 x1.xi.en_hi x1.xi.en_hi_b x1.xi.en_lo x1.xi.en_lo_b v.x1.vcsa#branch v.x1.vdd#branch
save x2.st inj2 x2.xi.en_hi x2.xi.en_hi_b x2.xi.en_lo x2.xi.en_lo_b v.x2.vcsa#branch v.x2.vdd#branch
save x3.st inj3 x3.xi.en_hi x3.xi.en_hi_b x3.xi.en_lo x3.xi.en_lo_b v.x3.vcsa#branch v.x3.vdd#branch
save x4.st inj4 x4.xi.en_hi x4.xi.en_hi_b x4.xi.en_lo x4.xi.en_lo_b v.x4.vcsa#branch v.x4.vdd#branch
save x5.st inj5 x5.xi.en_hi x5.xi.en_hi_b x5.xi.en_lo x5.xi.en_lo_b v.x5.vcsa#branch v.x5.vdd#branch
tran 10p 1.8u 0 50p
meas tran vddv find v(x1.vddl) at=0.1u
meas tran cinjf find v(ncinj) at=0.1u
let vh = vddv/2
let v10 = 0.1*vddv
let v90 = 0.9*vddv
echo "cinj_ff = $&cinjf"
let smax = 0
let omax = -1e9
let cemax = 0
foreach k 1 2 3 4 5
  meas tran lo$k find v(l$k) at=0.1u
  meas tran hi$k find v(h$k) at=0.1u
  let tol = 1e-3*abs(hi$k - lo$k)
  * strobe 50% at the block pin
  meas tran t50r$k when v(x{$k}.st)=$&vh rise=1
  meas tran t50f$k when v(x{$k}.st)=$&vh fall=1
  * final levels, just before the next edge
  meas tran vfr$k find v(inj$k) at=1.19u
  meas tran vff$k find v(inj$k) at=1.79u
  let er$k = abs(v(inj$k) - vfr$k)
  let ef$k = abs(v(inj$k) - vff$k)
  meas tran tsr$k when er$k=$&tol cross=last from=0.15u to=1.19u
  meas tran tsf$k when ef$k=$&tol cross=last from=1.19u to=1.79u
  let sr$k = (tsr$k - t50r$k)*1e9
  let sf$k = (tsf$k - t50f$k)*1e9
  unlet out
  let out = sr$k
  echo "settle_rise_ns_p$k = $&out"
  unlet out
  let out = sf$k
  echo "settle_fall_ns_p$k = $&out"
  * rising edge: TG_lo turns off (en_lo falls, en_lo_b rises), TG_hi turns on
  meas tran a1r$k when v(x{$k}.xi.en_lo)=$&v10 fall=1
  meas tran a2r$k when v(x{$k}.xi.en_lo_b)=$&v90 rise=1
  meas tran b1r$k when v(x{$k}.xi.en_hi)=$&v10 rise=1
  meas tran b2r$k when v(x{$k}.xi.en_hi_b)=$&v90 fall=1
  * falling edge: TG_hi turns off, TG_lo turns on
  meas tran a1f$k when v(x{$k}.xi.en_hi)=$&v10 fall=1
  meas tran a2f$k when v(x{$k}.xi.en_hi_b)=$&v90 rise=1
  meas tran b1f$k when v(x{$k}.xi.en_lo)=$&v10 rise=1
  meas tran b2f$k when v(x{$k}.xi.en_lo_b)=$&v90 fall=1
  let ovr$k = (max(a1r$k, a2r$k) - min(b1r$k, b2r$k))*1e9
  let ovf$k = (max(a1f$k, a2f$k) - min(b1f$k, b2f$k))*1e9
  let ov$k = max(ovr$k, ovf$k)
  unlet out
  let out = ov$k
  echo "overlap_ns_p$k = $&out"
  * charge into the 0.85 V source over the strobe-high window (rise to just before the fall)
  meas tran q$k integ v.x{$k}.vcsa#branch from=0.15u to=1.2u
  let qid$k = cinjf*1e-15*(hi$k - lo$k)
  let ce$k = (q$k/qid$k - 1)*100
  unlet out
  let out = ce$k
  echo "charge_error_pct_p$k = $&out"
  * supply: idle current in both still states, charge over one cycle
  meas tran il$k avg v.x{$k}.vdd#branch from=0.1u to=0.19u
  meas tran ih$k avg v.x{$k}.vdd#branch from=1.0u to=1.19u
  meas tran qc$k integ v.x{$k}.vdd#branch from=0.15u to=1.79u
  let idl$k = max(abs(il$k), abs(ih$k))*1e9
  let qcy$k = -qc$k*1e15
  unlet out
  let out = idl$k
  echo "idd_idle_na_p$k = $&out"
  unlet out
  let out = qcy$k
  echo "qdd_cycle_fc_p$k = $&out"
  let smax = max(smax, max(sr$k, sf$k))
  let omax = max(omax, ov$k)
  let cemax = max(cemax, abs(ce$k))
end
echo "settle_max_ns = $&smax"
echo "overlap_max_ns = $&omax"
echo "charge_error_max_pct = $&cemax"
quit
.endc
.end
