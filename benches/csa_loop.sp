modchargeamp csa_loop bench: phase margin of the CSA loop for detector capacitance of 1, 2 and 5 pF
* Whole channel, CSA loaded by the shaper. Loop not opened: closed-loop transimpedance
* Z = v(out)/i, ideal feedback Zinf = -1/(g + jwCf), return ratio T = Z/(Zinf - Z).
* Cf from this corner's kit parameters; g = Re(-1/Z) at 1 kHz. Feedthrough (~300 Ohm against
* ~100 kOhm at crossover) neglected. pm_deg = 180 + arg T at |T| = 1.
.include spice/mca_csa.spice
.include spice/mca_channel.spice

vdd vdd 0 {vdd}
* detector model, its capacitance swept by the row (1, 2 and 5 pF)
.param cdet=2p
* the range pin (static CMOS, through 1 kOhm): normal range at 0, high range at 1 (--at rng=1)
.param rng=0
* Cf: 4 units in the normal range, 16 in the high range
.param cf_model={(4+12*rng)*sw_cap_mim_ca*(3.4+sw_cap_mim_dw*1e6)*(3.4+sw_cap_mim_dw*1e6)}
* Cf of the model, carried into the AC results as the magnitude of a source
vcfm ncfm 0 dc 0 ac {cf_model*1e15}
cdet in 0 {cdet}
ileak 0 in 1n
* AC test current into in
iq 0 in dc 0 ac 1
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
* the shout pin's load in the dosimeter, its pad and ESD (about 1 pF); three stages from
* the CSA's loop
cpad shout 0 1p
chit hit 0 20f
* the corner's temperature as a voltage, for the thermal voltage of Mf's law
btemp ntemp 0 v=temper

vrng prng 0 {rng*vdd}
rrng prng rng 1k

xch in vinj_lo vinj_hi strobe vth vbl hit shout rng vdd 0 mca_channel

.control
save v(xch.out) v(ncfm)
ac dec 40 1k 1g
let z = v(xch.out)
let w = 2*pi*frequency
* the ideal feedback: Cf of the model, Mf's conductance at 1 kHz (index 0)
let cfb = real(v(ncfm)[0])*1e-15
let gf = real(-1/z[0])
let zinf = -1/(gf + cfb*w*sqrt(-1))
let t = z/(zinf - z)
let tmag = mag(t)
let tph = cph(t)*180/pi
let t10k = tmag[40]
let t100k = tmag[80]
let t1m = tmag[120]
meas ac fc when tmag=1 fall=1
meas ac phc find tph at=fc
* wrap the phase into (-180, 180]: cph can carry a whole turn from below the crossover
let phw = phc - 360*floor((phc + 180)/360)
let pm_deg = 180 + phw
let cf_est_ff = cfb*1e15
let gfn = gf*1e9
echo "csa_cf_model_ff = $&cf_est_ff"
echo "csa_gf_ns = $&gfn"
echo "csa_t_10khz = $&t10k"
echo "csa_t_100khz = $&t100k"
echo "csa_t_1mhz = $&t1m"
let fcm = fc/1e6
echo "csa_crossover_mhz = $&fcm"
echo "pm_deg = $&pm_deg"
.endc
.end
