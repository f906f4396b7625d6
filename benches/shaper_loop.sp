modchargeamp shaper_loop bench: phase margins of the two shaper amplifiers' loops, each loaded by its next stage
* Channel wired from its blocks as mca_channel wires it, the shaper from its own
* subcircuits, so each OTA's loop opens at its inverting input by a series source (a gate:
* tens of fF against pF summing nodes), T = -v(summing)/v(gate). Stage 1 loaded by stage 2;
* stage 2 by its feedback, output filter, discriminator and pin. pm2_deg the worse of pad
* (1 pF) and probe (5 pF).
.include spice/mca_csa.spice
* the shaper's subcircuits (the file is the listed cell's schematic)
.include spice/mca_shaper.spice

vdd vdd 0 {vdd}
cdet in 0 2p
ileak 0 in 1n
vlo plo 0 0.05
rlo plo vinj_lo 1k
clo vinj_lo 0 100p
vhi phi 0 0.09
rhi phi vinj_hi 1k
chi vinj_hi 0 100p
vst pst 0 0
* the range pin, normal range
vrng prng 0 0
rrng prng rng 1k
rst pst strobe 1k
vvth pth 0 0.3
rth pth vth 10k
* the shout pin's load: the pad (1 pF), switched to the probe (5 pF) below
cpin shout 0 1p
chit hit 0 20f

* mca_channel, as wired in spice/mca_channel.spice
xbias vdd 0 vbn vbp vcn vcp vgf vbl mca_bias
xinj strobe vinj_lo vinj_hi inj vdd 0 mca_injector
xrange rng vgf rngp rngn vgfx vdd 0 mca_range
xcsa in out inj vdd 0 vbn vbp vcn vcp vgf vbl vgfx rngp rngn mca_csa
xdisc vth shi vbn hit vdd 0 mca_disc
xriso shi shout 0 sky130_fd_pr__res_high_po_0p35 l=19.5
cwinj inj 0 3f
cwout out 0 8f
cwshi shi 0 8f
cwsh shout 0 10f
cwbn vbn 0 10f
cwrp rngp 0 5f
cwrn rngn 0 5f
cwgx vgfx 0 5f
cwbp vbp 0 10f
cwgf vgf 0 10f
cwbl vbl 0 10f
ccstin strobe in 5a
* mca_shaper, as assembled in spice/mca_shaper.spice, with the two loops opened
xpz out s1 vgf vbl 0 mca_shaper_pz
xa1 vbl s1g st1 vbp vdd 0 mca_shaper_ota
vz1 s1g s1 dc 0 ac 1
xf1 s1 st1 0 mca_shaper_fb1
xf2 st1 s2 so 0 mca_shaper_fb2
xa2 vbl s2g so vbp vdd 0 mca_shaper_ota
vz2 s2g s2 dc 0 ac 0
xof so shi 0 mca_shaper_of
cwst1 st1 0 5f
cwso so 0 5f
cwsh2 shi 0 5f

.control
save v(s1) v(s1g) v(s2) v(s2g)
ac dec 40 1k 1g
let t1 = -v(s1)/v(s1g)
let t1m = mag(t1)
let t1p = cph(t1)*180/pi
meas ac f1 when t1m=1 fall=1
meas ac p1 find t1p at=f1
let pm1_deg = 180 + p1
let f1m = f1/1e6
echo "shaper1_crossover_mhz = $&f1m"
echo "pm1_deg = $&pm1_deg"
alter @vz1[acmag] = 0
alter @vz2[acmag] = 1
ac dec 40 1k 1g
let t2 = -v(s2)/v(s2g)
let t2m = mag(t2)
let t2p = cph(t2)*180/pi
meas ac f2 when t2m=1 fall=1
meas ac p2 find t2p at=f2
let pm2_pad_deg = 180 + p2
let f2m = f2/1e6
echo "shaper2_crossover_mhz = $&f2m"
echo "pm2_pad_deg = $&pm2_pad_deg"
alter cpin 5p
ac dec 40 1k 1g
let t3 = -v(s2)/v(s2g)
let t3m = mag(t3)
let t3p = cph(t3)*180/pi
meas ac f3 when t3m=1 fall=1
meas ac p3 find t3p at=f3
let pm2_probe_deg = 180 + p3
let f3m = f3/1e6
echo "shaper2_probe_crossover_mhz = $&f3m"
echo "pm2_probe_deg = $&pm2_probe_deg"
let pm2_deg = ac2.pm2_pad_deg
if pm2_probe_deg < ac2.pm2_pad_deg
  let pm2_deg = pm2_probe_deg
end
echo "pm2_deg = $&pm2_deg"
.endc
.end
