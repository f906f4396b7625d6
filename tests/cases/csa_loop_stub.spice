* csa_loop test case: a stand-in channel whose CSA is an ideal two-pole amplifier
* gm 1 mS into 10 MOhm || 1 pF, then a second pole at fp2 (set by the test), inverting; Cf is
* four of the kit's MIM units, as the bench's ideal feedback assumes, with 100 MOhm across it
.param fp2=20meg
.subckt mca_channel in vinj_lo vinj_hi strobe vth vbl hit shout rng vdd vss
vb nb vss 0.85
g1 vss n1 in nb 1m
r1 n1 vss 10meg
c1 n1 vss 1p
e2 n2 vss n1 vss 1
r2 n2 n3 1k
c2 n3 vss {1/(2*3.14159265358979*1k*fp2)}
e3 out vss n3 vss -1
xcf1 in out sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcf2 in out sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcf3 in out sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcf4 in out sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
rf in out 100meg
* the pins the stand-in does not use, held at DC
rp1 vinj_lo vss 1meg
rp2 vinj_hi vss 1meg
rp3 strobe vss 1meg
rp4 vth vss 1meg
rp5 vbl vss 1meg
rp6 hit vss 1meg
rp7 shout vss 1meg
rp8 rng vss 1meg
.ends
