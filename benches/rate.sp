modchargeamp rate bench: mean input current above the leakage that each range holds with the CSA output inside its swing
.include spice/mca_csa.spice
.include spice/mca_channel.spice

vdd vdd 0 {vdd}
.csparam vsup={vdd}
* detector model, and irate, the mean signal current of a high photon rate
cdet in 0 2p
ileak 0 in 1n
irate 0 in dc 0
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
* range pin, set per sweep below
vrng prng 0 0
rrng prng rng 1k
cpad shout 0 1p
chit hit 0 20f
* the corner's temperature as a voltage, for the thermal voltage of Mf's law
btemp ntemp 0 v=temper

xch in vinj_lo vinj_hi strobe vth vbl hit shout rng vdd 0 mca_channel

.control
save v(xch.out) v(in) v(ntemp)

* each range: Mf's law at the operating point predicts the current, n I_sat - I_leak; a sweep
* of 21 points from 0.7 to 1.3 times that finds where out has fallen by 200 mV, one full-scale
* pulse's swing in either range (20 fC on 100.8 fF, 80 fC on 403 fF). Every point needs gmin
* stepping, so the points are few: against 41 points the figure reads 0.4 % lower at tt.
foreach range 0 1
  if $range = 1
    alter vrng dc = $&vsup
  end
  op
  let out0 = v(xch.out)
  set out_idle = "$&out0"
  let ut = 8.617333e-5*(v(ntemp) + 273.15)
  let pred = 1n/(1 - exp(-(v(in) - v(xch.out))/ut)) - 1n
  let lo = 0.7*pred
  let hi = 1.3*pred + 0.2n
  let st = (hi - lo)/20
  dc irate $&lo $&hi $&st
  let drop = $out_idle - v(xch.out)
  meas dc ifine when drop=0.2 cross=1
  let ina = ifine*1e9
  if $range = 0
    set rate_n = "$&ina"
  else
    set rate_h = "$&ina"
  end
end
let rate_current_normal_na = $rate_n
let rate_current_high_na = $rate_h
echo "rate_current_normal_na = $&rate_current_normal_na"
echo "rate_current_high_na = $&rate_current_high_na"
.endc
.end
