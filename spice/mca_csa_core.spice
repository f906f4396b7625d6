* mca_csa_core: the drawn core of the charge-sensitive amplifier
* M1, its cascodes, Mf and the MIM unit array (Cf, Cinj, dummies) as layout/mca_csa_core.tcl
* draws them; the current sources sit in mca_csa. Sizes in um (scale 1e-6); junctions 0.29 um
* a finger, shared strips counted once.
* Every capacitor is one 3.40 x 3.40 um cap_mim_m3_1 unit, its own instance: Cinj/Cf = 1/4
* (normal range) and 1/16 (high range) at every density and edge term.

.subckt mca_csa_core in out inj fold pld vdd vss vcn vcp vgf vref vgfx rngp rngn

* M1 input pfet, 60 uA: W/L = 400/0.5 in 30 fingers of 13.33 um (the vref replica in
* mca_bias is four of them, at 8 uA). L >= 0.5 for flicker and
* matching; W sets in = VDD - Vsg = 0.85 V at tt (0.81 V at W=200 leaves the out floor no
* room at ss_cold) at gm ~ 1.0 mS, near its weak-inversion ceiling; Cgs ~ 1.1 pF against the
* 2 pF detector. Drawn with a dummy finger at each end, all its terminals on vdd: LVS drops
* it as shorted, so it is not listed here.
XM1 fold in vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=30 ad=58 as=61.9 pd=426 ps=454 nrd=0.0145 nrs=0.0145

* n-cascode, 15 uA (output branch): W/L = 8/0.5, gm ~ 0.25 mS puts the fold pole
* (~0.2 pF at fold) far above the 5-10 MHz loop crossover; source held at ~0.3 V by vcn.
XMNC out vcn fold vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036

* p-cascode, 15 uA: W/L = 16/0.5 keeps its Vsg moderate so pld sits ~0.3 V under vdd.
XMPC out vcp pld vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.018 nrs=0.018

* Mf feedback pfet, lvt 1/8 (DR4: keeps vgf >= 0.15 V at ss_cold), long so it stays in weak
* inversion at nA and its saturation current follows the vgf replica (I_sat 1.5-2 x 1 nA);
* n-well on vref, shared with Mpz in the shaper, so the pole-zero ratio holds at any
* amplitude. Source on in (the higher side: leakage flows in -> out).
XMF out vgf in vref sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* high range: three more Mf units, gate on vgfx (vgf in the high range, vdd in the normal
* range), so Mf and Cf scale by four together and Cf R_f and the pole-zero stay as they are
XMF2 out vgfx in vref sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMF3 out vgfx in vref sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMF4 out vgfx in vref sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* Cf = 4 units, top plate (c0) on in, bottom plate (c1) on out: 100.8 fF at typ.
XCF1 in out sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCF2 in out sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCF3 in out sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCF4 in out sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
* Cinj = 1 unit (the array's centre), top plate on in, bottom plate on inj.
XCI1 in inj sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4

* Cfx = 12 units (three times Cf's), top plate on in, bottom plate on cfx: in the high range
* cfx joins out (Cf 16 units, 403 fF at typ); in the normal range cfx joins in, so Cfx is
* shorted and only its bottom plate and the gates' junctions load in.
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

* range gates, both lvt pairs because cfx follows out over 0.5-1.05 V across corners and
* swing; rngp is high in the high range, rngn its complement
* cfx to out (high range): in series with Cfx in the loop, so Ron stays near 2 kOhm at
* ss_cold 1.7 V (2 ns against 403 fF, far above the loop's crossover); nfet at minimum L
XMRH1 cfx rngp out vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* its pfet at the model's smallest lvt L (0.35), twice the nfet's width for the upper end of out
XMRH2 cfx rngn out vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* cfx to in (normal range): only shorts Cfx, so minimum widths keep its junctions on in small
XMRL1 cfx rngn in vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMRL2 cfx rngp in vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* Dummies of the 7 x 7 array: 32 units, both plates on vss (drawn and matched by LVS).
XCD1  vss vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCD2  vss vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCD3  vss vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCD4  vss vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCD5  vss vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCD6  vss vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCD7  vss vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCD8  vss vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCD9  vss vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCD10 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCD11 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCD12 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCD13 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCD14 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCD15 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCD16 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCD17 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCD18 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCD19 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCD20 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCD21 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCD22 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCD23 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCD24 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCD25 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCD26 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCD27 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCD28 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCD29 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCD30 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCD31 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCD32 vss vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
.ends mca_csa_core
