* core_ratio test case: a stand-in for the drawn core with one known coupling from in to inj
.subckt mca_csa_core in out inj fold pld vdd vss vcn vcp vgf vref vgfx rngp rngn
XMF out vgf in vref sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMF2 out vgfx in vref sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMF3 out vgfx in vref sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMF4 out vgfx in vref sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XCF1 in out sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCF2 in out sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCF3 in out sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCF4 in out sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCI1 in inj sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCFX1  in cfx sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCFX2  in cfx sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCFX3  in cfx sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCFX4  in cfx sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCFX5  in cfx sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCFX6  in cfx sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCFX7  in cfx sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCFX8  in cfx sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCFX9  in cfx sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCFX10 in cfx sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCFX11 in cfx sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCFX12 in cfx sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XMRH1 cfx rngp out vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMRH2 cfx rngn out vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XMRL1 cfx rngn in vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMRL2 cfx rngp in vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* the known coupling: 0.25 fF, +0.992 % of a 25.205 fF unit at tt
CCPL in inj 0.25f
.ends
