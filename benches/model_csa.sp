modchargeamp model bench, CSA: charge gain, Mf's current limit and the swing of out
* filled in by benches/model.py: the corner's header, the leaf cells, the range, the test charge
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/mca_csa.spice
.param rng=@RNG@
.param qtest=@QTEST@
.csparam qtestc={qtest}
* the kit's MIM unit (3.40 um) at this corner, fF: the model's Cinj
.param cunit={sw_cap_mim_ca*1e15*(3.4+sw_cap_mim_dw*1e6)*(3.4+sw_cap_mim_dw*1e6)}
.csparam cunit_ff={cunit}

vdd vdd 0 {vdd}

* detector, test charge, overload
cdet in 0 2p
ileak 0 in 1n
iq 0 in pulse(0 {qtest*0.2u} 1u 1n 1n 4n 100u)
* overload from 8 us: 30 nA a unit of Mf, more than Mf carries even at ten times its current,
* drives out to the end of its swing at about 0.3 V/us in either range
isw 0 in pulse(0 {30n*(1 + 3*rng)} 8u 10n 10n 12u 100u)

* tester pins, strobe held low
vlo plo 0 0.05
rlo plo vinj_lo 1k
clo vinj_lo 0 100p
vhi phi 0 0.05
rhi phi vinj_hi 1k
chi vinj_hi 0 100p
vst pst 0 0
rst pst strobe 1k

* range pin, a static CMOS input
vrng prng 0 {rng*vdd}
rrng prng rng 1k

xbias vdd 0 vbn vbp vcn vcp vgf vref mca_bias
xinj strobe vinj_lo vinj_hi inj vdd 0 mca_injector
xrange rng vgf rngp rngn vgfx vdd 0 mca_range
xcsa in out inj vdd 0 vbn vbp vcn vcp vgf vref vgfx rngp rngn mca_csa
xsh out vref vgf vbn vbp shi vdd 0 mca_shaper

* the channel's wire estimates on these nets, and its strobe coupling into in
cwinj inj 0 3f
cwout out 0 8f
cwshi shi 0 8f
cwbn vbn 0 10f
cwbp vbp 0 10f
cwgf vgf 0 10f
cwbl vref 0 10f
cwrp rngp 0 5f
cwrn rngn 0 5f
cwgx vgfx 0 5f
ccstin strobe in 5a

* Mf's V_SD, and the corner's temperature as a voltage for U_T
bvsd nvsd 0 v=v(in)-v(out)
btemp ntemp 0 v=temper

.control
* operating point: Mf's units carry the leakage, so n I_sat = I_leak / (1 - exp(-V_SD/U_T))
op
let ut = 8.617333e-5*(v(ntemp)+273.15)
let vsd0 = v(nvsd)
let csa_isat_na = 1/(1 - exp(-vsd0/ut))
let csa_limit_na = csa_isat_na - 1
let csa_out_v = v(out)
let csa_in_v = v(in)
let csa_vref_v = v(vref)
let csa_vsd_mv = vsd0*1e3
let csa_ut_mv = ut*1e3
echo "csa_isat_na = $&csa_isat_na"
echo "csa_limit_na = $&csa_limit_na"
echo "csa_out_v = $&csa_out_v"
echo "csa_in_v = $&csa_in_v"
echo "csa_vref_v = $&csa_vref_v"
echo "csa_vsd_mv = $&csa_vsd_mv"
echo "csa_ut_mv = $&csa_ut_mv"
let cunit = cunit_ff
echo "cunit_ff = $&cunit"
set vsd0s = "$&vsd0"
set uts = "$&ut"
set invs = "$&csa_in_v"
set outvs = "$&csa_out_v"

save v(nvsd) v(in) v(out)
tran 1n 20u 0 5n
* out for the shaper's run: its source replays the first 6 us
wrdata csa_out.txt v(out)

* step: V_SD 0.3 and 0.8 us after the charge's centre, taken back to the centre along Mf's
* law, in which exp(V_SD/U_T) relaxes exponentially
let ut = $uts
let vsd0 = $vsd0s
meas tran vsd1 find v(nvsd) at=1.303u
meas tran vsd2 find v(nvsd) at=1.803u
let winf = exp(vsd0/ut)
let w1 = exp(vsd1/ut) - winf
let w2 = exp(vsd2/ut) - winf
let tauf = 0.5u/ln(w1/w2)
let w0 = w1*exp(0.3u/tauf)
let dstep = ut*ln(w0 + winf) - vsd0
let csa_step_mv = dstep*1e3
let csa_cf_ff = qtestc/dstep
let csa_gain_mv_per_fc = 1e3/csa_cf_ff
let csa_tauf_us = tauf*1e6
let csa_limit_decay_na = ut*csa_cf_ff*1e-15/tauf*1e9
echo "csa_step_mv = $&csa_step_mv"
echo "csa_cf_ff = $&csa_cf_ff"
echo "csa_gain_mv_per_fc = $&csa_gain_mv_per_fc"
echo "csa_tauf_us = $&csa_tauf_us"
echo "csa_limit_decay_na = $&csa_limit_decay_na"

* rise: 10 % and 50 % of the step, as one exponential
let v10 = vsd0 + 0.1*dstep
let v50 = vsd0 + 0.5*dstep
meas tran t10 when v(nvsd)=$&v10 rise=1 td=0.99u
meas tran t50 when v(nvsd)=$&v50 rise=1 td=0.99u
let taur = (t50 - t10)/ln(1.8)
let csa_rise_ns = taur*1e9
let csa_start_ns = (t10 - taur*ln(10/9) - 1.003u)*1e9
echo "csa_rise_ns = $&csa_rise_ns"
echo "csa_start_ns = $&csa_start_ns"

* swing: out where in has left its level by 5 mV under the overload (the loop has let go).
* Where in never leaves by 5 mV (an Mf that carries most of the overload), out's lowest level
* under the overload is taken, and csa_swing_at_floor says so.
let inlim = $invs + 5m
let late = time gt 8u
let left = late*(v(in) gt inlim)
if vecmax(left) gt 0.5
  meas tran vfloor find v(out) when v(in)=$&inlim rise=1 td=8u
  echo "csa_swing_at_floor = 0"
else
  let vfloor = vecmin(v(out) + 10*(1 - late))
  echo "csa_swing_at_floor = 1"
end
let csa_swing_mv = ($outvs - vfloor)*1e3
echo "csa_swing_mv = $&csa_swing_mv"
.endc
.end
