modchargeamp model bench, channel: the transistors' peaks to test the model against, and ENC
* filled in by benches/model.py: the corner's header, the leaf cells, the range, each charge
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/mca_csa.spice
.include @ROOT@/spice/mca_channel.spice

vdd vdd 0 {vdd}
* detector: 1 fC as 0.2 uA for 4 ns plus two 1 ns edges; other charges by alter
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
* the shout pin's load: the pad (1 pF), switched to the probe (5 pF) for the noise
cpin shout 0 1p
chit hit 0 20f

* the range pin, a static CMOS input
.param rng=@RNG@
vrng prng 0 {rng*vdd}
rrng prng rng 1k

xch in vinj_lo vinj_hi strobe vth vbl hit shout rng vdd 0 mca_channel

* the detector's shot noise, and Mf's and Mpz's in full, as in the noise bench
.include @ROOT@/benches/channel_shot.spice

.control
op
let base_op = v(xch.shi)
echo "ch_base_v = $&base_op"

* ENC as the noise bench computes it: the pad, then the probe, the worse one
setcs mca_root = "@ROOT@"
source @ROOT@/benches/channel_shot.ngs
noise v(xch.shi) iq dec 20 100 100meg 1
let x = onoise_total
set pad_total = "$&x"
alter cpin 5p
noise v(xch.shi) iq dec 20 100 100meg 1
let x = onoise_total
set probe_total = "$&x"
save v(xch.shi)
tran 1n 4u 0 5n
meas tran base_probe avg v(xch.shi) from=0.7u to=0.99u
meas tran vpk_probe min v(xch.shi) from=1u to=4u
let vpe_probe = (base_probe - vpk_probe)*1.602177e-4
set vpep = "$&vpe_probe"
alter cpin 1p
tran 1n 4u 0 5n
meas tran base_pad avg v(xch.shi) from=0.7u to=0.99u
meas tran vpk_pad min v(xch.shi) from=1u to=4u
let vpe_pad = (base_pad - vpk_pad)*1.602177e-4
let vpe_probe = $vpep
let enc_pad_e = $pad_total/vpe_pad
let enc_probe_e = $probe_total/vpe_probe
echo "enc_pad_e = $&enc_pad_e"
echo "enc_probe_e = $&enc_probe_e"
if enc_pad_e >= enc_probe_e
  let enc_e = enc_pad_e
else
  let enc_e = enc_probe_e
end
echo "enc_e = $&enc_e"

* the test charges, the pad on shout: peak below the baseline and peaking time
@PULSES@
.endc
.end
