* noise_post test case: the cut-down channel with a drawn leaf, mca_csa_src, as extracted
.subckt mca_csa_core in out inj fold pld vdd vss vcn vcp vgf vref
X0 fold in vdd vdd sky130_fd_pr__pfet_01v8 ad=1.93 pd=13.62 as=1.93 ps=13.62 w=13.33 l=0.5
X1 vdd in fold vdd sky130_fd_pr__pfet_01v8 ad=1.93 pd=13.62 as=1.93 ps=13.62 w=13.33 l=0.5
X2 in vgf out vref sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=8
X3 in out sky130_fd_pr__cap_mim_m3_1 l=3.4 w=3.4
.ends
.subckt mca_shaper_pz csa s1 vgf vref vss
XMPZ1 csa vgf s1 vref sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMPZ2 csa vgf s1 vref sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
.ends
.subckt mca_shaper csa vref vgf shout vss
XPZ csa s1 vgf vref vss mca_shaper_pz
XR1 s1 shout vss sky130_fd_pr__res_high_po_1p41 l=1631.3
.ends
.subckt mca_csa_src fold pld vdd vss vbp
X0 fold vsnf ns vss sky130_fd_pr__nfet_01v8 w=4 l=2
X1 vsn vsn a_10_20# vss sky130_fd_pr__nfet_01v8 w=4 l=2
X2 a_10_20# vss vss sky130_fd_pr__res_high_po_0p35 l=25
.ends
