* mca_channel: the whole modchargeamp channel (wiring only)
* A parent: included by the benches, never listed in signoff (it would hide its child's
* layout). Pins and their use: the datasheet, Pins. vbl is vref brought out, not the
* baseline: set vth from the idle shout.

.subckt mca_channel in vinj_lo vinj_hi strobe vth vbl hit shout rng vdd vss
XBIAS vdd vss vbn vbp vcn vcp vgf vbl mca_bias
XINJ strobe vinj_lo vinj_hi inj vdd vss mca_injector
XRANGE rng vgf rngp rngn vgfx vdd vss mca_range
XCSA in out inj vdd vss vbn vbp vcn vcp vgf vbl vgfx rngp rngn mca_csa
XSH out vbl vgf vbn vbp shi vdd vss mca_shaper
XDISC vth shi vbn hit vdd vss mca_disc
* Pin resistor. A probe on shout also loads shi through it, which lowers the gain at shi and
* lengthens its peaking time.
XRISO shi shout vss sky130_fd_pr__res_high_po_0p35 l=19.5

* Estimated wire loads between the blocks until the channel is drawn.
* inj: injector to the core's centre unit, routed away from in
CWINJ inj vss 3f
* out: core to the shaper's Cpz array
CWOUT out vss 8f
* shi: shaper to the discriminator and the pin resistor; shout: pin wire
CWSHI shi vss 8f
CWSH shout vss 10f
* bias nets across the channel
CWBN vbn vss 10f
CWBP vbp vss 10f
CWGF vgf vss 10f
CWBL vbl vss 10f
* range control to the core
CWRP rngp vss 5f
CWRN rngn vss 5f
CWGX vgfx vss 5f
* Coupling from the strobe (and the injector's controls, which swing with it) into in:
* 5 aF, the layout's budget under grounded shielding (second review of the plan, case 1:
* 0.25 fF would inject 0.45 fC, 45% of a 1 fC test charge).
CCSTIN strobe in 5a
.ends mca_channel
