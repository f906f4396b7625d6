# modchargeamp design notes

Each design failure met while building the channel, with its cause and its fix. Figures are
what the named bench printed at the time; the current figures are in the README's table.

## Circuits

**ENC far over budget in the first cut (noise bench, tt).** The noise bench at tt printed, in
turn, 1598, 452, 304, 264 and 230 e- rms as the first cut's largest contributors (the noise
bench lists the five largest) were worked down one at a time; the sizes that stand are in
the netlists with their reasons. One of those steps, recorded beside the devices: the
shaper's first OTA had 2 x 2 um nfet loads, which made ~95 e- each in flicker noise; fix:
4 x 15 um loads at the same 2 uA (large gate area, low gm).

**M1 at W = 200 um left the CSA output no floor at ss_cold.** Cause:
the input's DC level `in` = VDD - Vsg(M1) came out at 0.81 V, and the output's floor at
ss_cold needs more room under `in` (design review DR7). Fix: W = 400 um in 30 fingers, `in` at
0.85 V at tt.

**The CSA's rise was ~150 ns against the architecture's 80 ns budget (pulse bench, tt).**
Cause: pfet_01v8's gm/Id flattens near 17 at the 60 uA M1 carries, so the closed-loop
bandwidth with 2 pF at the input cannot reach the budget without more current than the
power row allows. Fix: the shaper's time constant and C1 were re-centred for the slower rise
(C1 from 22.2 to 20.5 um, the architecture's peaking centring kept); the rise stays listed
in the pending list (`csa_rise`), and every row holds at every corner.

**Mf's current did not follow its replica (pulse bench, tt).** Mf and the `vgf` replica were
drawn at different widths; sky130's V_T depends strongly on width at these narrow sizes, so
the replica's ratio was off by tens of percent. Fix: Mf, Mpz and the replica built from
equal units (one width, one length, separate instances).

**Replica ratios in the bias were off for the same reason (startup and pulse benches).**
Ratios built by widening one device moved with narrow-width V_T. Fix: every ratio is a count
of identical finger units.

**The 0.42/20 um nfet sink of the `vgf` replica had no operating point at ss_cold (pulse
bench, ss_cold).** A single 20 um long narrow nfet left too little headroom at 1.7 V and 0 C,
and the replica's node sat at the rail. Fix: three 0.42 um wide devices in series (the same
total length as units the kit bins well).

**An nfet MOS capacitor fell outside the kit's model bins.** ngspice found no model for
the first size asked for the bias filters' gate capacitors. Fix: lvt MOS gates of a size the
kit bins (W = 2 x 30 um, L = 15 um), about 7 pF with the 1 MOhm filter resistors.

**Mf's saturation current fell under 1.3 nA over mismatch at ss_cold (pulse bench, 30 seeds,
ss_cold).** The second review of the plan, case 5: I_sat moves as exp((in - vref)/UT). The
30-seed run printed a lowest I_sat of 1.227 nA (vref - in spread 3.0 mV rms). Cause: nominal
I_sat at ss_cold was set with no room for mismatch. Fix: the `vgf` replica's sink shortened
from three 0.42/17 to three 0.42/14.5 um units: ss_cold nominal 1.747 nA, lowest of 30 seeds
1.389 nA (ss_cold sample 16); ENC at tt went from 230 to 236.7 e- and at ss_hot from 250.5 to
257.6 e-. Kept as the rows `mf_isat_margin` and `mf_isat_margin_mismatch`.

**The discriminator's hysteresis spread over mismatch (mca_disc_tb, seeds 1-30 at tt and
ss_cold, three common modes: 4.0-13.6 mV, sigma 2.2-2.4 mV, 17 of 30 seeds outside the 5-10
mV budget).** Cause: with a latching load (cross-coupled pair at alpha = 1.09) the trip points
move by the pair's I/gm times the loads' current mismatch, whatever alpha is. Larger loads
alone cut sigma only as the square root of their area, and three times the area already slowed
the decision past the 200 ns budget (capacitance on the regenerating nodes; that run is not kept
in the project): the window would have needed about twenty times the area. Fix: the load is
cross-coupled at alpha = 2/3, so the first stage gains (about 5) and never latches, and `hit`
steers a current I_h (five pfet units in series, from the tail's unit) into the load node that
holds the present decision: H = 2 I_h/gm1, and the loads' mismatch moves both trip points alike
(offset) instead of the window. A first cut of it (pair 28/2, a six-unit 2/1 stack) gave an
offset sigma of 3.39 mV and H of 4.42 mV at ss_cold, cm 0.30 V: the loads and the second stage
add offset through gm_load/gm_in, and H follows the pair's I/gm, which rises with temperature;
the pair became 40/1.4 (same area, higher gm/I), the load units 1.5/3, the stack five 4/2
units. Now H is 6.17-7.05 mV at tt and 5.35-6.25 mV at ss_cold over seeds 1-30 and the three
common modes (sigma 0.11-0.14 mV), offset sigma 2.7 mV, worst decision 127.8 ns. The window the
function needs was 4.5-8.85 mV when this was designed: at least six sigma of the noise at the
discriminator's input (0.664-0.754 mV rms from the noise bench at tt, ss_cold and ss_hot at the
time, plus ~65 uV of the comparator's own), so baseline noise does not re-trigger after a fall;
at most 2 x 0.25 fC at the lowest gain (17.7 mV/fC then), since the rising trip lies H/2 beyond
the threshold. In the sign-off run of 2026-12-25 the noise at that input is 0.619-0.778 mV rms
over the eight corners and the lowest gain 17.83 mV/fC (x_ff_highrc_cold), so the window is
4.7-8.9 mV, and the drawn discriminator's H is 5.65-7.80 mV over the five corners and both ends
of the threshold's common-mode range (disc_delay, its own configuration).

**The injector's plain-Vt transmission gates had a dead band at ss_cold (mca_injector_tb).**
As in the design review's DR10: the gates' on-resistance near 0.95 V at ss 1.7 V 0 C was in
the MOhm range. Fix: lvt gates; the highest on-resistance left is ~16 kOhm near 0.95 V, and the
bench's fourth level pair (0.1 / 0.95 V) keeps that point under test.

**The injector's level window could not give 20 fC at the lowest MIM density (datasheet, Test
charge through the injector).** With `vinj_lo` at the top of its 0 to 0.1 V and `vinj_hi` at
most 1.0 V, the step was at most 0.9 V, while 20 fC needs 0.941 V on the 21.25 fF unit at the
low density (injector bench, ff corners). Fix: `vinj_hi` up to 1.1 V. The block bench mca_injector_tb now
runs the widest step (0 / 1.1 V) and the window's top corner (0.1 / 1.1 V). At ss_cold the top
corner settles to 0.1 % in 4.99 ns and delivers its charge within 0.0009 %, and at ff_hot in
1.49 ns within 0.00004 % (`make blocks`, schematic).

