modchargeamp model bench, channel: the model's parameters and the 5 fC peak from the transistors
* Run by benches/model.py, which puts the corner's header, the leaf cells and the parents in
* place of the @...@ lines. The channel loaded as in the pulse bench: detector 2 pF and 1 nA,
* tester pins, the pad's 1 pF on shout, 20 fF on hit.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/mca_csa.spice
.include @ROOT@/spice/mca_channel.spice
* the kit's MIM unit (3.40 um) at this corner, fF
.param cunit={sw_cap_mim_ca*1e15*(3.4+sw_cap_mim_dw*1e6)*(3.4+sw_cap_mim_dw*1e6)}
.csparam cunit_ff={cunit}

vdd vdd 0 {vdd}
* detector: 1 fC as 0.2 uA for 4 ns plus two 1 ns edges; 5 fC below
cdet in 0 2p
ileak 0 in 1n
iq 0 in pulse(0 0.2u 1u 1n 1n 4n 100u) ac 1
* tester pins
vlo plo 0 0.05
rlo plo vinj_lo 1k
clo vinj_lo 0 100p
vhi phi 0 0.05
rhi phi vinj_hi 1k
chi vinj_hi 0 100p
vst pst 0 0
rst pst strobe 1k
vvth pth 0 0.3
rth pth vth 10k
* loads: the pad on shout, a logic input on hit
cpad shout 0 1p
chit hit 0 20f
* the corner's temperature as a voltage, for Mf's U_T
btemp ntemp 0 v=temper

* the range pin, a static CMOS input: normal range at 0, high range at 1 (--at rng=1)
.param rng=0
vrng prng 0 {rng*vdd}
rrng prng rng 1k

xch in vinj_lo vinj_hi strobe vth vbl hit shout rng vdd 0 mca_channel

* the detector's shot noise, and Mf's and Mpz's in full, as in the noise bench
.include @ROOT@/benches/channel_shot.spice

.control
op
let ut = 8.617333e-5*(v(ntemp)+273.15)
let vsd = v(in) - v(xch.out)
let mf_isat_na = 1/(1 - exp(-vsd/ut))
let base_v = v(xch.shi)
let vbl_v = v(vbl)
let cunit = cunit_ff
echo "mf_isat_na = $&mf_isat_na"
echo "base_v = $&base_v"
echo "vbl_v = $&vbl_v"
echo "cunit_ff = $&cunit"
* noise on the pad, the shot noise counted in full
setcs mca_root = "@ROOT@"
source @ROOT@/benches/channel_shot.ngs
noise v(xch.shi) iq dec 20 100 100meg 1
let x = onoise_total
set onz = "$&x"
save v(xch.shi)
* 1 fC
tran 1n 4u 0 5n
meas tran base1 avg v(xch.shi) from=0.7u to=0.99u
meas tran vpk1 min v(xch.shi) from=1u to=4u
let dsh = deriv(v(xch.shi))
meas tran tpk1 when dsh=0 cross=1 from=1.2u to=4u
let gain_mv_per_fc = (base1 - vpk1)*1e3
let peaking_us = (tpk1 - 1.003u)*1e6
let enc_e = $onz/((base1 - vpk1)*1.602176634e-4)
echo "gain_mv_per_fc = $&gain_mv_per_fc"
echo "peaking_us = $&peaking_us"
echo "enc_e = $&enc_e"
* 5 fC
alter @iq[pulse] = [ 0 1u 1u 1n 1n 4n 100u ]
tran 1n 4u 0 5n
meas tran base5 avg v(xch.shi) from=0.7u to=0.99u
meas tran vpk5 min v(xch.shi) from=1u to=4u
let peak5_mv = (base5 - vpk5)*1e3
echo "peak5_mv = $&peak5_mv"
.endc
.end
