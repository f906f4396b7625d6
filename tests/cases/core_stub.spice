* core_ratio test case: a stand-in for the drawn core with one known coupling from in to inj
.subckt mca_csa_core in out inj fold pld vdd vss vcn vcp vgf vref
XMF out vgf in vref sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XCF1 in out sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCF2 in out sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCF3 in out sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCF4 in out sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCI1 in inj sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
* the known coupling: 0.25 fF, +0.992 % of a 25.205 fF unit at tt
CCPL in inj 0.25f
.ends
