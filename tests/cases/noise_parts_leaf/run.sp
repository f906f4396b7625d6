noise_post test case: top level, with a drawn leaf
.include cells.spice
.subckt mca_csa in out inj vdd vss vcn vcp vgf vref
Xcore in out inj fold pld vdd vss vcn vcp vgf vref mca_csa_core
Xsrc fold pld vdd vss vbp mca_csa_src
.ends
.subckt mca_channel in vbl shout vdd vss
XCSA in out inj vdd vss vcn vcp vgf vbl mca_csa
XSH out vbl vgf shout vss mca_shaper
.ends
xch in vbl shout vdd 0 mca_channel
rshot nsh 0 51.73meg
rgmf gmf 0 1e18
rgpz gpz 0 1e18
.end
