modchargeamp noise bench: equivalent noise charge on the 2 pF, 1 nA detector model, from .noise (an estimate)
* Whole channel as transistors. ENC = output noise at shi (100 Hz - 100 MHz) over the
* peak of one electron (1 fC transient in this deck).
* Detector shot noise: a current source is noiseless, so 2qI comes from a resistor in its
* own loop, copied into in by a CCCS. Mf and Mpz: the kit's model gives a weak-inversion
* channel about two thirds of its shot noise 2q(I_f + I_r), so a generator of the same kind
* adds the rest, taken from a replica at each device's own operating point (channel_shot.ngs).
* The shout pin's load (pad 1 pF, probe 5 pF) sets how much wideband noise stays on shi:
* both run, enc_e is the worse. Post step (noise_post.py): every contributor ranked.
.include spice/mca_csa.spice
.include spice/mca_channel.spice

vdd vdd 0 {vdd}
* detector capacitance: 2 pF for the row; other values by --at cdet=... (datasheet curve)
.param cdet=2p
cdet in 0 {cdet}
ileak 0 in 1n
iq 0 in pulse(0 0.2u 1u 1n 1n 4n 100u) ac 1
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
* the shout pin's load: the pad (1 pF), switched to the probe (5 pF) below
cpin shout 0 1p
chit hit 0 20f

* the range pin, a static CMOS input: normal range at 0, high range at 1 (--at rng=1)
.param rng=0
vrng prng 0 {rng*vdd}
rrng prng rng 1k

xch in vinj_lo vinj_hi strobe vth vbl hit shout rng vdd 0 mca_channel

* the detector's shot noise, and replicas and generators of Mf's and Mpz's full shot noise
.include $ROOT/benches/channel_shot.spice

.control
setcs mca_root = "$ROOT"
* the detector's 2qI, and Mf's and Mpz's full shot noise at this corner's operating point
source $mca_root/benches/channel_shot.ngs

* the pad, then the probe; each integrated plot's name kept
noise v(xch.shi) iq dec 20 100 100meg 1
set pad_plot = $curplot
let x = onoise_total
set pad_total = "$&x"
alter cpin 5p
noise v(xch.shi) iq dec 20 100 100meg 1
set probe_plot = $curplot
let x = onoise_total
set probe_total = "$&x"
save v(xch.shi)

* the probe's peak for one electron, then the pad's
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
let shi_noise_mv = $pad_total*1e3
echo "enc_pad_e = $&enc_pad_e"
echo "enc_probe_e = $&enc_probe_e"
echo "shi_noise_mv = $&shi_noise_mv"

* the worse load's ENC, peak per electron and contributors (for the post step)
if enc_pad_e >= enc_probe_e
  set ence = "$&enc_pad_e"
  set vpe = "$&vpe_pad"
  set worse = $pad_plot
else
  set ence = "$&enc_probe_e"
  set vpe = "$&vpe_probe"
  set worse = $probe_plot
end
setplot $worse
print all > noise_parts.txt
echo "enc_e = $ence"
echo "noise_v_per_e = $vpe"
.endc
.end
