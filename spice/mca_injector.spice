* mca_injector: test-charge injector of the modchargeamp channel

* Static CMOS inverter, plain Vt: logic only, no accuracy role.
.subckt mca_injector_inv a y vdd vss wn=0.42 wp=0.84
* minimum nfet; speed is not critical (gate delays of ~0.1 ns against a 50 ns budget)
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn} nf=1
* pfet twice the nfet width for rise ~ fall; L=0.25, not 0.15: an off pfet_01v8 0.84/0.15 leaks
* 18 nA at ff 1.9 V 70 C (54 nA for the cell), at L=0.25 about 1 pA; the rise is slower, harmless
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp} nf=1
.ends mca_injector_inv

* Static CMOS two-input NOR, plain Vt: the non-overlap latch halves.
.subckt mca_injector_nor2 a b y vdd vss
* minimum parallel nfets: each alone pulls y low
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 nf=1
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 nf=1
* series pfets, deliberately weak (L=0.5): y's rise is the "make" edge, so its delay is the
* break-before-make dead time; y's fall ("break") stays fast through the nfets
XMPA m a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 nf=1
XMPB y b m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 nf=1
.ends mca_injector_nor2

.subckt mca_injector strobe vlo vhi inj vdd vss
* strobe buffer: the strobe arrives from logic/pad with finite edges; two inverters restore it
XIB1 strobe sb vdd vss mca_injector_inv wn=0.42 wp=0.84
XIB2 sb s vdd vss mca_injector_inv wn=0.42 wp=0.84
* non-overlap: cross-coupled NORs with the far end of each control chain fed back
* Each NOR waits for the other gate's nfet control, the last to turn off. The weak NOR
* pull-ups make a slow make and a fast break: gap 0.23-0.50 ns.
XNH sb en_lo phi_hi vdd vss mca_injector_nor2
XNL s en_hi phi_lo vdd vss mca_injector_nor2
* control chains: each drives one TG (two lvt gates, ~2 fF) plus 2 fF wire; minimum inverters
XIH1 phi_hi en_hi_b vdd vss mca_injector_inv wn=0.42 wp=0.84
XIH2 en_hi_b en_hi vdd vss mca_injector_inv wn=0.42 wp=0.84
XIL1 phi_lo en_lo_b vdd vss mca_injector_inv wn=0.42 wp=0.84
XIL2 en_lo_b en_lo vdd vss mca_injector_inv wn=0.42 wp=0.84
* Level window: vlo 0-0.1 V, vhi up to 1.1 V. The gates are lvt because a plain-Vt pair left
* a dead band near 0.9-1.05 V at ss 1.7 V 0 C (DR10); the lvt pair conducts over the whole
* window at ss_cold (block bench mca_injector_tb).
* TG_hi: vhi -> inj. W=1: peak Ron 16 kOhm (at 0.95 V, ss 1.7 V 0 C), tau ~0.6 ns on ~37 fF,
* far inside the 50 ns settling budget, while keeping the gate-to-inj overlap near 0.3 fF.
* nfet lvt at minimum L (0.15) for the most conductance per gate area.
XMNH vhi en_hi inj vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 nf=1
* pfet lvt at its minimum L (0.35, the model's smallest bin); W=1 carries the upper window (>0.9 V)
XMPH vhi en_hi_b inj vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 nf=1
* TG_lo: vlo -> inj, the same pair as TG_hi (same reasons; a mirror image keeps the two
* switches' charge injection alike so the glitches at both edges are alike)
XMNL vlo en_lo inj vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 nf=1
XMPL vlo en_lo_b inj vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 nf=1
* The channel macro must shield the rail-to-rail nets (strobe sb s phi_hi phi_lo en_hi en_hi_b
* en_lo en_lo_b) from the CSA input.
.ends mca_injector
