modchargeamp model-bin check: the channel's operating point with the kit's parameter checks on
* Every leaf from its schematic. Run without ng_nomodcheck, ngspice stops with "Fatal: ..." on a
* device whose model bin has unphysical parameters at the corner.
.include spice/mca_bias.spice
.include spice/mca_injector.spice
.include spice/mca_range.spice
.include spice/mca_shaper.spice
.include spice/mca_disc.spice
.include spice/mca_csa_core.spice
.include spice/mca_csa_src.spice
.include spice/mca_csa.spice
.include spice/mca_channel.spice

vdd vdd 0 {vdd}
cdet in 0 2p
ileak 0 in 1n
vlo vinj_lo 0 0.05
vhi vinj_hi 0 0.09
vst strobe 0 0
vvth vth 0 0.3
vrng rng 0 0
xch in vinj_lo vinj_hi strobe vth vbl hit shout rng vdd 0 mca_channel

.control
op
let vgf_v = v(xch.vgf)
echo "vgf_v = $&vgf_v"
.endc
.end
