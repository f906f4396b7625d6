* mca_csa: charge-sensitive amplifier, the drawn core and its sources
* A parent: included by the benches, never listed in signoff.

.subckt mca_csa in out inj vdd vss vbn vbp vcn vcp vgf vref vgfx rngp rngn
Xcore in out inj fold pld vdd vss vcn vcp vgf vref vgfx rngp rngn mca_csa_core
Xsrc fold pld vdd vss vbp mca_csa_src

* estimated wire loads between the core and its sources
CWF fold vss 2f
CWP pld vss 2f
.ends mca_csa
