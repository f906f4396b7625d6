* mca_channel: the whole modchargeamp channel, a parent cell (wiring only). Included by the
* benches, never listed in signoff (a listed parent would hide its child's layout).
*
* Ports: in       CSA input (detector anode; positive charge flows into in)
*        vinj_lo  injector low level (tester pin, 0-0.1 V)
*        vinj_hi  injector high level (tester pin, <= 1.0 V)
*        strobe   injector strobe (logic; high -> inj = vinj_hi)
*        vth      discriminator threshold (tester voltage, set against the idle shout)
*        vbl      the bias's vref brought out: the shaper's baseline reference. It is NOT
*                 the baseline: idle shout sits below it by 3.7 x 20 x I_leak x R1 and by
*                 ~2.8 mV per mV of vref - in (see the datasheet); set vth from idle shout.
*        hit      discriminator output, high while the shaper output is below vth
*        shout    shaper output brought out as a tester pin through 20 kOhm (res_high_po),
*                 so a probe's picofarads stay off the second OTA: the tester reads the
*                 idle baseline there (second review of the plan, case 2)
*        vdd vss
*
* Blocks: mca_bias, mca_injector, mca_csa (mca_csa_core + sources), mca_shaper, mca_disc.

.subckt mca_channel in vinj_lo vinj_hi strobe vth vbl hit shout vdd vss
XBIAS vdd vss vbn vbp vcn vcp vgf vbl mca_bias
XINJ strobe vinj_lo vinj_hi inj vdd vss mca_injector
XCSA in out inj vdd vss vbn vbp vcn vcp vgf vbl mca_csa
XSH out vbl vgf vbn vbp shi vdd vss mca_shaper
XDISC vth shi vbn hit vdd vss mca_disc
* pin isolation of the shaper output: 20 kOhm against a ~5 pF probe is a 0.1 us filter on
* the pin only; the discriminator sees shi directly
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
* Coupling from the strobe (and the injector's controls, which swing with it) into in:
* 5 aF, the layout's budget under grounded shielding (second review of the plan, case 1:
* 0.25 fF would inject 0.45 fC, 45% of a 1 fC test charge).
CCSTIN strobe in 5a
.ends mca_channel
