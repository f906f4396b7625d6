* mca_range: gain-range control of the modchargeamp channel
* Sizes in um (scale 1e-6). Junctions: ad = as = 0.29 W, pd = ps = 2 (W + 0.29).

.subckt mca_range rng vgf rngp rngn vgfx vdd vss

* input buffer: rngn = not rng, rngp = rng, both rail to rail for the core's range gates
* minimum nfets; the range is static, so speed does not matter
XMN1 rngn rng vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* pfets at L = 0.25: an off 0.15 um pfet leaks tens of nA at ff 70 C
XMP1 rngn rng vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
XMN2 rngp rngn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XMP2 rngp rngn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345

* vgfx to vgf (high range). vgf sits 0.15-0.5 V over the corners, so an nfet alone passes it
* with more than 1 V of drive. Long and plain Vt: in the normal range it holds vdd off vgf,
* whose sink is only about 23 nA, so its leakage at 70 C must stay in the pA.
XMGN vgfx rngp vgf vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

* vgfx to vdd (normal range): turns the three extra Mf units off. A pfet passes vdd; long
* and plain Vt for the same reason, since in the high range it sits off between vdd and vgf.
XMGP vgfx rngp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
.ends mca_range
