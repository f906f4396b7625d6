modchargeamp noise bench: equivalent noise charge on the 2 pF, 1 nA detector model, from .noise (an estimate)
* Whole channel as transistors, loaded as in the pulse bench. ENC = integrated output noise
* at the shaper output (.noise, 100 Hz - 100 MHz) over the shaper peak of one electron,
* the peak taken from a 1 fC transient in this deck. ngspice devices are silent in
* transient and a current source is noiseless: the detector's 2qI shot noise comes from a
* resistor held at 300.15 K (4kT/R = 2qI for R = 2kT/(qI) = 51.73 MOhm) in its own loop,
* copied into in by a noiseless current-controlled source.
* Prints enc_e, and (post step benches/noise_post.tcl) the five largest contributors.
.include spice/mca_csa.spice
.include spice/mca_channel.spice

vdd vdd 0 {vdd}
cdet in 0 2p
ileak 0 in 1n
iq 0 in pulse(0 0.2u 1u 1n 1n 4n 100u) ac 1
* detector shot noise, 2qI at 1 nA
vnsh nsh 0 0
rshot nsh 0 51.73meg temp=27
fshot 0 in vnsh 1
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
cprobe shout 0 5p
chit hit 0 20f

xch in vinj_lo vinj_hi strobe vth vbl hit shout vdd 0 mca_channel

.control
noise v(xch.shi) iq dec 20 100 100meg 1
setplot noise2
let onoise_v = onoise_total
print all > noise_parts.txt
save v(xch.shi)
tran 1n 4u 0 5n
meas tran base avg v(xch.shi) from=0.7u to=0.99u
meas tran vpk min v(xch.shi) from=1u to=4u
let v_per_e = (base - vpk)*1.602177e-4
let enc_e = noise2.onoise_v/v_per_e
echo "enc_e = $&enc_e"
echo "noise_v_per_e = $&v_per_e"
.endc
.end