**The reference crept for ~20 us after power-up (startup bench, 1 us ramp; bias start-up
21.7 us at the crossing of fast devices with high resistors, 0 C, against 20 us).** Cause: the
output filters' capacitors (1 MOhm into ~7 pF of MOS gate) charge from the beta multiplier's own
nodes; the pfet filter's capacitor sits between vdd and vbp, so vbp starts at the supply and
its discharge current flows into the pfet diode for tens of microseconds, dragging the loop's
current (17.1 us at tt, already near the limit). Fix: four nfet switches (0.42/1) across the
filter resistors, closed while the power-on pulse is high; bias start-up 6.1 to 9.6 us over
the five corners and the crossings run (startup bench, 1 us ramp).

**Peaking time at the crossing of fast devices with high resistors and capacitors, 70 C:
1.314 us against 1.3 (make crossings, pulse bench).** The crossings' peaking spanned 0.705 us
(ss devices, low RC, 0 C) to 1.314 us, a ratio of 1.86 against the row's 1.3/0.7 = 1.857: no
centring passed both. At equal resistor and capacitor corners the peaking still grew from ss
to ff devices, and did so with ideal amplifiers in place of the OTAs and with vgf held, so
neither the OTAs nor the CSA set it (those runs, at corners outside the project's, are not
kept). Cause: the kit narrows a poly
resistor by the transistors' poly CD (sw_polycd, 5.5 nm a side at ff and ss, in
models_resistors' weff), 3.4 % of a 0.35 um resistor's width, so R rises at ff devices and
falls at ss; the plan paired ss with high resistors, where the two partly cancel, but where
fast devices meet high resistors they add. Fix: the shaper's time-constant resistors (R1, Ra,
R2, R3 and the output filter's) 1.41 um wide (0.8 % per CD step), all scaled by one factor
to centre the peaking between the crossings' ends: 0.713 (ss devices, low RC, 0 C) to
1.277 us (ff devices, high RC, 70 C), 0.969 us at tt, over the five corners and the eight
crossings (pulse bench). The bias's Rs and the OTAs' Rz stay 0.35 um wide: no time constant
rests on them.

