* csa_loop test case: a stand-in channel whose loop phase passes -180 degrees below 1 kHz
* Amplifier: gain 1e9, poles at 10 Hz and 100 Hz, a zero at 100 kHz (lead network), a pole at
* 200 MHz, inverting; Cf four of the kit's MIM units with 75 MOhm across it, whose pole with
* the 2 pF detector near 1 kHz adds its lag. The phase at 1 kHz is near +145 degrees as atan2
* gives it, and a continuous phase carries a whole turn to the crossover (76 degrees of margin).
.subckt mca_channel in vinj_lo vinj_hi strobe vth vbl hit shout rng vdd vss
vb nb vss 0.85
ea n1 vss in nb 1e5
ra n1 n1c 1k
ca n1c vss {1/(2*3.14159265358979*1k*10)}
eb n2 vss n1c vss 1e4
rb n2 n2c 1k
cb n2c vss {1/(2*3.14159265358979*1k*100)}
el n3 vss n2c vss 1
rla n3 n4 999k
cla n3 n4 {1/(2*3.14159265358979*999k*100k)}
rlb n4 vss 1k
ec n5 vss n4 vss 1e3
r2 n5 n6 1k
c2 n6 vss {1/(2*3.14159265358979*1k*200meg)}
e3 out vss n6 vss -1
xcf1 in out sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcf2 in out sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcf3 in out sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xcf4 in out sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
rf in out 75meg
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