**The CSA's rise is slowed by a doublet from Cpz's load (csa_step_tb, csa_tian_tb).** The CSA
output drives Cpz (2 pF) into OTA1's summing node, which OTA1 holds only up to its loop
crossover (3.1 MHz at tt): the load on `out` turns from 2 pF into Cpz in series with the
summing node's rising impedance, a complex zero pair near 3.0 MHz with a real pole at 1.4 MHz
(2 pF detector, tt; fitted to the closed-loop transimpedance). The step reaches 62 % of its
final value in 50 ns and settles the last 38 % with ~110 ns; 10-90 % rise 242 ns (on the 5 x 5
core at the time; 246 ns now) against the
true step at tt with 2 pF (166 ns to the raw output's peak, which Mf's drain holds to 84 % of
the step). With Cpz's far end held and the shaper fed by an ideal buffer (design bench
csa_cpz_held_tb, every cell from its schematic) the raw output's 10-90 % rise falls from 182 to
121 ns at tt with 2 pF (110 to 71 ns at ff_hot with 1 pF), and the shaper's gain rises 2.7-3.7 %
and its peaking shortens 17-19 ns at tt, ss_cold and ff_hot. Neither the cascodes, the sink and
p-source gates, nor vgf and vref held by 1 uF moved it (runs not kept in the project). Not
fixed: removing it needs OTA1's crossover several times above the CSA's (about four times
OTA1's bandwidth, more current, C1 re-centred). Halving OTA1's Cc alone (a run not kept in the
project) left the rise far above 80 ns and brought the typical gain down to its floor. The doublet's effect is in every gain and peaking figure,
since all come from the whole channel. The same zero lifts the CSA loop's phase margin above 90
deg: Tian's double injection at M1's gate agrees with the csa_loop bench within 2.5 deg at the
five corners and 1, 2 and 5 pF (csa_tian_tb).

**ENC depended on the shout pin's load (noise bench, tt: 236.7 e- with a 5 pF probe, 245.9
unloaded, 238.7 with the 1 pF pad).** Cause: OTA2's noise at the shaper output has a floor of
~20 nV/rtHz from 2 MHz to past 100 MHz (OTA2's output stage and Rz), 78 of the 239 e- at tt in
quadrature, which only the pin resistor's load had filtered. A larger Cc in OTA2 did not help
(1 pF: 238.4 e- and the gain down to 18.75 mV/fC; 2 pF: 244.4 e-): that noise lies above the
OTA's crossover. Fix: a 10 kOhm, 2 pF filter (20 ns) outside stage 2's loop, before the
discriminator and the pin: 222.9 e- at tt, 238.8 at ss_hot with the pad; the noise bench now
runs both loads and prints the worse (the pad, at every corner).

**The idle baseline spread 37 mV sigma over 30 seeds at ss_cold (pulse bench, 30 seeds;
0.570-0.746 V).** Cause: the OTAs' 10 um2 lvt input pairs (4.9 mV offset sigma for the pair);
OTA1's offset reaches the baseline x5.6, since it also moves Mpz's source against Mf's and so
Mpz's DC current in R1 (68 % of the spread), OTA2's x4.8 (30 %); vref - in x2.0 and vref x1.07
make the rest (mca_baseline_tb, seeds 1-30, with tools/baseline_terms.py). Fix: 80 um2 pairs
(40/2, W/L kept): 0.624-0.695 V, sigma 14.5 mV at ss_cold; 14.8 mV at tt; ~4 e- less noise.

**The fold sink and the p source sat at the edge of saturation (recovery bench, headroom
figures).** MSINK was fifteen 4/2 fingers at 75 uA with V_DSAT near 140 mV over a 0.14 V
degeneration drop. It kept -0.6 to 25 mV of V_DS - V_DSAT at the lowest point of a 20 fC pulse,
and MPL kept 34-43 mV at the slow cold corners, so the fold node was set by the sink's output
resistance rather than M1's. Fix: MSINK is ninety fingers (V_DSAT 70-85 mV) with its reference
MSD widened to match, its degeneration is fifteen units of the reference's own resistor in
parallel (1.6 kOhm, 0.12 V), vcn is about 20 mV lower and vcp about 50 mV lower. Every source
and cascode of the CSA then kept at least 58 mV (MNC at x_ss_lowrc_cold), held by the row
`csa_headroom` (at least 61.8 mV in the sign-off run of 2026-12-25, the vref replica's sink MRS
at ss_cold, with every device read through a bench-side replica), and ENC fell because the wider, more degenerated sink is quieter (tt 226.1 to
219.1 e- on the kit's count).

**A three times larger CFP held the bias reference off for 20-28 us (startup bench, 1 us ramp,
ss_cold and x_ff_highrc_cold).** CFP's charge after power-up flows back through vbp into the
beta multiplier's pfet diode. Fix: CFP is kept and RFP is lengthened from 1 to 3.7 MOhm. The
gate's noise falls with the square root of R (RFP 34.5 to 19.8 e- at tt) and the disturbance
current with R, so bias start-up was 0.5-2 us then (the beta multiplier alone; 6.6-8.8 us with
the power-on pulse and the drawn bias in the sign-off run of 2026-12-25). CFP at twice its size with 3.7 MOhm failed
`channel_startup` (416 us at x_ff_highrc_cold). CFN stops at twice its size: three times gave
309 us at x_ff_highrc_cold, twice gives 235 us and cuts RFN from 24.2 to 15.7 e-.

**ENC toward the 200 e- stretch: the recorded attempts (noise bench, Mf's and Mpz's shot noise
counted with the replica's forward current at the time).** Attempts 1 to 7 were each made on
the design before this push, on branches that the project does not keep, so their figures are
not given here: the table keeps what each changed and which way ENC moved at tt and at
x_ff_highrc_hot. Rows 0 and 8 are sign-off runs of the design before and after (ENC at tt and
at x_ff_highrc_hot, e- rms).

| # | change | ENC | what else moved |
|---|---|---|---|
| 0 | the design before this push | 247.6, 281.3 | |
| 1 | fold sink of ninety fingers on fifteen matched degeneration units, RFP 3.7 MOhm, CFN doubled (the fold's headroom, above) | lower | the sink's and RFP's shares fell; channel start-up slower |
| 2 | the shaper's OTA loads on 150 kOhm each | lower | linearity failed at x_ss_lowrc_cold (next note); 100 kOhm kept |
| 3 | stage 2 at half the impedance, with 2 | lower | stage 2's resistors' share fell |
| 4 | 10 % of the gain moved into stage 1, with 3 | lower | R1's share fell; C1 re-centred; wider OTA tails helped little for their power and were not kept |
| 5 | the vref replica at 1:5 | lower | vref - in spread and MRS's share fell |
| 6 | the vgf sink of 2 um wide units (I_sat tracking over the corners), I_sat to its floor | lower | I_sat tracks better over the corners |
| 7 | the replica at 2:15, its sink fed from vbp through a copy of the CSA's degenerated reference | lower | MRS's share fell; channel start-up slower until the power-on pulse was lengthened |
| 8 | 1, 4 and 7 together, I_sat set for the lowest seed seen, time constants centred again | 215.7, 234.3 | the sign-off run of the 5 x 5 core, before the high range |

After attempt 8 the full ranking at tt was Mf 146.6, the detector 78.3, M1 69.1, RSS 44.4, R1
44.1, MSINK 37.1, Mpz 32.6, MPL 32.0 and R3 31.2 e-. Mf, the detector and M1 alone made 180 e-,
which left 87 e- under the stretch for every other source, and those made 119 e-. Mf's share
follows 2 I_sat - I_leak. I_sat (2.06 nA at tt) is held up by its spread: over 30 seeds at
ss_cold the lowest seed sits near 0.71 x nominal, and it must stay above 1.3 nA. With the spread
halved (nominal 1.6 nA), Mf would make about 116 e- and ENC about 196 e- by 2q(2 I_sat - I_leak)
(an estimate, not a run). The spread is mostly Mf's own lvt mismatch (5.8 %), the beta
multiplier's MN1, MP1 and MP2 (2-2.3 % each) and the sink's degeneration (3.1 %), so the next
step is a larger Mf in the drawn core. The stretch stays pending.

**The shaper's OTA loads, degenerated by 150 kOhm, cost stage 1 its linearity (linearity bench,
x_ss_lowrc_cold: 0.80 % FS against 0.36).** While the CSA's edge pulls s1 about 70 mV down
through Cpz, OTA1's input pair steers its whole tail into the diode side, and the drop across
that side's resistor raised d1 until the input device on that side (M1) left saturation, so
stage 1 compressed by 2.6 % between 1 and 20 fC. Fix: 100 kOhm under each load in both OTAs (0.355 % FS at x_ss_lowrc_cold), which
still cuts the loads' noise to a third.

**R1 at lower impedance would raise its noise.** R1's noise is a current into s1, which falls as
1/sqrt(R1) at a fixed time constant. The gain was moved toward stage 1 instead (R1 up, C1 down).

**vref moved against in with the beta multiplier's own mismatch (per-device sensitivity at tt).**
The replica's sink was mirrored from vbn (MN1) while the CSA's sink comes from vbp, so MN1's and
MP1's mismatch moved vref and not in, about 1.6 mV rms. Fix: the replica's sink is fed from vbp
through a copy of the CSA's degenerated local reference, filtered and bypassed at power-on.

**Mf's I_sat was 25 % higher at tt and x_ff_highrc_hot than at ss_cold (pulse bench, eight
corners).** The 0.42 um wide vgf sink's ratio to the 4 um vbn diode moved by 38 % between ss and
ff. Fix: a sink of 2 um wide units (16 x 2/14.5), so the ratio tracks within 3 to 13 %.

**Channel start-up grew from 185 to 288 us once I_sat came down (startup bench, 1 us ramp).**
The power-on pulse ended about 1 us after the ramp, before the CSA's sink filter (1 MOhm into
20 pF) had settled, and in crept back at (I_sat - I_leak)/C_in. Fix: MPON into about 7 pF of lvt
gate, so the pulse lasts about 0.1 ms. A stack of seven MPON pfets left floating nodes at DC,
and the operating point needed true gmin stepping (the model bench failed), so MPON is one
device.

**The lowest of 30 seeds at ss_cold moved from 1.34 to 1.40 to 1.23 nA at the same nominal I_sat
(pulse bench, 30 seeds, three netlists).** A change elsewhere in the netlist reorders the
mismatch draws, and ln(I_sat) spreads about 10 % rms. Fix: the nominal is set so that 0.71 x
nominal, the lowest ratio seen, still clears 1.3 nA.

**The operating point failed at ss_hot once the bias and the fold changes met (pulse bench,
ss_hot: vgf 0.015 V, I_sat -0.41 nA).** With MPON's gate on vbp, every gmin and source stepping
failed and ngspice fell back to a transient operating point that ended with por still high, so
vgf sat at vss. vbp's filter bypass is closed by por itself. Fix: MPON's gate on pbi, the
unfiltered diode node (vgf 0.472 V, I_sat 2.00 nA at ss_hot). No operating point of the
sign-off run falls back to a transient one.

**The peaking range sat 0.9 % from its floor after the merge (pulse bench, 0.706 us at
x_ss_lowrc_cold).** The fold's and the bias's changes moved the CSA's rise. Fix: every
time-constant resistor of the shaper scaled by 1.011, 0.712 to 1.271 us over the eight corners.

**The high range peaks earlier than the normal range, below 0.7 us at two corners (range_gain
bench, sign-off run of 2026-12-25, extracted core).** The plan kept the shaper and Cf R_f as
they are, so the peaking was expected to hold. The high range's peaking time for 4 fC printed
0.661 us at x_ss_lowrc_cold and 0.681 us at ff_cold, against the normal range's 0.715 and
0.741 us there, and 0.901 against 0.970 us at tt. Cause: the CSA's closed loop is set by
Cf/(Cf + C_in), four times larger in the high range, so its rise is about four times faster
than the normal range's 246 ns (the open `csa_rise` item). The shaper's time constants were
centred with the slow rise included, which the high range does not have. Across both ranges
the peaking spans 0.661-1.276 us, a ratio of 1.93 against the window's 1.857, so no centring
of the shaper puts both inside 0.7-1.3 us. The same difference costs the normal range about
2 % of ballistic deficit that the high range does not pay, which is why `range_gain_ratio`
reads 3.894-3.940 rather than 4 (limit 3.88). Not fixed. A capacitor on `out` switched in
with the high range slows its rise only weakly for its size, and it raises the high range's
gain, so it moves the ratio further from 4 while it mends the peaking (the range_gain bench
on a copy with that load, not kept in the project). The high range needs a CSA that rises like
the normal range's, or shaper time constants switched with the range. The figure is printed by
the `range_gain` bench and stands in `signoff/pending`.

**The vref replica's sink sat at triode's edge (1.0 mV of V_DS - V_DSAT at ss_cold, recovery
bench's replica; 7.91 uA against the 8.21 uA its reference set).** Two 4/2 fingers on 7.5 x 2
kOhm ran at six times the CSA sink's current density, so vref moved three to four times as
much as in for the same disturbance on vcn. Fix: MRS is a true 2/15 copy of the CSA's sink, twelve of its 4/2 fingers
over two of its 25 um units, fed from a copy of MSD (six fingers on one unit at 5 uA). The
headroom row reads MRS through a bench-side replica: at least 61.8 mV (ss_cold), and vref - in
is -0.10 to +0.08 mV over the eight corners (recovery and pulse benches, sign-off run of
2026-12-25). vref now tracks in more closely, so
Mf's I_sat at tt rose from 2.06 to 2.13 nA and ENC by about 2.6 e- (noise bench, tt).

**ngspice stopped at ss with "Fatal: Pclm = -0.00102272 is not positive" on MPON and MSP
(pfet_01v8 0.42/20).** The kit's bin for 0.42 um pfets above 8 um has a Pclm that falls with
length and turns negative near 19 um at ss; the sign-off runs set ng_nomodcheck and hid it.
Fix: MSP is two 0.42/10 in series, which carry the same current as the one 0.42/20. A stack for MPON
left its middle node defined only by leakage while pbi is high: four 0.42/5 made the
channel's operating point fail at tt and left por high (vgf 0.011 V), and two 0.42/10 needed
source stepping at ff_cold and x_ff_highrc_cold (runs of the pulse and startup benches on
those variants, not kept). MPON is one 0.42/10 at about 0.1 uA, and
CPON is two units, so the pulse keeps its length. A test runs the channel's operating point
without ng_nomodcheck at the five corners and must stop on a planted 0.42/20.

## Layout (the CSA core)

**Magic's kit tech extracts metal4 over a MIM top plate as coupling to the bottom plate.** The
kit's tech lists the MIM plate layers last in the extraction's plane order ("purposely put out
of order", its own comment), so metal4 lying over capm is taken to face the bottom plate's
metal3 (84 aF/um2 and fringe), although the top plate lies between them and the kit's MIM
model already holds the plate's area and edge. A lone generator unit extracted 1.30 fF between
its own plates with the generator's full top contact (ccov 100) and 0.54 fF with one contact
column (ccov 10), a figure that cannot depend on the contact for an equipotential plate. On the
drawn core it gave 0.74 fF from in to inj (0.25 fF of it wiring) and 2.88 fF from in to out,
and the injector's agreement left its 3 % at tt on signoff's own extraction (a configuration
not kept in the project). Fix: the top plates take one contact
column each (ccov 10, the least metal4 over each plate), and the netlist the benches simulate is
the project's own extraction (tools/extract_cell.sh, signoff's `extracted` key): Magic's, run on
a copy of the kit's tech in which the MIM plate layers sit between metal3 and metal4 (and metal4
and metal5) in the plane order; nothing else changes. signoff checks that it matches the
schematic and holds at least half of Magic's capacitance (218.6 against 222.7 fF of wiring).
In to inj is then 0.25 fF, in to out 0.96 fF.

**Mf's own charge between in and out is not a capacitor (core_ratio bench, schematic).** In weak
inversion the kit's model gives Mf an intrinsic charge that a step on out puts into in against
Cf's: -0.5 to -1.1 fF at 330 kHz (-0.2 fF at 100 kHz, -0.7 fF at 1 MHz at tt), 0.35 to 1.1 % of
the ratio Cinj/Cf, the most at ff_hot; with Mf's drain moved off out (a copy not kept in the project) the
schematic's ratio is 1/4. It is common to the injector's and the detector's charge, so the
injector's agreement does not see it. The core's ratio row is taken with Mf held off (its
replica's current at 0), the wiring and the units alone: 0.03, 0.00 and 0.31 % at tt, ss_cold
and ff_hot on the schematic (at ff_hot Mf still conducts at zero Vsg) and 0.06, 0.03 and 0.35 %
extracted, so the layout adds 0.03-0.04 %; the bench prints Mf's share apart
(ratio_mf_on_error_pct) and the datasheet states it.

**Drawing the array (signoff run signoff/mca_csa_core.toml, Magic and KLayout DRC).** A via4
on the generator's top plate was refused (cells may not partly overlap): the dummies reach vss
through metal4 bridges to the shields. Metal3 under-area at the via2/via3 stacks: a 0.6 um
metal3 pad in each. Metal3 wires within 1.34 um of another unit's capm (capm.11): column gaps
2.0 um, row gaps 2.8 um. Metal3 and metal4 within 0.4 um of metal wider than 3 um: wires and
shields set 0.4 um off. After the single contact column the dummies' bridges no longer reached
their plates: one bar across each dummy. A trial dead end of in's metal4 crossed the far vss
line and shorted in to vss: the dead ends stop 0.4 um short.

**The ratio's wiring share was +0.40 % before in was drawn alike at every unit.** Cinj had
in's metal4 across both its top and bottom margins and the Cf units across one. Fix: every Cf
plate has in's metal4 through both margins too (dead ends into the gap away from the centre);
the layout's share of the ratio's error is now 0.03-0.04 % (core_ratio, extracted against schematic).

**Cinj/Cf within 1 % did not prove the injected charge (core_ratio, tt and ff_hot).** Wiring adds
almost the same share to Cinj and to Cf, so it cancels in the ratio, while the test charge is
counted from the kit's unit alone. On the first drawn core `in` coupled 0.25 fF to `inj`
(+0.99 % at tt, +1.17 % at ff_hot against the kit's unit). About 0.15 fF of that was the
top-plate contact facing the bottom-plate strip on metal4 across 2.7 um, and 0.04 fF was the `in`
stub crossing Cinj's bottom-plate margin from the S unit. Fix: a vss line on metal4 runs down the
middle of every active unit, the S unit is fed from its own strap below the array, and every
unit's `in` stub crosses its margin once. C(in, inj) came to 0.064 fF on the 5 x 5 core, and
the core's configuration holds Cinj as drawn to the kit's unit within 1 % (row `cinj_unit`).

**The 7 x 7 array took Cinj/Cf to -2.68 % (core_ratio, normal range, extracted).** On the first
draw of the high-range core the normal-range ratio was -2.68, -2.31 and -2.91 % at tt, ss_cold
and ff_hot, because cfx, which the normal range joins to in, coupled 2.35 fF to out and in
coupled 0.85 fF to out. Extractions of copies with parts removed (not kept in the project)
split it up: the Cf plates took coupling from the Cfx plates beside them across each open gap,
the W unit more from cfx's wire in the column gap beside it; the cfx-out gate's own source and
drain strips, which face each other across the gate over its whole width, took the next share;
and the Mf units' out wire on m3 over their sources took some of in to out. Fix: a vss wire on m3 stands in every gap between a
Cf and a Cfx plate, joined to the m4 shields by via3; cfx runs in column gap 0, beside
dummies; out runs only beside Cinj, the Cf units and dummies, save column gap 3 at row 1; the
gate's strips carry m1 on opposite halves (viasrc/viadrn) and contacts on 40 % of the width;
the Mf drains reach out's bus on m3 left of the ring. The ratio is now -0.63, -0.56 and
-0.48 % (high range -0.59, -0.52 and -0.43 %), with cfx to out at 0.49 fF and in to out at
0.56 fF. The extraction holds capacitance only, so the gate's somewhat higher diffusion
resistance is not simulated. The kit's via3 helper draws nothing in a box under 0.32 um: the
first shields floated and coupled cfx to out through themselves (-1.52 % at tt).

**`inj` could leave the 7 x 7 array beside Cfx plates (design review, HR2).** The plan's first
route put about 8 um of metal 3 at 1 um from Cfx bottom plates, which sit on in in the normal
range: about 0.4 fF of inj to in. Fix: inj leaves Cinj's plate by a via2 beside its capm and
runs on m2 straight down under the S Cf unit and the two dummies below it, 3.93 um from the
nearest Cfx plate, with out's plate or vss above it everywhere and a vss fill on m4 over it
in the row gaps. No in strap enters the centre column below Cinj, so the lower right units
take in from a second trunk right of the array. Extracted, inj couples 0.069 fF to in and
0.026 fF to cfx; the core's inj_coupling row reads 0.095 fF at all three corners (the 5 x 5
core had 0.064 fF to in), and the channel's injector agreement is 1.28 % at tt and 1.40 % at
ff_hot (`signoff sim ... injector`, extracted core).

**Drawing the 7 x 7 core (signoff run signoff/mca_csa_core.toml).** The four Mf units stand in
one n-well on vref, and their generated wells left notches under 1.27 um (nwell.2a): one
n-well is painted over the column. The generator's gate pads alone are under m1's least area
(m1.6): each is widened to 0.6 um. via4 on the gates' vss stacks reached past the m5 plate
(m5.1): the plate covers them. A via2 drawn in a 0.2 um box has no cut, which left Cinj's
plate off inj in LVS: the helpers' vias take 0.4 um boxes. Under `port makeall` the label on
cfx makes it a port of the extraction: the project's extraction keeps a labelled net that is
no port of the schematic as an inner net of that name. The core is 4,526 um2 (66.5 x 68.1
um), against 2,599 um2 for the 5 x 5 core and the plan's estimate of about 3,400 um2: the
array alone grows by two columns and two rows of 7.26 x 6.6 um pitch, and the gates, the
second in trunk and out's trunk add a column at the right.

## Layout (the other leaves)

**mca_csa_src, LVS: MSR's drains off vsn.** The m4 run to MSR lay 0.4 um below the via stack
it was meant to meet, so the two never touched. Fix: the m4 run at the stack's height.

**mca_injector, KLayout nsdm.1 (0.38 um), nine markers.** At a 2.6 um column pitch the n-tap
rings of a 0.84/0.25 and a 0.84/0.5 pfet came 0.375 um apart. Fix: a 2.8 um column pitch.

**mca_disc, m3.2 (six KLayout and sixteen Magic markers).** Via2 pads 0.45 um tall on 0.3 um
tracks left notches between neighbouring pins. Fix: the tracks drawn as tall as the pads.

**mca_disc, 87.5 ns to a 10 mV overdrive at tt against 49.2 ns on the schematic
(disc_delay).** The first track order ran the first stage's outputs a and b side by side in
both routing gaps and in neighbouring m4 columns: 8.5 fF between them, on nodes that carry
the decision. Fix: a track between a and b everywhere, 5.5 fF and 81.0 ns. Each still carries
about 26 fF, most of it the six load gates' own (1.34 fF a gate inside the kit's device).

**mca_disc, 204.7 ns to a 2 mV overdrive at ss_hot against the architecture's 200 ns budget
(disc_delay's delay_2mv_ns, 190.4 ns at tt against about 104 ns on the schematic).** Removing
groups of couplings from a copy of the extraction (runs not kept) showed that the slow node
was the second stage's output o2, more than a and b: 13.0 fF of wiring in an m4 column the
height of the cell, beside b (whose coupling the second stage's gain multiplies) and h. Fix:
M10 drawn over M8 with XMP above and the steering switches below, so o2 is one m2 column of
4.2 fF and p2 is local; row E's pins rise to one m3 track a net, and the a and b m4 columns
are gone. The drawn disc now takes 126.5-148.7 ns to a 2 mV overdrive and 58.7-68.5 ns to
10 mV over the five corners, in 1 360.7 um2 (was 1 457.4).

**range_leak read 0.5 pA at every corner, in proportion to vgf.** That was ngspice's gmin of
1 pS across the held node, not the switch. Fix: the deck sets gmin to 1 fS; the devices' own
leakage is 72 fA at 70 C.

**mca_bias, Magic's latch-up rules (LU.2, LU.3) on the lvt MOS capacitors.** Their 30 um
fingers put diffusion 15 um or more from the tap ring. Fix: 28 um fingers, 16.07 um long, the
same gate area.

**mca_bias, I_ref 4.47 uA at tt once MN2 was drawn in MN1's fingers.** The 1:4 pair drawn as
dummy, MN2, MN1, MN2, dummy in 4 um fingers runs MN2 at another width bin than its former two
8 um fingers. Fix: Rs 12.9 um (was 14), I_ref 4.95 uA at tt.

**mca_bias, the startup bench read 755 mV across Rs.** The `ns` label sat on a track that
joined nothing. Fix: the label on the band that carries ns.

**mca_bias, LVS: the capacitors' source and drain strips and the end strip of the vgf sink
reached vss and vdd only through substrate and well.** Fix: m2 straps across each row and a vss
stub.

## Benches

**`.noise` printed nothing to integrate.** The noise spectra are only kept when saved
explicitly. Fix: the noise deck asks ngspice for its own integrated noise (the `noise`
command's summary, the noise2 plot): it takes `onoise_total` for the ENC and writes every
device's integrated share to `noise_parts.txt`, which the post step (noise_post.py) ranks.

**A comparison in a `.control` block wrote a file.** In nutmeg, `>` inside an `if` is output
redirection; fix: `gt` and `lt`.

**Vectors vanished after a second analysis.** Each analysis opens a new plot and the earlier
vectors are no longer in scope; fix: values kept as shell variables or read as `op1.` names.

**Echoed names were misread.** An empty string `""` concatenated into an echo name, and a
name such as `0p5`, were parsed as numbers; fix: plain names (`inj_error_1fc_pct`).

**The recovery bench's detector fired a third time (recovery bench, ss_cold).** A detector
charge written as a 100 us periodic pulse repeated at 205 us, on top of the first strobe of the
sequencer's pattern: that shaper peak came out at 648 mV, clipped. Fix: each detector charge is
its own single pulse source.

**The CSA's "85 % in 50 ns" was read against the raw output's peak.** Mf drains Cf during the
rise, so the raw output peaks at 80-90 % of the charge's step. Fix: the step bench
(csa_step_tb) adds Mf's integrated drain current back and takes the feedback capacitance from
the same run (99.3 fF at tt against 100.8 fF of the kit's model: under 1 deg on csa_loop).

**ngspice's `shell` strips quotes and backslashes and ignores `>`; a deck's includes are read
before its control section runs.** Fix: the Tian bench calls a generator script that takes its
output file as an argument (csa_break_gate.sh, which fails unless all nine of its edits were
made) and builds its circuit with `circbyline`.

**A seed's mismatch draw is not the same in two different decks.** At ss_cold, seed by seed,
the function bench's idle baseline and the linearity bench's differ by tens of mV (e.g. seed
1: 0.708 and 0.664 V), while the pulse and linearity benches, whose netlists are the same,
agree seed by seed (pulse, 30 seeds at ss_cold): the draw follows the deck's netlist, and the
function deck carries parameters of its own. Each bench's 30 seeds are 30 valid samples, but
figures of benches with different netlists are not paired by seed; a spread is read within
one bench.

**After two .noise runs the transient plots were renamed (tran4, tran5), so references across
plots failed.** Fix: the noise deck carries values across analyses in shell variables.

**The discriminator's block bench could not see chatter.** It measured only the first rise and
fall of each triangle. Fix: it prints the number of rises and falls of each (tri_rises,
tri_falls); each run gave exactly one of each.

**The contributor list dropped the detector and every poly resistor's body (noise bench, tt).**
The post step kept names with a hierarchy only and filtered MOS generators with a pattern that
also matched a resistor's `rbody`, so the sources it kept added up to 205 of 226 e-. Fix: the
post step (noise_post.py) ranks every device and resistor, joins parallel units, a resistor's
body and heads, an extracted device's fingers (named from the schematic by their nets) and each
added generator with its device, and fails unless the contributors add up in quadrature to the
total within 0.1 %.

**The kit's model under-states a weak-inversion channel's noise.** Mf at 1.000 nA and V_SD
15.1 mV gives 58 % of its shot noise 2q(I_f + I_r) in `.noise` at tt (62 % at x_ff_highrc_hot).
Fix: the noise bench adds the rest for Mf and for Mpz from a replica set to each device's
operating point at the corner (benches/wi_shot.ngs), as a noise generator that carries no DC
and loads no node. Counted in full, ENC at tt went from 219.1 to 240.0 e- and at
x_ff_highrc_hot from 252.7 to 274.3 e- (the fold's change in, before the push of ENC).

**ngspice 45 takes a resistor's `temp=27` as 327.15 K in noise** (a 1 MOhm resistor printed
1.344e-13 A/rtHz at every circuit temperature, against 1.287e-13 at 300.15 K). The detector's
51.73 MOhm at `temp=27` made 2qI 9 % too large in power (80.8 instead of 77.4 e- at tt). Fix:
each generator's resistor is scaled from its own noise measured at 1 MOhm (benches/noise_gen.ngs),
so no temperature setting enters.

**A path set by `set` in a control section lost its case** (`set mca_root = "/tmp/tmp.Aidw..."`
sourced `/tmp/tmp.aidw...`). Fix: the project's path is set with `setcs`.

**The noise plots were renamed once the replicas' analyses ran** (`no such plot named noise4`).
Fix: the deck keeps each integrated plot's name from `$curplot`.

**The CSA loop's phase margin printed 437 degrees in the high range at 1 pF (csa_loop bench,
tt, schematic).** The bench takes the phase of T at its crossover from `cph`, which keeps the
phase continuous from 1 kHz up. Fix: the crossover's phase is wrapped into (-180, 180] before
the margin is taken. It then read 77.0 degrees; the normal range's figures did not move.

**The rate bench held all eight cores for over 8 minutes (sign-off run, rate bench).** It swept
the mean input current over 0-20 nA in 0.02 nA steps, 1000 operating points of the whole
channel in each range. Fix: a 0.5 nA sweep brackets the 200 mV fall and a 0.025 nA sweep
across the bracket finds it (78 s at tt with the machine loaded). The coarse sweep alone read
1.13 nA where the fine one reads 1.23 nA in the normal range, because out falls steeply near
Mf's limit. Before that, the normal range's sweep stopped at 4 nA, so under planted fault 5
(four Mf units in the normal range) its measure found no crossing and voided the run instead
of failing the row. Both ranges now sweep to 20 nA.

**Three block benches lost the channel when the range leaf arrived (csa_step_tb, csa_tian_tb,
mca_baseline_tb at tt).** They include each leaf's file by name rather than through signoff,
so `mca_channel`'s new instance of `mca_range` had no subcircuit ("unknown subckt"). Fix: each
includes `spice/mca_range.spice`; the three ran again at tt.

**CI took 1689 s against 25 minutes once six leaves were drawn (a clean-clone `.ci/run`).**
The channel's fault stage ran 735 s, most of it fault 5's `rate` runs (up to 212 s each): the
rate bench's DC sweep of 41 points needs dynamic gmin stepping at every point, and the
extracted leaves made each point about three times slower than on the schematic. Fix: 21
points, a step of 3 % of the predicted current; at tt on the schematic the figure reads 0.4 %
lower (1.229 against 1.234 nA normal, 7.892 against 7.922 nA high), so the coarser sweep errs toward the row's limit.

### The sequencer through d_cosim (function_seq)

**An adc_bridge with two thresholds gives x between them, and the sequencer's edge detector
never counted a slow 0 -> x -> 1 edge of hit** (a bench not kept in the project). Fix: one
threshold at vdd/2 for every bridge into the sequencer.

**"time reversal ... in Icarus Shim VPI" voided the run at 4 of the 5 count changes at tt.**
d_cosim cuts an accepted analog step short when an output changes inside it, and the solver
then cut that step again, leaving SPICE behind Icarus. Fix: d_cosim `delay=60n`, above the 50
ns step cap, so an output never cuts a step; the outputs reach the analog side 60 ns after
their clock edge, which nothing in the channel depends on.

**A missing .vvp (a failed compile) hangs ngspice with no time-out** (a check not kept in the
project). Fix: a failed compile prints "Error: ..." and leaves an empty .vvp, which Icarus
rejects at once, so the run is voided quickly.

**The threshold's step (0.3 V to the measured value) kicks shi by more than 1 mV, so the first
base_settle_us read 400.0.** Fix: the baseline's settling is measured only up to the tester's
reading.

### The real-number model and its bench

**The model's shaper run loaded shi through an ideal 20 kOhm (model bench, review of the
deck).** The channel's pin resistor is the kit's `res_high_po`, with its body capacitance and
temperature coefficient. Fix: the shaper's run uses the same kit resistor. `model_agreement` at
tt moved from -0.105 % to -0.107 % and `scan_enc` from 216.3 to 216.2 e- (`signoff sim ...
model --corner tt`, extracted core).

**.noise saved no data in the model's channel deck.** A `save` before the noise analysis
limited what it kept. Fix: the `save` comes after the noise run, as in the noise bench.

**The S-curve's probit fit divided by zero.** Thresholds near 0.79 V against a 0.7 mV width
made the fit's equations ill-conditioned. Fix: the fit works in a centred, scaled variable.

**The scan took 77 s.** Icarus costs about 13 us a model step on real numbers, and the step was
10 ns. Fix: a 25 ns step (tau/19), which keeps a sampled peak within 0.02 %.

**The model's output ran one step early.** Each step added the charge before moving the
filters on. Fix: the filters move first, then the step's charge enters.

**`make scan` failed in iverilog.** A relative output path met a changed working folder. Fix:
the path is resolved first.

**With one noise seed for every charge, the long scan's widths came out correlated.** Fix: each
charge has its own seed (1 to 6 in the order of the charges).

**The model's agreement with the transistors tested nothing but their linearity.** The model's
gain was the channel's own 1 fC peak from the same deck as the 5 fC reference, so changing
I_sat, Cf and U_T in the model moved neither peak in any digit. Fix: every parameter comes from
a run of its block on its own at the corner (the CSA through `mca_csa` with `mca_bias`,
`mca_range` and `mca_injector`, the shaper as `mca_shaper`, the discriminator as `mca_disc`),
and the channel deck gives only the peaks the model is tested against and ENC.

**A step with the CSA's rise would have been the wrong drive for the shaper's run.** The CSA's
out in the normal range reaches 6.5 mV 50 ns after 1 fC and 8.6 mV only after 300 ns (the
CSA's slow settling), while Mf has already begun to discharge Cf. Fix: the shaper's source
replays out as the CSA run recorded it with the shaper as its load, and the gain is referred to
the CSA's step taken back along Mf's law from 0.3 and 0.8 us.

**The model's peaking times were 2 to 4 % long.** A charge entered at the next 25 ns step, up
to 25 ns late, and the peak was read at a step. Fix: a charge enters the three poles exactly
from its own time (its share of each pole at the step's end), and the bench reads the peak at
the vertex of a parabola through the lowest sample and its neighbours. The step stays 25 ns.

**The channel deck failed with "bad syntax of line".** The deck's header comment named the
placeholder of the charges' control lines, so the bench put those lines into the comment too,
and all but the first became netlist lines. Fix: comments no longer name placeholders, and the
bench stops on a placeholder left in a deck.

**Under planted fault 2 the CSA run stopped with "vfloor out of interval".** Mf's units at ten
times their current carry 40.9 nA in the high range, so the 60 nA overload moved out at only
0.05 V/us, out did not reach the end of its swing within the run, and the bench gave no figure
instead of failing the scan row. Fix: the overload is 30 nA for each unit of Mf in use, so out
falls at about 0.3 V/us in either range. A 200 nA overload was tried first, and in the normal
range in left its level while out was still falling at 1.8 V/us: the swing read 562 mV against
630 mV.

**`--at rng=1` stopped the bench: signoff sets SIGNOFF_RNG to "1.0".** Fix: the range is
read as a number.

### The sequencer's bench and flow

**The flow could not read the slow Liberty file: the platform's `lib/` folder holds only tt.**
Fix: the slow and fast files come from the kit's `libs.ref/sky130_fd_sc_hd/lib`.

**seq_flow reported a missing `5_route_drc.rpt`: the router leaves that report empty on a clean
route.** Fix: the script requires that it exists, and takes the larger of its entries and the
router's last DRT-0199 count.

**Hold slack was only 0.094 ns after routing with HOLD_SLACK_MARGIN 0.1: the routed
parasitics ate part of the margin.** Fix: margin 0.2, giving 0.184 ns at the fast corner.

**The bench printed the wait as -180 clocks: it read the first strobe's time before its strobe
monitor had set it.** Fix: `@(posedge strobe) #1` before reading it.

**The bench flagged "strobe high 5 us" where a reset mid-run cut a strobe short.** Fix: the cut
strobe is excused from the 16 us check, as an aborted one is.

**ngspice's echo did not expand `${lbl}` inside a figure's name** (the linearity bench printed
`peak_q$lbl_mv` six times). Fix: the loop's label ends the name (`peak_mv_q$lbl`).

**Planted fault 2's patch stopped applying once the bias netlist's header was shortened** (its
first hunk's context). Fix: the patch was made again against the new header, its comments
saying only what the patched netlist does.

**A reset with `en` held high started a run.** The `en` synchroniser reset to 000, so an `en`
still high after the reset's release read as a rising edge. With n_inj = 3 and `rst_n` low for 5
clocks mid-run, three strobes fired and `done` rose with no rising `en`. Fix: the `en`
synchroniser resets high, so a run needs `en` seen low after reset. seq_bench (case "reset with
en high") printed 2 failures on the old RTL and none on the new.

**A re-enable soon after an abort fired on the aborted strobe's opposite charge.** The first
strobe of a run fired as soon as the rising `en` passed the synchroniser. With `en` low for 150
ns in a strobe-high phase, the next strobe rose 0.300 us after the abort's fall, and 5 of 6
injections were counted at a half-pulse threshold. Fix: a counter of strobe-low clocks holds a
run's first strobe until the strobe has been low for 160 clocks (16 us), as between the strobes
of a run; `n_inj = 0` is not held. seq_bench printed 2 failures on the old RTL
(strobe_low_min_us = 0.300, 5 of 6 hits) and none on the new (16.000).
