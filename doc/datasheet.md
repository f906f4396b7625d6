# modchargeamp datasheet

Charge-sensitive amplifier, CR-RC² shaper and discriminator for a silicon diode detector,
with an on-chip test-charge injector. sky130A, 1.8 V (1.7 to 1.9 V), 0 to 70 °C.

The channel takes the charge of one X-ray photon from a 2 pF silicon diode, integrates it on
a 100 fF feedback capacitor, shapes it to a pulse that peaks about 1 µs later with 20 mV per
fC, and compares it with your threshold (`hit`). A test charge through the on-chip injector
reproduces the detector's gain within 3 % at every MIM density and edge term, which lets you
test each part without a source. Cinj is one MIM unit plate and Cf is four of the same plate.
A second gain range (pin `rng`) adds twelve more units (Cfx) to Cf for an 80 fC full scale.
A test-mode sequencer (sky130_fd_sc_hd logic) fires a programmed number of injections and
counts the hits. A real-number SystemVerilog model of the channel, its parameters taken from
transistor runs at the same corner, serves threshold scans of hundreds of pulses.

**Status.** Six of the channel's seven leaves are drawn: the CSA's core (M1, its cascodes, the
four Mf units, the range gates and the 7 x 7 MIM array), the CSA's current sources
(`mca_csa_src`), the bias, the injector, the discriminator and the range switch. Every figure of
the channel below simulates these six from their extractions. The core and the bias hold MIMs
and are simulated from the project's own extraction, Magic's with the MIM plate layers in their
place in the plane order (the README describes it), and the other four from the extraction that
their sign-off makes. The shaper is simulated from its schematic, and the wires between the
leaves are estimated loads, since the shaper is drawn with the channel as a whole later (Layout).
Each table names the run that made it. The sign-off run of the channel (`signoff run
signoff/modchargeamp.toml`, 2026-12-25) met all 40 rows that gate and ended in SIGNOFF PASS.
Its six planted-fault entries were all caught. The two stretch rows are printed as missed
and gate nothing. ENC at tt misses its 200 e- stretch (214.2 e-), and `power_corners` prints the supply power at every corner (192.6
to 361.4 µW) against the 270 µW that the specification states at typical. Each drawn leaf
passed its own sign-off (`signoff run signoff/CELL.toml`: DRC in KLayout and Magic, LVS,
extraction and the leaf's own row), whose figures are in Layout.

**Noise.** Every ENC figure is an estimate from .noise. The kit's pfet model gives a channel in
weak inversion only 60 to 72 % of its shot noise, which is 2qI coth(V_SD/2U_T) = 2q(I_f + I_r),
so the noise bench adds the rest for Mf and Mpz at each device's own operating point. Near
V_SD = 0 it takes I_f from the replica's conductance. The figures count that noise in full and
are 16.9 e- above the kit's own count at tt (214.2 against 197.3 e-, noise bench of the sign-off
run). The shaper's OTA input pairs sit in moderate inversion (gm/Id 15 to 17), where the kit
gives 0.59 to 0.70 of 2qI for one such device at its 2 uA (design bench ota_pair_noise_tb at
tt, ss_cold and ff_hot), as channel-noise theory expects there. Their noise is the kit's
figure. Open items of the design outside the locked rows (the CSA's rise against the
architecture's 80 ns budget, the high range's peaking time, the stretch, the shaper's layout)
stand in `signoff/pending`.

## Block diagram

```
  vinj_lo vinj_hi strobe
     |       |      |
  +--v-------v------v--+  inj (Cinj's bottom plate)
  |    mca_injector    |-------+
  +--------------------+       |
                       +-------v-----------------------+  out  +------------------+  shi  +------------+
 detector ---- in ---->| mca_csa                       |------>| mca_shaper       |---+-->| mca_disc   |--> hit
 2 pF, 1 nA            |  mca_csa_core (drawn): M1,    |       | Cpz || Mpz (PZ), |   |   | vs vth,    |
                       |  cascodes, Mf (lvt) + 3 on    |       | CR, then RC^2,   |   |   | hysteresis |
                       |  vgfx, Cf 4 u, Cfx 12 u on    |       | 20 ns out filter |   |   | steered by |
                       |  cfx, Cinj 1 u, 32 dummies,   |       +------------------+   |   | hit        |
                       |  range gates cfx-out, cfx-in  |                              |   +------------+
                       |  mca_csa_src (drawn): fold    |                              |
                       |  sink, p source, filters      |                              |
                       +-------------------------------+                  20 kOhm ----+--> shout (tester pin)
                          ^ rngp rngn vgfx
  rng ---> +--------------+-------------------------------------------+
           | mca_range: rng buffered to rngp/rngn, vgfx on vgf or vdd |
           +----------------------------------------------------------+
         vbn vbp vcn vcp vgf vref  ^                              ^ vref vgf vbn vbp        ^ vbn
  +--------------------------------+------------------------------+-------------------------+---+
  | mca_bias: beta multiplier (res_high_po) with start-up, mirrors, cascode biases, filters     |
  | bypassed at power-on, vref = replica of M1 (-> vbl pin), vgf = weak-inversion replica of Mf |
  +---------------------------------------------------------------------------------------------+

  mca_seq (logic, sky130_fd_sc_hd, 10 MHz): clk rst_n en n_inj[7:0] hit -> strobe, hits[7:0], done
```

## Pins

| pin | direction | function |
|---|---|---|
| `in` | input | detector anode. Positive charge and the leakage flow into `in`. DC level 0.855 V at tt, 0.67 to 1.07 V over the corners (Operating conditions) |
| `vinj_lo`, `vinj_hi` | analog inputs | injector levels from the tester: `vinj_lo` 0 to 0.1 V, `vinj_hi` up to 1.1 V |
| `strobe` | logic input | injector strobe: rising edge injects +Cinj x (vinj_hi - vinj_lo) into `in`, falling edge the opposite charge |
| `vth` | analog input | discriminator threshold, set from the idle `shout` (below) |
| `vbl` | analog output | the shaper's baseline reference (the bias's `vref`): **not the baseline** |
| `shout` | analog output | shaper output (after its 20 ns output filter) through 20 kOhm, where your tester reads the idle baseline. Every gain and peaking figure takes a pad of ~1 pF (the application). A 5 pF probe also loads the shaper output through the 20 kOhm. It lowers the gain at the discriminator and lengthens the peaking time past 1.3 µs at ss_hot, x_ff_highrc_cold and x_ff_highrc_hot. The noise bench runs both and keeps the worse of the two |
| `hit` | logic output | high while the shaper output is below `vth` (positive charge moves `shout` down) |
| `rng` | logic input | gain range: low for the normal range (20 fC full scale), high for the high range (80 fC). Static: change it between runs (Gain ranges) |
| `vdd`, `vss` | supply | 1.7 to 1.9 V |

The sequencer's pins (logic, sky130_fd_sc_hd, 1.8 V) are listed under The test-mode sequencer.

## Blocks and ports

Each block is one hand-written subcircuit under `spice/`, and the channel wires them together.
The cells marked drawn have their own layout and sign-off (Layout). `mca_csa` holds no devices
of its own, and `mca_shaper` is drawn with the channel later.

| cell | ports | what it holds |
|---|---|---|
| `mca_channel` | in vinj_lo vinj_hi strobe vth vbl hit shout rng vdd vss | the blocks, the 20 kOhm `shout` pin resistor, estimated wire loads |
| `mca_bias` (drawn) | vdd vss vbn vbp vcn vcp vgf vref | beta multiplier (5 µA), start-up and power-on pulse on `vgf`. `vbn`, `vbp`: nfet 4/2 and pfet 8/2 diodes at 5 µA. `vcn`, `vcp`: cascode gates (fold node and p-load ~0.3 V from the rails). `vgf`: gate of Mf and Mpz (weak-inversion replica). `vref`: the CSA's input branch copied at 2/15 of its currents (its sink a true 2/15 copy of the fold sink), so `vref` follows `in` within 0.1 mV. It is the n-well of Mf and Mpz and the shaper's baseline reference |
| `mca_csa` | in out inj vdd vss vbn vbp vcn vcp vgf vref vgfx rngp rngn | hierarchy only: `mca_csa_core`, `mca_csa_src` and the estimated wires between them (`fold`, `pld`) |
| `mca_csa_core` (drawn) | in out inj fold pld vdd vss vcn vcp vgf vref vgfx rngp rngn | M1 (pfet 400/0.5, 60 µA), n- and p-cascodes, Mf (lvt 1/8) and three more units on `vgfx`, Cf = 4 units (`in` to `out`), Cfx = 12 units (`in` to `cfx`), Cinj = 1 unit (`in` to `inj`), 32 dummy units, and the range gates (`cfx` to `out` in the high range, to `in` in the normal range). `fold` is M1's drain and `pld` the p-cascode's source |
| `mca_csa_src` (drawn) | fold pld vdd vss vbp | the folded cascode's current sources: the fold sink (75 µA, ninety 4/2 fingers over a res_high_po degeneration, biased by its own 1:15 local reference), the p source (15 µA, fifteen 1.6/2 pfet units), and the RC filters on both gates |
| `mca_shaper` (schematic) | csa vref vgf vbn vbp shout vdd vss | Cpz (80 units) with Mpz (20 x Mf), stage 1 CR, stage 2 RC², 20 ns output filter |
| `mca_disc` (drawn) | inp inn vbn hit vdd vss | two-stage comparator with hysteresis, `hit` high when `inp` > `inn` (the channel wires `vth` to `inp`, the shaper to `inn`) |
| `mca_injector` (drawn) | strobe vlo vhi inj vdd vss | strobe buffer, break-before-make controls, two lvt transmission gates |
| `mca_range` (drawn) | rng vgf rngp rngn vgfx vdd vss | `rng` buffered to `rngp` and `rngn`, and `vgfx` switched to `vgf` (high range) or `vdd` (normal range) by long plain-Vt switches |
| `mca_seq` (logic) | clk rst_n en n_inj[7:0] hit strobe hits[7:0] done | `rtl/mca_seq.sv` |
| `mca_model` (model) | in vinj_lo vinj_hi strobe vth vbl hit shout rng vdd vss | `rtl/mca_model.sv`: `in` is the charge that has flowed into `in`, in fC |

## Operating conditions

| quantity | min | typ | max | unit | note |
|---|---|---|---|---|---|
| supply `vdd` | 1.7 | 1.8 | 1.9 | V | noiseless in every figure (below) |
| temperature | 0 | 27 | 70 | °C | |
| detector capacitance | 1 | 2 | 5 | pF | ENC is specified at 2 pF. Stability holds 1 to 5 pF (`csa_loop`). ENC against capacitance is in the curves below |
| detector leakage | | 1 | 1.1 | nA | Mf carries it, up to its saturation current (below) |
| `in` DC level, the detector's bias point | 0.67 | 0.855 | 1.07 | V | set by the CSA, not by you (below) |
| input charge, normal range (`rng` low) | 0.5 | | 20 | fC | linearity within 1 % of full scale |
| input charge, high range (`rng` high) | 2 | | 80 | fC | linearity within 1 % of full scale |
| charge rate, 20 fC | | | 10 | kHz | pulses 100 µs apart at least (Rate and recovery) |
| `vinj_lo` | 0 | 0.05 | 0.1 | V | |
| `vinj_hi` | `vinj_lo` | | 1.1 | V | 20 fC is 0.79 V above `vinj_lo` at tt and 0.94 V at the lowest MIM density |
| `vth` | `vdd` - 1.4 | idle `shout` - Q_th x G | idle `shout` | V | set from the idle `shout` (Setting the threshold) |
| load on `shout` | | 1 | 5 | pF | the pad (1 pF) in use, where every figure holds. A tester's probe (5 pF) in production test lowers the gain (Production test) |
| load on `hit` | | 20 | | fF | one logic input |
| sequencer clock `clk` | | 10 | | MHz | strobe timing scales with it |

The CSA holds `in` at its own DC level, 0.855 V at tt and 0.673 V (x_ss_lowrc_cold) to
1.065 V (x_ff_highrc_hot) over the eight corners (`in_dc_v`, pulse bench of the sign-off run).
Bias the detector's other terminal against that level, so the reverse bias you apply is your
bias voltage less `in`'s level.

Every figure takes a noiseless `vdd`. `in` follows `vdd`, so a change of `vdd` puts the
detector's capacitance times that change into the CSA, and 0.5 mV on 2 pF is 1 fC. Keep `vdd`
quiet on that scale, or return the detector's bias to `vdd` for AC.

The detector's leakage flows through Mf, which can carry it only up to its saturation current.
With 1 nA flowing, Mf's saturation current is 1.784 nA (x_ff_highrc_cold) to 2.568 nA (ff_hot)
over the eight corners and 2.123 nA at tt (`mf_isat_margin`). Over 30 seeds at ss_cold, ss_hot
and x_ff_highrc_cold, the corners of least nominal current, the least is 1.429 nA
(x_ff_highrc_cold, sample 24, `mf_isat_margin_mismatch`), both from the pulse bench of the
sign-off run. Keep the leakage at or below 1.1 nA, which leaves the specification's margin of
1.3 on that least current. A leakage above 1.43 nA can exceed Mf's saturation current on such
a die, and the CSA output then runs to its rail.

Keep `vth` between `vdd` - 1.4 V and the idle `shout`. The drawn discriminator's delay and
hysteresis are checked at common modes `vdd` - 0.9 V and `vdd` - 1.4 V at the five corners by
its own row (`disc_delay`). The design bench mca_disc_tb, run on the discriminator's schematic,
covers 0.30 to 0.75 V at 1.7 V, 0.45 to 0.95 V at 1.8 V and 0.65 to 1.15 V at 1.9 V. Together
they reach the idle `shout` of every corner (0.653 to 1.036 V, function bench of the sign-off
run).

## Figures by corner

| corner | devices | `vdd` (V) | temperature (°C) | resistors | MIM density (fF/µm²) |
|---|---|---|---|---|---|
| tt | typical | 1.8 | 27 | typical | 2.00 |
| ss_cold, ss_hot | slow | 1.7 | 0, 70 | high | 2.23 |
| ff_cold, ff_hot | fast | 1.9 | 0, 70 | low | 1.78 |

<!-- corners:begin (generated by tools/results_table.py; do not edit by hand) -->

From the sign-off run of 2026-12-25 (verdict SIGNOFF PASS). mca_bias, mca_csa_core, mca_csa_src, mca_disc, mca_injector, mca_range are simulated from their extractions (the drawn layouts), mca_shaper from its hand-written schematic with estimated wire loads. While any cell is still a schematic, signoff calls a row's status "on the schematic". Source: signoff's values for rows, and the benches' printed figures for the rest.

*min* and *max* span all eight corners of the run (the five below and the three crossings kept as corners) and are given only for quantities run at all eight. *typ* is tt. A dash means not run at that corner (rows of the typical corner alone).

| Quantity | Unit | min | typ | max | tt | ss_cold | ss_hot | ff_cold | ff_hot | Run | Netlist |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Charge gain at the shaper peak, 1 fC | mV/fC | 17.83 | 20.01 | 22.58 | 20.01 | 17.86 | 17.89 | 22.55 | 22.56 | `pulse` | mca_shaper schematic, rest extracted |
| Peaking time, 1 fC | us | 0.7192 | 0.972 | 1.273 | 0.972 | 1.207 | 1.237 | 0.7412 | 0.7623 | `pulse` | mca_shaper schematic, rest extracted |
| ENC, 2 pF and 1 nA detector, from .noise (an estimate), Mf's and Mpz's shot noise in full | e- rms | 196.4 | 214.2 | 235.6 | 214.2 | 216.4 | 235 | 197.5 | 215.2 | `noise` | mca_shaper schematic, rest extracted |
| Noise at the discriminator's input (shi), 1 pF on shout, 100 Hz to 100 MHz | mV rms | 0.6193 | 0.6866 | 0.7776 | 0.6866 | 0.6193 | 0.6736 | 0.7135 | 0.7776 | `noise` | mca_shaper schematic, rest extracted |
| ENC as the kit's model alone counts it (Mf's and Mpz's shot noise under-stated) | e- rms | 180.2 | 197.3 | 218.2 | 197.3 | 196.2 | 217.7 | 182.2 | 201.5 | `noise` | mca_shaper schematic, rest extracted |
| Mf's shot noise in the kit's model, share of 2qI coth(V_SD/2U_T) | ratio | 0.5981 | 0.6592 | 0.7162 | 0.6592 | 0.6029 | 0.6889 | 0.6533 | 0.7162 | `noise` | mca_shaper schematic, rest extracted |
| Shaper peak at 20 fC | mV | 357.1 | 400.9 | 453.7 | 400.9 | 357.1 | 358.4 | 451.9 | 453.7 | `linearity` | mca_shaper schematic, rest extracted |
| Integral non-linearity, 0.5-20 fC | % FS | 0.005332 | 0.005332 | 0.1856 | 0.005332 | 0.02184 | 0.008865 | 0.01871 | 0.01942 | `linearity` | mca_shaper schematic, rest extracted |
| Cinj, one 3.40 um unit, the corner's density and edge | fF | 21.25 | 25.2 | 29.63 | 25.2 | 29.63 | 29.63 | 21.25 | 21.25 | `injector` | mca_shaper schematic, rest extracted |
| Injector level step for 20 fC (vinj_hi - vinj_lo) | V | 0.675 | 0.7935 | 0.9413 | 0.7935 | 0.675 | 0.675 | 0.9413 | 0.9413 | `injector` | mca_shaper schematic, rest extracted |
| Injector against detector, worst of 1 and 20 fC | % | 1.173 | 1.281 | 1.403 | 1.281 | 1.174 | 1.173 | 1.401 | 1.403 | `injector` | mca_shaper schematic, rest extracted |
| Injector against detector at 1 fC | % | 1.173 | 1.281 | 1.403 | 1.281 | 1.174 | 1.173 | 1.401 | 1.403 | `injector` | mca_shaper schematic, rest extracted |
| Injector against detector at 20 fC | % | 0.3196 | 0.3517 | 0.5087 | 0.3517 | 0.3402 | 0.3303 | 0.4808 | 0.5087 | `injector` | mca_shaper schematic, rest extracted |
| Idle shout (the baseline), 1 nA leakage | V | 0.6531 | 0.8299 | 1.036 | 0.8299 | 0.6669 | 0.7954 | 0.8914 | 1.019 | `function` | mca_shaper schematic, rest extracted |
| Idle shout - vbl | mV | -29.77 | -25 | -20.36 | -25 | -28.56 | -29.16 | -20.85 | -21.23 | `function` | mca_shaper schematic, rest extracted |
| vref - in | mV | -0.09911 | -0.02215 | 0.08366 | -0.02215 | 0.06762 | 0.05108 | -0.07662 | -0.08124 | `pulse` | mca_shaper schematic, rest extracted |
| DC level of in (the detector's bias), 1 nA leakage | V | 0.6734 | 0.8549 | 1.065 | 0.8549 | 0.6954 | 0.8245 | 0.9124 | 1.04 | `pulse` | mca_shaper schematic, rest extracted |
| Mf's saturation current, 1 nA flowing | nA | 1.784 | 2.123 | 2.568 | 2.123 | 1.836 | 2.062 | 2.277 | 2.568 | `pulse` | mca_shaper schematic, rest extracted |
| CSA recovery to 5 mV after 20 fC | us | 12.99 | 18.49 | 26 | 18.49 | 25.69 | 22.89 | 14.12 | 12.99 | `recovery` | mca_shaper schematic, rest extracted |
| Least V_DS - V_DSAT of the CSA's sources and cascodes, 20 fC and strobe edges | mV | 61.78 | 66.82 | 78.95 | 66.82 | 61.78 | 71.64 | 67.99 | 78.95 | `recovery` | mca_shaper schematic, rest extracted |
| Second 20 fC peak, 100 us later, against the first | % | -5.597e-05 | 1.417e-14 | 0.0002507 | 1.417e-14 | -5.597e-05 | 2.789e-05 | -2.211e-05 | -2.203e-05 | `recovery` | mca_shaper schematic, rest extracted |
| Peak change over four strobe periods (16 us high, 16 us low) at about 20 fC | % | -0.009209 | 0.001707 | 0.02281 | 0.001707 | -0.007728 | -0.007229 | 0.02281 | -0.004869 | `recovery` | mca_shaper schematic, rest extracted |
| CSA phase margin, least over 1, 2 and 5 pF | deg | 99.54 | 102 | 102 | 102 | 100.9 | 100.8 | 100.2 | 99.54 | `csa_loop` | mca_shaper schematic, rest extracted |
| Shaper stage 1 / stage 2 phase margin | deg | 81.48 / 75.47 | 85.25 / 76.21 | 87.49 / 77.57 | 85.25 / 76.21 | 87.49 / 76.62 | 86.11 / 75.47 | 83.58 / 76.73 | 81.48 / 75.61 | `shaper_loop` | mca_shaper schematic, rest extracted |
| Channel start-up, longest of 1 us and 1 ms ramps | us | 117 | 150.7 | 186.9 | 150.7 | 159.8 | 157.1 | 133.9 | 137.3 | `startup` | mca_shaper schematic, rest extracted |
| Bias start-up, longest of 1 us and 1 ms ramps | us | 6.57 | 7.286 | 8.8 | 7.286 | 8.8 | 7.261 | 7.031 | 6.57 | `startup` | mca_shaper schematic, rest extracted |
| High range: charge gain at the shaper peak, 4 fC | mV/fC | 4.526 | 5.095 | 5.787 | 5.095 | 4.543 | 4.526 | 5.778 | 5.784 | `range_gain` | mca_shaper schematic, rest extracted |
| Gain ratio, normal range (1 fC) over high range (4 fC) | ratio | 3.9 | 3.928 | 3.953 | 3.928 | 3.932 | 3.953 | 3.903 | 3.9 | `range_gain` | mca_shaper schematic, rest extracted |
| High range: peaking time, 4 fC | us | 0.6634 | 0.9023 | 1.19 | 0.9023 | 1.129 | 1.16 | 0.6811 | 0.7014 | `range_gain` | mca_shaper schematic, rest extracted |
| High range: ENC, 2 pF and 1 nA detector, from .noise (an estimate), four Mf units' and Mpz's shot noise in full | e- rms | 452.9 | 499.4 | 563.2 | 499.4 | 508.7 | 560.8 | 463.6 | 511.2 | `noise` | mca_shaper schematic, rest extracted |
| High range: integral non-linearity, 2-80 fC | % FS | 0.02614 | 0.05197 | 0.1574 | 0.05197 | 0.02614 | 0.04413 | 0.1574 | 0.06889 | `linearity` | mca_shaper schematic, rest extracted |
| High range: injector against detector, worst of 4 and 20 fC | % | 0.4546 | 0.5037 | 0.9608 | 0.5037 | 0.4546 | 0.4586 | 0.4977 | 0.5748 | `injector` | mca_shaper schematic, rest extracted |
| High range: CSA phase margin, least over 1, 2 and 5 pF | deg | 76.14 | 78.11 | 78.3 | 78.11 | 76.14 | 77.38 | 77.05 | 77.89 | `csa_loop` | mca_shaper schematic, rest extracted |
| Mean current above the leakage held with out inside its swing, normal / high range | nA | 0.9473 / 6.794 | 1.315 / 8.259 | 1.878 / 10.51 | 1.315 / 8.259 | 0.9473 / 6.798 | 1.098 / 7.413 | 1.674 / 9.656 | 1.878 / 10.51 | `rate` | mca_shaper schematic, rest extracted |
| Settling of shout to 1 mV after a range change, the longer way | us | 6.957 | 9.801 | 13.33 | 9.801 | 13.33 | 11.14 | 8.092 | 6.957 | `range_settle` | mca_shaper schematic, rest extracted |
| Supply power, idle | uW | 192.6 | 255 | 361.4 | 255 | 192.6 | 232.6 | 300.2 | 361.4 | `power` | mca_shaper schematic, rest extracted |
| Model's shaper peak for 5 fC against the transistors' | % | - | -0.1314 | - | -0.1314 | - | - | - | - | `model` | model, its parameters from transistor runs (mca_shaper schematic, rest extracted) |
| Threshold scan (model): noise from the S-curve's width | e- rms | - | 212.4 | - | 212.4 | - | - | - | - | `model` | model, its parameters from transistor runs (mca_shaper schematic, rest extracted) |
| Threshold scan (model): gain from the S-curve's 50 % point | mV/fC | - | 19.99 | - | 19.99 | - | - | - | - | `model` | model, its parameters from transistor runs (mca_shaper schematic, rest extracted) |
| Sequencer through d_cosim: hit errors | hits | - | 0 | - | 0 | - | - | - | - | `function_seq` | mca_shaper schematic, rest extracted, sequencer RTL in Icarus (d_cosim) |
| Sequencer through d_cosim: first strobe after the supply ramp | us | - | 409.9 | - | 409.9 | - | - | - | - | `function_seq` | mca_shaper schematic, rest extracted, sequencer RTL in Icarus (d_cosim) |
| Sequencer through d_cosim: baseline within 1 mV after the supply ramp | us | - | 184.7 | - | 184.7 | - | - | - | - | `function_seq` | mca_shaper schematic, rest extracted, sequencer RTL in Icarus (d_cosim) |
| Sequencer bench: clocks from reset's release to the first strobe | clocks | - | 4098 | - | 4098 | - | - | - | - | `seq_bench` | sequencer RTL and the model (Icarus) |
| Sequencer, routed: worst setup / hold slack, slow and fast Liberty, 5 % derate | ns | - / - | 74.4 / 0.197 | - / - | 74.4 / 0.197 | - / - | - / - | - / - | - / - | `seq_flow` | sequencer's routed layout (sky130_fd_sc_hd) |

<!-- corners:end -->

The limits each figure is judged against are in the README's table of results. The
specification limits supply power at typical only (270 µW, row `power`). The row
`power_corners` prints it at every corner for your supply budget and gates nothing. Power
rises with the supply and the bias current, from 192.6 µW at ss_cold to 361.4 µW at ff_hot,
with 255.0 µW at tt (the `power` bench of the sign-off run).

### Crossings

The five corners pair slow devices with high resistors and capacitors and fast devices with
low ones. The specification's ranges also allow the other pairings and the supply and
temperature the other way round: each bench ran once at each of these crossings, outside CI.

<!-- crossings:begin (generated by tools/crossings_table.py; do not edit by hand) -->

From `make crossings` of 2026-12-25 (`signoff sim benches/crossings.toml`, every bench, once at each crossing, nominal seeds), mca_bias, mca_csa_core, mca_csa_src, mca_disc, mca_injector, mca_range from their extractions, mca_shaper from its schematic. A value is the row's worst figure at that crossing over its loads or ramps, and the verdict is signoff's status there. Rows of the typical corner alone are shown for reference and not judged there.

| Crossing | process | V | C | res, cap |
|---|---|---|---|---|
| `x_ss_lowrc_cold` | ss | 1.7 | 0 | low, low |
| `x_ff_highrc_cold` | ff | 1.9 | 0 | high, high |
| `x_ff_highrc_hot` | ff | 1.9 | 70 | high, high |
| `x_ff_1v7_hot` | ff | 1.7 | 70 | low, low |
| `x_ss_1v9_cold` | ss | 1.9 | 0 | high, high |
| `x_ss_lowrc_hot` | ss | 1.7 | 70 | low, low |
| `x_sf` | sf | 1.8 | 27 | nominal |
| `x_fs` | fs | 1.8 | 27 | nominal |

| Block | Bench | Row | Limit | `ss_lowrc_cold` | `ff_highrc_cold` | `ff_highrc_hot` | `ff_1v7_hot` | `ss_1v9_cold` | `ss_lowrc_hot` | `sf` | `fs` | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| mca_bias | `startup` | `bias_startup` | at most 20 | 7.0149 | 7.7293 | 7.3539 | 7.0214 | 7.7235 | 6.7614 | 7.1423 | 8.1403 | met at every crossing |
| mca_bias | `startup` | `channel_startup` | at most 400 | 115.58 | 186.52 | 188.8 | 136.05 | 160.74 | 119.88 | 150.05 | 149.44 | met at every crossing |
| mca_csa_core | `csa_loop` | `csa_phase_margin` | at least 60 | 100.35 | 100.66 | 100.59 | 100.34 | 101.03 | 99.979 | 102.41 | 101.19 | met at every crossing |
| mca_csa_core | `csa_loop` | `csa_phase_margin_high` | at least 60 | 76.502 | 76.816 | 78.3 | 77.483 | 76.865 | 77.116 | 77.713 | 78.379 | met at every crossing |
| mca_csa_core, mca_shaper | `pulse` | `charge_gain_typ` | at least 19.6, at most 20.4 | 22.577 | 17.835 | 17.87 | 22.429 | 17.894 | 22.531 | 20.007 | 20.015 | typical-corner row: not judged here |
| mca_csa_core, mca_shaper | `pulse` | `charge_gain` | at least 16.32, at most 23.52 | 22.577 | 17.835 | 17.87 | 22.429 | 17.894 | 22.531 | 20.007 | 20.015 | met at every crossing |
| mca_csa_core, mca_shaper | `pulse` | `peaking_time` | at least 0.7, at most 1.3 | 0.71922 | 1.2432 | 1.2728 | 0.77355 | 1.2015 | 0.7425 | 0.96861 | 0.97737 | met at every crossing |
| mca_csa_core, mca_shaper | `pulse` | `mf_isat_margin` | at least 1.3 | 2.3487 | 1.7838 | 1.9974 | 2.53 | 1.8746 | 2.7005 | 2.1794 | 2.064 | met at every crossing |
| mca_shaper | `shaper_loop` | `shaper1_phase_margin` | at least 60 | 83.805 | 87.301 | 85.807 | 83.505 | 87.494 | 82.522 | 85.788 | 84.639 | met at every crossing |
| mca_shaper | `shaper_loop` | `shaper2_phase_margin` | at least 60 | 75.996 | 77.568 | 76.196 | 78.084 | 76.51 | 75.774 | 76.053 | 76.591 | met at every crossing |
| mca_disc | `function` | `function` | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | met at every crossing |
| mca_disc | `function` | `function_low_threshold` | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | met at every crossing |
| mca_disc | `function` | `function_high_threshold` | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | met at every crossing |
| mca_injector | `injector` | `injector_agreement` | at least -3, at most 3 | 1.3026 | 1.2729 | 1.276 | 1.3023 | 1.2737 | 1.3061 | 1.28 | 1.281 | met at every crossing |
| mca_injector | `injector` | `injector_low_charge` | at least -3, at most 3 | 1.3026 | 1.2729 | 1.276 | 1.3023 | 1.2737 | 1.3061 | 1.28 | 1.281 | met at every crossing |
| mca_injector | `injector` | `injector_agreement_high` | at least -3, at most 3 | 0.9608 | 0.4717 | 0.4748 | 0.5333 | 0.4739 | 0.5496 | 0.499 | 0.5056 | met at every crossing |
| channel | `noise` | `enc` | at most 300 | 196.41 | 217.1 | 235.56 | 215.05 | 217.02 | 215.11 | 215.76 | 212.54 | met at every crossing |
| channel | `noise` | `enc_high` | at most 850 | 452.86 | 510.71 | 563.18 | 483.05 | 510.42 | 489.66 | 501.44 | 497.76 | met at every crossing |
| channel | `linearity` | `linearity` | at most 1 | 0.18555 | 0.031719 | 0.034778 | 0.43343 | 0.016094 | 0.30158 | 0.0039912 | 0.0077499 | met at every crossing |
| channel | `linearity` | `linearity_high` | at most 1 | 0.087776 | 0.07607 | 0.076872 | 0.73957 | 0.03632 | 0.48343 | 0.045815 | 0.029125 | met at every crossing |
| channel | `recovery` | `recovery_20fc` | at most 100 | 14.084 | 26.002 | 23.522 | 13.364 | 24.405 | 12.373 | 18.312 | 18.62 | met at every crossing |
| channel | `recovery` | `csa_headroom` | at least 50 | 63.909 | 65.558 | 76.598 | 74.109 | 66.274 | 73.887 | 68.727 | 65.595 | met at every crossing |
| channel | `power` | `power` | at most 270 | 286.74 | 204.47 | 245.53 | 315.7 | 221.7 | 347.39 | 257.35 | 252.72 | typical-corner row: not judged here |
| mca_range | `range_gain` | `range_gain_ratio` | at least 3.88, at most 4.12 | 3.9015 | 3.9253 | 3.9453 | 3.8463 | 3.9387 | 3.8763 | 3.9279 | 3.9279 | **not met** at ff_1v7_hot (missed on the schematic); ss_lowrc_hot (missed on the schematic) |
| mca_range | `range_gain` | `charge_gain_high` | at least 4.08, at most 6.12 | 5.7867 | 4.5436 | 4.5295 | 5.8312 | 4.5433 | 5.8125 | 5.0935 | 5.0955 | met at every crossing |
| mca_range | `range_settle` | `range_settle` | at most 400 | 9.5956 | 11.316 | 9.6343 | 7.5841 | 12.979 | 8.1029 | 11.49 | 8.4083 | met at every crossing |
| channel | `rate` | `rate_current_high` | at least 4 | 9.6093 | 6.7938 | 7.3216 | 10.267 | 6.9768 | 10.756 | 8.226 | 8.2335 | met at every crossing |
| channel | `range_function` | `function_high_range` | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | met at every crossing |

<!-- crossings:end -->

## Curves

Each picture names the run that made it and what it simulated. `make plots` draws them
(`tools/plots.py`).

![Shaper output for 1 fC at the five corners](img/pulse_corners.png)

The shaper's pulse for 1 fC from the detector model at the five corners. The decks of the
sign-off run's `pulse` bench were run again to write the waveform (six leaves extracted, the
shaper from its schematic).

![ENC against detector capacitance](img/enc_cdet.png)

ENC against detector capacitance, 1 to 5 pF with 1 nA, at the five corners and the three
crossings kept as corners of the sign-off (dashed). The `noise` bench ran at each corner with
`make curves` (`signoff sim signoff/modchargeamp.toml noise --corner C --samples 0 --at
cdet=1p,2p,3p,4p,5p`, 2026-12-25), from .noise (an estimate) with Mf's and Mpz's shot noise
counted in full as 2qI coth(V_SD/2U_T), six leaves from their extractions and the shaper from
its schematic. Over the eight corners ENC is 181.9 to 220.8 e- at 1 pF, 196.4 to 235.6 e- at
2 pF (the specification's point) and 257.9 to 298.8 e- at 5 pF. At tt it grows by 14.7 e- from
1 to 2 pF and by 22.8 e- from 4 to 5 pF, because the series noise grows with the capacitance
while Mf's parallel noise stays. The worst corner is x_ff_highrc_hot from 2 pF up (254.2 e- at
3 pF, 275.5 e- at 4 pF, 298.8 e- at 5 pF) and ss_hot at 1 pF. The specification's 300 e- holds
at every corner for detectors up to 5 pF, with 1.2 e- to spare at x_ff_highrc_hot. The same run
gives the high range (`rng` high, not drawn in the picture) 447.7 to 556.2 e- at 1 pF, 452.9 to
563.2 e- at 2 pF and 490.8 to 596.1 e- at 5 pF, lowest at x_ss_lowrc_cold and highest at
x_ff_highrc_hot, inside its own 850 e- at every capacitance.

![Linearity over 0.5 to 20 fC](img/linearity.png)

Shaper peak against charge and its deviation from the least-squares line, at the five
corners, from the peaks that the sign-off run's `linearity` bench printed (six leaves
extracted).
The red lines are the specification's 1 % of full scale.

![The model's S-curves](img/model_scurve.png)

The model's threshold scans at tt (`make scan`): for each charge from 0.5 to 20 fC through
the injector pins, 200 pulses at each of 17 thresholds, the fraction with a hit against the
threshold's distance from the 50 % point in electrons (left), and the 50 % points against
charge (right). From the model, its parameters from the transistor runs of that scan's model
bench (six leaves extracted).

## Layout

Six leaves are drawn, each by one short Magic script (`layout/CELL.tcl`) from the kit's device
generators, and `make layout` builds their GDS. Each leaf is signed off by its own
configuration (`signoff run signoff/CELL.toml`), which runs DRC in KLayout and Magic, LVS
against its schematic, extraction, and one row on the leaf alone at each of its corners. All six
ended in SIGNOFF PASS in their runs of 2026-12-25. The areas are those that each leaf's sign-off
reports, against the architecture's budgets (Every block drawn, Step 1). The shaper is not drawn yet. It is drawn
with the channel as one macro, which also replaces the estimated wires between the leaves.

| leaf | area (µm²) | budget (µm²) | own row | limit | figures | configuration |
|---|---|---|---|---|---|---|
| `mca_csa_core` | 4,526 | none of its own | `cinj_cf_ratio` and `cinj_cf_ratio_high`: Cinj/Cf against 1/4 and 1/16 (Mf held off). `cinj_unit`: Cinj as drawn against the kit's unit. `inj_coupling`: from `inj` into `in` and `cfx` | within 1 %, within 1 %, at most 0.25 fF | -0.63 to -0.48 % and -0.59 to -0.43 %, +0.32 to +0.45 %, 0.095 fF (tt, ss_cold, ff_hot) | `signoff/mca_csa_core.toml` |
| `mca_csa_src` | 15,223 | 18,000 | `fold_cap`: capacitance of the sources at `fold` at 20 MHz | at most 1120 fF, which keeps the CSA's phase margin above 70 degrees at 1 pF and ff_hot | 659.7 (tt), 712.3 (ss_cold), 629.6 fF (ff_hot) | `signoff/mca_csa_src.toml` |
| `mca_bias` | 18,224 | 20,000 | `bias_startup_block`: reference current within 5 % of its final value after a 1 µs supply ramp | at most 20 µs | 2.94 (tt), 3.10 (ss_cold), 2.68 (ff_hot), 2.23 µs (ff_highrc_cold) | `signoff/mca_bias.toml` |
| `mca_injector` | 312.4 | 600 | `inj_settle`: `inj` within 0.1 % of its step after the strobe's edge, loaded with the core's extracted Cinj | at most 50 ns | 3.58 (tt), 6.35 (ss_cold), 5.68 (ss_hot), 1.90 (ff_cold), 1.89 ns (ff_hot) | `signoff/mca_injector.toml` |
| `mca_disc` | 1,360.7 | 2,000 | `disc_delay`: `hit` after a 10 mV overdrive | at most 250 ns | 63.1 (tt), 68.5 (ss_cold), 68.0 (ss_hot), 58.7 (ff_cold), 60.0 ns (ff_hot) | `signoff/mca_disc.toml` |
| `mca_range` | 71.6 | 600 | `range_leak`: leakage into `vgf` in the normal range | at most 200 pA | 0.0005 to 0.072 pA over the five corners, the most at 70 °C | `signoff/mca_range.toml` |

The core and the bias hold MIMs whose top plates are reached from metal 4, so their netlists
in every bench are the project's own extraction (`tools/extract_cell.sh`). The other four are
simulated from the extraction that their sign-off makes. The pictures below come from the GDS
that `make layout` builds (`make layout-png`).

![The drawn CSA core](img/mca_csa_core_layout.png)

The drawn CSA core, 66.5 x 68.1 µm (4,526 µm², the area in the core's sign-off), from the GDS
that `make layout` builds (`make layout-png`): M1 in 30 fingers, the cascodes, the four Mf
units in one n-well, the range gates, and the 7 x 7 MIM unit array. Cinj is at its centre, Cf's
four units beside it, the twelve Cfx units at the diagonals and at (±1, ±2) and (±2, ±1), and
dummies fill the rest.

![The drawn CSA sources](img/mca_csa_src_layout.png)

The CSA's sources (`mca_csa_src`). The fold sink's ninety 4/2 fingers lie in three rows at the
top, with its local reference MSD between them near their centroid, and the degeneration's
sixteen 25 µm units (RSR, the reference's own, among them) at the top right. The gate filters'
capacitors are stacked on the left (CFN1-4 for the sink, then CFP), with the p source MPL and
MSR under CFP, and their resistors RFN and RFP form one array of 100 µm segments on the right.

![The drawn bias](img/mca_bias_layout.png)

The bias (`mca_bias`). The filters' MOS capacitors and their 1000 µm resistors fill a grid of
tiles, with the MIMs CREF and CGF over the power-on capacitors. Below them are the rows of the
beta multiplier (its nfet pair in common centroid with dummies, its pfet mirror
interdigitated), MR1 (four of M1's fingers, upright as M1), the vref replica's sink, the vgf
sink and the vgf replica (ten Mf units with a dummy at each end).

![The drawn injector](img/mca_injector_layout.png)

The injector (`mca_injector`): pfets in one row and nfets in the other, each in its own tap
ring. The two transmission gates sit at the centre, one the mirror of the other about `inj`,
and the strobe buffer, the break-before-make NORs and the control chains fill the columns on
either side.

![The drawn discriminator](img/mca_disc_layout.png)

The discriminator (`mca_disc`). The pfet units of the tail, the hysteresis stack and the diode
are interdigitated in common centroid in the two upper rows, the input pair (dummy, A, B, B, A,
dummy) lies in the middle row, and the nfet loads are placed in a checkerboard in the two lower
rows. The second stage and the steering switches stand in a short column at the right (M10
drawn over M8), so the second stage's output o2 is one short metal 2 column.

![The drawn range control](img/mca_range_layout.png)

The range control (`mca_range`): the two inverters that buffer `rng` on the left, and the two
long switches on `vgfx`, drawn alike in one column with their gate (`rngp`) shared, on the
right.

## Setting the threshold

The shaper's idle output sits below `vbl`, because the detector's leakage flows through Mf and
the pole-zero network. Any `vref - in` adds about 2.8 mV at `shout` per mV (design review, DR6),
but the bias's replica now holds `vref - in` to -0.10 to +0.08 mV over the eight corners (pulse
bench of the sign-off run). Idle `shout - vbl` at 1 nA is -20.4 to -29.8 mV over the eight
corners (-25.0 mV at tt), about 0.9 to 1.7 fC at each corner's gain, and it spreads over
mismatch (-11.9 to -57.6 mV over 30 seeds at ss_cold). These are the function bench's
`vbl_offset_mv` in the sign-off run. A threshold set from `vbl` is therefore about a
femtocoulomb off, and by how much depends on the corner. With `vth` = `vbl` - 20 mV (1 fC) and
no charge, `hit` is high at tt, ss_cold, ss_hot, x_ff_highrc_cold and x_ff_highrc_hot, where the
baseline sits 5.0 to 9.8 mV beyond that threshold. At ff_cold, ff_hot and x_ss_lowrc_cold the
baseline sits only 0.4 to 1.2 mV beyond it, short of the discriminator's rising trip point, and
`hit` stays low (the function bench's `hit_idle_vbl_vth_v`, same run).

Set the threshold this way, at the working leakage:

1. With the detector biased and no charge arriving, read idle `shout` at the pin.
2. Set `vth` = idle `shout` - Q_th x G, with G the channel's gain (about 20 mV/fC at tt and
   17.8 to 22.6 mV/fC over the eight corners of the sign-off run), or the gain you
   measured through the injector as below.

The function bench does exactly this at every corner with thresholds of 1 fC (0.5 fC gives
no hit, 2 fC one) and 16 fC (12 fC none, 20 fC one), through the injector and the detector.

The idle `shout` moves with temperature and `vdd` (0.667 V at ss_cold and 0.795 V at ss_hot in
the table by corner), so a `vth` set once drifts against it. Set `vth` again whenever the
temperature or `vdd` has changed.

## Test charge through the injector

The charge is Q = Cinj x (vinj_hi - vinj_lo). Cinj is one MIM unit of 3.40 x 3.40 µm, from
the same plate as each of Cf's four units, so the gain through the injector (Q/Cf) holds
whatever the density and edge term. To state Q in fC, you need Cinj, and the one figure your
tester knows is the MIM density `ca` of the wafer's process-control capacitor. The unit's edge
term `dw` changes with the process too (0.055 to 0.245 µm over the kit's corners). Compute Cinj
from `ca` with `dw` taken from `ca`, piecewise linear between the kit's three corners, as the
capacitor helper does:

    tclsh tools/capcalc.tcl -w 3.4 -l 3.4 -density CA      # Cinj in fF

| MIM density `ca` (fF/µm²) | 1.78 | 1.90 | 2.00 | 2.10 | 2.23 |
|---|---|---|---|---|---|
| Cinj (fF), the helper's `-density` | 21.25 | 23.37 | 25.21 | 27.08 | 29.63 |

Taking the typical `dw` instead would be +5.6 % off at 1.78 fF/µm² and -5.1 % at 2.23. The
injector bench takes each corner's Cinj from the kit's model, and its post step checks that
the helper agrees within 0.1 %.

### Levels

Keep `vinj_lo` within 0 to 0.1 V and `vinj_hi` at or below 1.1 V. 1 fC is a 39.7 mV step at
tt. 20 fC is a 0.79 V step at tt and 0.94 V at the lowest MIM density, which puts `vinj_hi` at
1.04 V when `vinj_lo` is 0.1 V. The full window (a 1.1 V step) gives up to 23.4 fC at the
lowest density and 32.6 fC at the highest, so choose the step for a charge inside the range in
use (0.5 to 20 fC in the normal range).

The transmission gates are lvt pairs and conduct over the whole window at every corner. Their
on-resistance is highest near 0.95 V at ss_cold (about 16 kOhm). The block bench
mca_injector_tb runs five level pairs on the injector's schematic: the widest step (0 to
1.1 V), the window's top corner (0.1 to 1.1 V), 1 fC at 0.05 V and two pairs near the highest
on-resistance. In its runs at the five corners (`tools/run_block.sh mca_injector_tb CORNER`),
`inj` settled to 0.1 % of the step within 4.48 ns of the strobe's edge at ss_cold and 1.14 ns
at ff_hot. At the top corner it took 4.16 ns (rising) and 1.90 ns (falling) at ss_cold, and
1.12 ns and 1.11 ns at ff_hot. The charge delivered into the CSA's virtual ground matched
Cinj (vinj_hi - vinj_lo) within 0.0015 % at ss_cold and 0.00004 % at ff_hot over every pair,
and the two gates never conducted together (a gap of 0.34 ns at ss_cold and 0.16 ns at ff_hot).

The drawn injector's own row (`inj_settle`, extracted, loaded with the core's extracted Cinj
and `inj` wiring) runs the window's ends and both edges. There `inj` settles to 0.1 % within
6.35 ns at ss_cold and 1.89 ns at ff_hot (3.58 ns at tt), against the row's 50 ns. With `inj`
held by a source and both levels equal, the strobe and the gate controls push -0.075 to
+0.220 fC into `inj` at an edge, -0.044 to +0.116 fF against a `vdd` swing. That row prints
this and gates nothing. The channel's injector bench runs the drawn injector, so any part of
that charge which reaches `in` is counted in the figures below.

### Systematic error

Between the leaves, the strobe and the injector's controls couple into `in` through 5 aF in
the channel's estimate (0.009 fC for a 1.8 V edge, 0.9 % of 1 fC), since the wiring between
the leaves is not drawn yet. Inside the core, `inj` couples 0.069 fF into `in` and
0.026 fF into `cfx`, which the normal range joins to `in` (extraction). The core's row
`inj_coupling` reads 0.095 fF at tt, ss_cold and ff_hot, 0.38 % of a unit at tt. A charge
through the injector therefore reads high against the same charge from the detector. The
table by corner gives this error at each corner for 1 fC and 20 fC (rows Injector against
detector). In the injector bench of the sign-off run at the eight corners (six leaves
extracted, the shaper from its schematic) it was +1.17 to +1.40 % at 1 fC and +0.32 to +0.51 %
at 20 fC. Most of the 1 fC figure is the strobe's coupling estimate.

The detector's charge and the injector's see the same feedback, so Mf's own charge does not
enter the error. In weak inversion the kit's model gives Mf an intrinsic charge between `in`
and `out`, which a step on `out` puts into `in` against Cf's. In the core's sign-off
(extracted) that is 0.40 to 0.68 fF less feedback at the shaper's frequency (330 kHz). It lifts
the gain through the injector, C(in,inj)/C(in,out), by 0.33 to 0.79 %, the most at ff_hot,
to -0.23 to +0.31 % of 1/4 (core_ratio bench, `ratio_mf_on_error_pct`). With Mf held off, the
drawn core's ratio is -0.63, -0.56 and -0.48 % from 1/4 at tt, ss_cold and ff_hot (-0.59,
-0.52 and -0.43 % from 1/16 in the high range), and Cinj as drawn is +0.32 to +0.45 % from the
kit's unit (the core's sign-off, `signoff run signoff/mca_csa_core.toml`, 2026-12-25).

### Production test

Run the test with the sequencer (The test-mode sequencer, below):

1. Power up and let the sequencer's 4096-clock wait run out (or wait 410 µs).
2. Read the idle `shout` with the probe. This is the baseline.
3. Read the wafer's MIM density `ca` from its process-control capacitor and take Cinj from the
   capacitor helper (`-density`), as in the table above.
4. For each test charge Q, set `vinj_hi` = `vinj_lo` + Q/Cinj.
5. Scan the threshold at two or more charges, for example 2 fC and 10 fC. At each `vth` step,
   run the sequencer with `n_inj` strobes (100 or more) and read `hits` after `en` falls. The
   fraction of hits against `vth` is an S-curve for each charge.
6. Take the gain G from the slope of the 50 % points against the charge. With V50(Q) the 50 %
   point's distance below the baseline, G = (V50(Q2) - V50(Q1)) / (Q2 - Q1).
7. Take the noise from the width of an S-curve. The `vth` step from 16 % to 84 % is twice the
   noise at the comparator, and that over G is the noise in electrons.
8. Check G against the gain band, 19.6 to 20.4 mV/fC at tt (row `charge_gain_typ`) and 16.32
   to 23.52 mV/fC at every corner (row `charge_gain`). Check the noise against the
   specification's 300 e- rms. The gain through the injector agrees with the detector's within
   ±3 % at every corner (row `injector_agreement`), and the error above tells you how much
   of that your corner uses. These bands are the pad's. With the probe on `shout`, G reads low
   by more than the typical band allows, so a good die can fail them.

Do not read the gain from one 50 % point. V50(Q) holds the discriminator's rising trip point
and the injector's coupling besides Q x G, and both weigh most at small charges. In the
model's long scan at tt (`make scan` of 2026-12-25, the model with its parameters from
transistor runs with six leaves extracted), the 50 % point of 1 fC lies 16.96 mV below the
baseline, which would give 16.96 mV/fC and fail the typical band. The slope of the 50 % points
over 0.5 to 20 fC gives 20.012 mV/fC in the same scan, against the 20.01 mV/fC from the
transistor pulse at tt that the scan's model was given.

## Rate and recovery

After a charge, Mf drains Cf at its saturation current less the leakage, so the CSA output
comes back slowly after a large charge. After 20 fC it takes 13.0 to 26.0 µs (18.5 µs at tt)
to come back within 5 mV, the longest at x_ff_highrc_cold and ss_cold, where Mf's saturation
current is least. Space charges of up to 20 fC by at least 100 µs (at most 10 kHz). At that
spacing the second peak matches the first within 0.0003 %. The injector's rising and falling
edges 16 µs apart (the sequencer's strobe) give opposite charges, and the shaper peaks of four
such periods at about 20 fC agree within 0.023 %. These are the `recovery` bench's figures in
the sign-off run, over the eight corners.

## Gain ranges

The `rng` pin selects the gain range. It is a static CMOS input, and you set it between runs,
never during one. In the high range twelve more MIM units (Cfx, the same 3.40 µm plate as Cf
and Cinj) join Cf, and three more Mf units join Mf. Cf and Mf grow four times together, so the
CSA's decay, the pole-zero and the shaper stay as they are, while the charge range and the
mean current the CSA can carry grow four times.

| | normal range (`rng` low) | high range (`rng` high) |
|---|---|---|
| Cf | 4 units, 100.8 fF at tt | 16 units, 403 fF at tt |
| Mf | 1 unit | 4 units |
| gain at the shaper peak (tt) | 20.01 mV/fC (1 fC) | 5.095 mV/fC (4 fC) |
| gain over the corners | 17.83 to 22.58 mV/fC | 4.526 to 5.787 mV/fC |
| full scale | 20 fC | 80 fC |
| ENC, 2 pF detector, from .noise (an estimate) | 196.4 to 235.6 e- rms | 452.9 to 563.2 e- rms |
| integral non-linearity | 0.0053 to 0.185 % FS (0.5-20 fC) | 0.026 to 0.157 % FS (2-80 fC) |
| injector against detector | +1.17 to +1.40 % (1 and 20 fC) | +0.45 to +0.96 % (4 and 20 fC) |
| peaking time | 0.719 to 1.273 µs (1 fC) | 0.663 to 1.190 µs (4 fC) |
| CSA phase margin, 1 to 5 pF | 99.5 deg at least | 76.1 deg at least |
| mean current held above the leakage (tt) | 1.32 nA | 8.26 nA |

The figures span the eight corners of the sign-off run (`signoff run signoff/modchargeamp.toml`,
2026-12-25) with the six drawn leaves from their extractions and the shaper from its schematic.
The table of crossings gives the rows at eight more crossings from its own run (`make
crossings`, the same netlists). There the integral non-linearity reaches 0.43 % FS in the
normal range and 0.74 % FS in the high range at x_ff_1v7_hot. The gain ratio between the
ranges, normal (1 fC) over high (4 fC), is 3.900 to 3.953 over the sign-off run's corners (row
`range_gain_ratio`, 4 within 3 %), and it misses its 3.88 floor at two crossings, 3.846 at
x_ff_1v7_hot and 3.876 at x_ss_lowrc_hot (pending, `range_gain_crossings`). It sits below 4 because the normal range's CSA rises in about
246 ns and the high range's about four times faster, which costs the normal range about 2 % of
its peak. The same difference makes the high range peak earlier, below the specification's
0.7 µs at ff_cold (0.681 µs) and x_ss_lowrc_cold (0.663 µs). That figure is not met and stands in
`signoff/pending`.

Noise made after the CSA is fixed in volts at `shout`, so in electrons it grows four times in
the high range, and the four Mf units carry four times Mf's current. ENC at the worst corner
is 563.2 e- (x_ff_highrc_hot), 0.11 % of the 80 fC full scale, and a threshold five times that
above the baseline is 0.45 fC.

### Changing the range

A change joins Cfx to `out` or to `in` and dumps the three Mf units' gate charge onto `vgf`,
which cuts Mf and Mpz until the `vgf` replica's sink restores it. `vgf` jumps about 134 mV at
tt (92 to 177 mV over the corners). The range settling figure is the time from the change to
`shout` staying within 1 mV of its idle level in the new range, the longer of the two
directions: 6.96 to 13.3 µs over the corners, 9.80 µs at tt (row `range_settle`). Wait at least
20 µs after a change before you read the baseline. The idle `shout` differs between the ranges
(0.8299 V normal and 0.8510 V high at tt in the `range_settle` bench of the sign-off run),
because the leakage's share through
Mpz falls four times in the high range. Read the baseline and set `vth` again after every
change.

### Threshold and test charge in the high range

Set `vth` = idle `shout` - Q_th x G with the high range's G, about 5.1 mV/fC at tt. The
`range_function` bench does this at every corner with a 20 fC threshold: 8 fC gives no hit
through the injector or the detector, and 40 fC one hit from the detector. The injector's
level window reaches 23.4 fC at the lowest MIM density and 32.6 fC at the highest, so it
tests the high range's gain at 4 to 20 fC (Cinj/Cf = 1/16), not at its full scale.

### Rate

The mean current held is the current above the 1 nA leakage that moves `out` by one full-scale
swing (200 mV in either range) at DC, from the `rate` bench. It follows the Mf units'
saturation current less the leakage, so the high range holds about six times the normal
range's (8.26 against 1.32 nA at tt in the sign-off run). The model's rate table (The model
and threshold scans, Rate) shows where each range's hit count falls short with Poisson pulses.
In `make rate` of 2026-12-25 both ranges count 10 % short at 49 to 52 kHz, where pulses pile
up in the shaper.

## Power-up

The bias starts within 8.80 µs of the supply ramp's end (the bias start-up figure, 7.29 µs at
tt, the longest at ss_cold). The CSA's operating point, set through Mf's nA, takes up to
186.9 µs (the channel start-up figure, 150.7 µs at tt). Both are the longest over a 1 µs and a
1 ms ramp, and the 1 µs ramp is the slower at every corner. The CSA is slowest with fast devices
and high resistors (x_ff_highrc_hot, 186.9 µs, and x_ff_highrc_cold, 186.5 µs). Both figures
are counted from the end of the supply's ramp, in the `startup` bench of the sign-off run. A
figure of 0 (the bias with the 1 ms ramp) means the reference had settled within 5 % before
the ramp ended. The drawn bias alone starts within 2.23 to 3.10 µs of a 1 µs ramp (its own
row, Layout). Wait 410 µs after power-up before your first measurement (the sequencer's 4096
clocks at 10 MHz).

## The test-mode sequencer

`rtl/mca_seq.sv`, synthesisable SystemVerilog on sky130_fd_sc_hd, runs the production test on
the chip. It fires a programmed number of injections and counts the discriminator's hits.

| pin | direction | function |
|---|---|---|
| `clk` | input | 10 MHz. Every time below scales with its period |
| `rst_n` | input | low resets (asynchronously), released through two flip-flops |
| `en` | input | a rising edge starts a run, low aborts one (synchronised, two flip-flops) |
| `n_inj[7:0]` | input | strobe periods in a run, 0 to 255, read when the run starts |
| `hit` | input | the channel's `hit`, asynchronous: two flip-flops, then its rising edges count |
| `strobe` | output | to the channel's `strobe` (the injector) |
| `hits[7:0]` | output | rising edges of `hit` counted inside the strobe-high windows of the run, holding at 255 |
| `done` | output | high once a run has fired all its strobe periods |

Timing:

```
 rst_n  __/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
 en     ____/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\_____/~~~~~~~~~~~~~~~~~~~~~
 strobe ________________________/~~~~~~~~\________/~~~~~~~~\____________________/~~~~~~~~\__
          |<- 4096 clocks once ->|<-160 clk->|<-160 clk->|                          (next run)
 hit    _______________________________/~\_________________/~\_____________________________
 hits   ==== 0 =========================X= 1 ==============X= 2 ===========X= 0 =============
 done   ______________________________________________________/~~~~~~~~~\___________________
```

- After reset the sequencer waits 4096 clocks (409.6 µs) once, longer than the channel's
  start-up (186.9 µs at most in the sign-off run). A rising `en` during the wait starts its
  run when the wait ends.
- Each rising `en` clears `hits` and `done` and starts one run of `n_inj` strobe periods, 16 µs
  high and 16 µs low (160 clocks each). `n_inj` = 0 raises `done` at once.
- A rising edge counts only when `en` was seen low after the reset's release. An `en` that is
  high through reset, or rises within about 3 clocks of the release, starts no run until it
  falls and rises again.
- A run's first strobe comes at least 16 µs after the strobe's last fall, so the opposite
  charge of an aborted strobe has passed before the next run fires. A run started soon after
  an abort can therefore begin up to 16 µs late.
- A hit is counted when its synchronised rising edge falls inside a strobe-high window. The
  shaper peaks about 1 µs after the strobe's rising edge, and the falling edge's opposite
  charge moves the shaper the other way and gives no hit.
- After the last period `done` rises. `hits` and `done` hold until the next rising `en` or
  reset. Read them after `en` has fallen.
- `en` falling mid-run aborts it: no further strobe (a strobe that is high falls 2 to 3
  clocks after `en` falls, once `en` has passed its two flip-flops), `hits` keeps its count
  so far, `done` stays low.
- You set the injection level on the analog pins `vinj_lo` and `vinj_hi` and the threshold on
  `vth`. The sequencer sets neither.

Figures from the sign-off run (the table of figures above):

- The first strobe comes 4098 clocks after `rst_n` is released (two clocks of the reset's
  synchroniser, then the 4096-clock wait): 409.8 µs at 10 MHz (`seq_bench`). With the supply
  ramping from 0 and `rst_n` released at the ramp's end, the first strobe reached the
  transistor channel 409.9 µs after the ramp, when its baseline had been within 1 mV of its
  final value since 184.7 µs and was 0.010 mV from it (`function_seq` at tt). The same bench
  at ss_cold (`make function-seq-ss-cold`, 2026-12-25, outside CI, a run made when only the
  core was drawn): baseline within 1 mV at 184.3 µs, 0.023 mV from its final value at the
  first strobe, 0 hit errors.
- `hit` passes two flip-flops, so a hit is counted 2 to 3 clocks (200 to 300 ns) after it
  rises. A hit shorter than a clock period may be missed.
- Routed on sky130_fd_sc_hd by the kit's stock OpenROAD flow (`seq_flow`): 266 cells after
  synthesis, setup slack 74.40 ns and hold slack 0.197 ns, the worst of the slow (1.60 V, 100 °C) and fast
  (1.95 V, -40 °C) Liberty corners with a 5 % derate, clock 100 ns, inputs and outputs 0 to
  20 ns from the clock. No routing or antenna violation was reported.
- The self-checking bench (`seq_bench`: reset with every output known, the wait, two
  consecutive runs at two thresholds read after `en` falls, an abort, `n_inj` = 0, a reset
  mid-run, a reset with `en` held high, a re-enable 150 ns after an abort, every strobe's 16 µs
  and 32 µs and at least 16 µs of strobe-low before every rise) found no failure. With the
  deliberate extra strobe of planted fault 4 it fails.

## Discriminator

`hit` rises when the shaper output falls below `vth` by the rising trip point, and falls when it
comes back above `vth` less the falling trip point. The two lie H/2 either side of the
comparator's offset. The hysteresis H is a current that `hit` steers into the first stage's
load, H = 2 I_h/gm of the input pair.

The drawn discriminator's own row (`disc_delay`, `signoff run signoff/mca_disc.toml`, on its
extraction) runs it at the five corners and at common modes `vdd` - 0.9 V and `vdd` - 1.4 V,
each input through the shaper's 10 kOhm output filter and `hit` loaded with 20 fF:

| corner | trip points at `vdd` - 0.9 V, rising / falling (mV) | H at `vdd` - 0.9 V / `vdd` - 1.4 V (mV) | delay, 10 mV overdrive (ns) | delay, 2 mV overdrive (ns) |
|---|---|---|---|---|
| tt | 2.99 / -3.90 | 6.89 / 6.51 | 63.1 | 137.2 |
| ss_cold | 2.36 / -3.77 | 6.13 / 5.65 | 68.5 | 144.7 |
| ss_hot | 3.08 / -4.19 | 7.27 / 6.97 | 68.0 | 148.7 |
| ff_cold | 2.93 / -3.65 | 6.58 / 6.15 | 58.7 | 126.5 |
| ff_hot | 3.66 / -4.14 | 7.80 / 7.42 | 60.0 | 132.8 |

Each delay is the slower edge at the worse common mode, from the input's step beyond the trip
point to `hit` crossing `vdd`/2. The row's limit is 250 ns at 10 mV. The architecture budgets
200 ns for a decision at 2 mV (architecture, Budgets), which every corner meets with at least
51 ns to spare.

Mismatch is not simulated on the drawn cell. The design bench mca_disc_tb runs the
discriminator's schematic over seeds 1-30 at three common modes (`tools/run_block.sh
mca_disc_tb CORNER SEED`, summarised by `tools/disc_seeds.py`). There H is 6.10 to 6.95 mV at
tt, 5.30 to 6.19 mV at ss_cold and 7.07 to 8.00 mV at ff_hot (sigma 0.11 to 0.13 mV), and the
offset is 2.7 mV sigma (0.15 fC at 17.8 mV/fC). On the schematic the decision at 2 mV takes at
most 121 ns over those seeds. The drawn cell's inner nodes carry their extracted capacitance,
so use its delays above.

The window the function needs is 4.7 to 8.9 mV, and the drawn cell's corners and the
schematic's seeds lie inside it. Its floor is six sigma of the noise at the comparator's input,
so that baseline noise does not trip `hit` again after a fall: 0.619 to 0.778 mV rms over the
eight corners and 0.687 mV at tt (`shi_noise_mv`, noise bench of the sign-off run, with the
1 pF pad). Its ceiling is a quarter of a femtocoulomb of threshold shift (H/2) at the lowest
gain, 17.83 mV/fC at x_ff_highrc_cold in the sign-off run. The offset moves both trip points
alike and is part of the threshold's error, which setting `vth` from the idle `shout` does not
remove.

## The CSA's settling

The CSA output drives Cpz (2 pF) into the first shaper amplifier's summing node, which that
amplifier holds only up to its loop's crossover (about 3 MHz at tt). Above it the load on the
CSA output falls, which makes a pole-zero doublet in the CSA's response: a complex zero pair
near 3.0 MHz and a real pole near 1.4 MHz with the 2 pF detector at tt. With 2 pF a 1 fC step
reaches 85 % of its final value 205 ns after the charge, 95 % after 319 ns and 99 % after
450 ns. Its 10-90 % rise is 245.6 ns at tt with 2 pF and 192.7 ns with 1 pF (design bench
csa_step_tb at tt, every cell from its schematic, which adds Mf's drained charge back). Its
effect on the channel, from the design bench csa_cpz_held_tb (every cell from its schematic), in
which the CSA drives Cpz with its far end held and the shaper through an ideal buffer: with the
2 pF detector the gain is 2.7 to 3.7 % lower and the peak 17 to 19 ns later than without the
doublet at tt, ss_cold and ff_hot. Every gain and peaking figure here includes it. The same zero
lifts the CSA loop's phase margin above 90 degrees (the `csa_loop` figure). Tian's double
injection at M1's gate (design bench csa_tian_tb, every cell from its schematic) agrees with the
sign-off run's `csa_loop` within 1.3 degrees at 1 and 5 pF and within 4.7 degrees at 2 pF, at
the five corners.

## The model and threshold scans

`rtl/mca_model.sv` is the channel in real-number SystemVerilog, written as its equations, for
records too long for transistors: threshold scans of hundreds of pulses, pulse trains at high
rates, and the sequencer's own bench. Its ports are the channel's, `rng` included, with `in` as
a charge: the charge in fC that has flowed into `in` since time 0, so each step of `in` is one
charge event. Each range has its own parameters, and a change of `rng` restarts the CSA at that
range's rest.

- CSA: a charge Q steps Mf's source-drain voltage by Q/Cf. Mf's units then carry
  n I_sat (1 - exp(-V_SD/U_T)) against the leakage, Cf dV/dt = I_leak - n I_sat (1 - exp(-V/U_T)),
  solved exactly over each step. V_SD stops at the end of out's swing, and the part of a charge
  beyond it is lost.
- Pole-zero: Cpz = 20 Cf on the CSA output and Mpz = 20 Mf into stage 1 (5 and 5 in the high
  range, where Cf and Mf are four times): the CSA's decay cancels exactly when the two ratios
  agree.
- Shaper: CR then RC² as three equal poles at τ, half the measured peaking time, solved
  exactly over a fixed 25 ns step. A charge enters the poles exactly from its own time within
  the step, so the step sets no delay. The output is the baseline less the shaper's gain times
  the CSA's step, at the peak.
- Noise: seeded white charge into the same three poles, scaled so the output's rms is the
  measured ENC x q x gain.
- Discriminator: `hit` rises when `vth` - `shout` passes the measured rising trip point and
  falls when it drops under the falling one (threshold, offset and hysteresis in two numbers).
- Injector: each strobe edge puts ±Cinj (`vinj_hi` - `vinj_lo`) into `in`, Cinj from the kit's
  MIM model at the corner.

### Where the parameters come from

The `model` bench (`benches/model.py`) runs each block on its own at the corner, in both
ranges, and takes the model's parameters from those runs only.

- The CSA (`benches/model_csa.sp`): `mca_csa` with its own `mca_bias`, `mca_range` and
  `mca_injector`, loaded by `mca_shaper`, fed by the 2 pF, 1 nA detector model. Its operating
  point gives n I_sat = I_leak / (1 - exp(-V_SD/U_T)). A test charge of 1 fC (normal) or 4 fC
  (high), a 10 mV step in both, gives the charge gain: V_SD at 0.3 and 0.8 us after the charge,
  taken back to the charge's time along Mf's law. An overload of 30 nA for each unit of Mf then
  drives out down at about 0.3 V/us, and the swing is out's fall where `in` has left its level
  by 5 mV.
- The shaper (`benches/model_shaper.sp`): `mca_shaper` on its own `mca_bias`, loaded by
  `mca_disc` and the `shout` pin, driven by a voltage source that replays the CSA run's `out`.
  That run loaded `out` with the shaper itself, so the recording holds the CSA's output
  impedance, its rise, its slow settling (in the normal range out reaches 6.5 mV 50 ns after
  1 fC and 8.6 mV after 300 ns) and Mf's decay, and a series resistance would count the
  impedance twice. The gain is the shaper's peak over the CSA's step, and the peaking time is
  counted from the charge's time.
- The discriminator (`benches/model_disc.sp`): `mca_disc` on its own `mca_bias` at each range's
  idle baseline, `vth` swept as a triangle of ±25 mV: the trip points.
- ENC comes from the channel (`benches/model_channel.sp`) in each range, computed as the noise
  bench computes it (the pad and the probe on `shout`, the worse of the two, the shot noise of
  the detector, Mf and Mpz in full). The same deck gives the transistor peaks that the model is
  tested against.

At tt (`signoff sim signoff/modchargeamp.toml model --corner tt --schematic --samples 0`,
2026-12-25, the CSA core from its schematic):

| Parameter | Block run | Normal range | High range |
|---|---|---|---|
| Cf, as the charge gain shows it | CSA | 108.3 fF (9.232 mV/fC) | 392.1 fF (2.550 mV/fC) |
| n I_sat | CSA, operating point | 2.000 nA | 7.386 nA |
| Mf's limit n I_sat - I_leak | CSA, operating point | 1.000 nA | 6.386 nA |
| The same from out's decay after the test charge | CSA | 0.814 nA | 6.906 nA |
| Swing of `out` | CSA | 629.9 mV | 638.3 mV |
| Shaper gain, peak over the CSA's step | shaper | 2.189 | 2.019 |
| Peaking time from the charge (2τ) | shaper | 0.9620 µs | 0.8967 µs |
| Idle baseline (`shi`) | shaper | 0.8256 V | 0.8465 V |
| Trip points, rising / falling | discriminator | 2.88 / -3.77 mV | 2.91 / -3.79 mV |
| ENC | channel, as the noise bench | 212.1 e- | 476.8 e- |
| Model gain, shaper gain over Cf | | 20.21 mV/fC | 5.149 mV/fC |

Cinj is 25.205 fF, U_T 25.86 mV and `vbl` 0.8565 V in both ranges. The model's defaults are
these figures, and the sequencer's bench runs on them. The model uses the operating point's
n I_sat. Out's decay after the test charge shows a smaller limit in the normal range, because
Mf is not exactly the weak-inversion law near its operating point. This limit sets only the
model's saturation at high rates, since the pole-zero cancels the decay.
In the high range Cf reads 392.1 fF against the kit's 403 fF for 16 units: there `out` does not
follow Mf's law during the first 0.3 µs, so the step taken back along it reads about 3 % large.
The shaper's gain is referred to the same step, so the model's gain is unaffected, and only its
saturation moves.

The model leaves out the discriminator's delay and the CSA's own rise and settling, which are
folded into the shaper's time constant. Its pulse has the channel's peak and peaking time, not
exactly its width. A charge cut at the end of out's swing is lost, where the channel holds it
on `in` and passes it on once Mf has caught up. It uses the kit's Cinj, where the transistor
injector gives 1.3 % more at tt (the injector's agreement above).

### Agreement with the transistors

The `model` bench compares the model's peak for 5 fC with the transistor channel's (row
`model_agreement`, in the range that `--at rng=` sets, normal by default) and runs a threshold
scan of 2 fC in the normal range or 8 fC in the high range (200 pulses at each of 17 thresholds,
noise seed 1). Its S-curve, fitted by probit maximum likelihood, gives the gain from its 50 %
point and a noise figure from its width (row `scan_enc`). At tt, with the CSA core from its
schematic:

| Range | Model's 5 fC peak against the channel's | Scan gain | Scan width | ENC from .noise |
|---|---|---|---|---|
| normal | -0.176 % (101.04 against 101.21 mV) | 20.19 mV/fC | 210.6 ± 7.1 e- | 212.1 e- |
| high (`--at rng=1`) | -0.013 % (25.746 against 25.750 mV) | 5.146 mV/fC | 476.3 ± 16.1 e- | 476.8 e- |

The high range's scan width is above the row's 300 e-, as its ENC is. Sign-off runs the normal
range. In the sign-off run, with the six drawn leaves extracted, the model's 5 fC peak was
-0.131 % from the channel's (100.06 against 100.19 mV), and the scan gave 19.99 mV/fC and a
width of 212.4 ± 7.2 e- against 214.2 e- from .noise (rows `model_agreement` and `scan_enc`).
Under planted fault 2 (Mf's gate replica sized for ten times its current, drawn in the bias
and applied to a copy), the sign-off run's entry for that fault printed a scan width of
416.0 e- at tt, so `scan_enc` fails through the model's noise. The model bench takes the CSA's
swing from out's floor where `in` never leaves its level under the overload, as happens with
that fault.

The model's peaks and peaking times away from the judged point (`make agreement`):

<!-- agreement:begin (generated by make agreement, tools/model_table.py; do not edit by hand) -->

From `make agreement` of 2026-12-25 (the model's parameters from that run's block benches, six leaves extracted, the shaper from its schematic).

| Corner | Range | Charge (fC) | Channel peak (mV) | Model peak (mV) | Error (%) | Channel peaking (us) | Model peaking (us) | Error (%) |
|---|---|---|---|---|---|---|---|---|
| tt | normal | 0.5 | 10.00 | 10.01 | +0.05 | 0.973 | 0.972 | -0.06 |
| tt | normal | 1 | 20.01 | 20.01 | -0.00 | 0.972 | 0.972 | +0.00 |
| tt | normal | 2 | 40.05 | 40.02 | -0.07 | 0.971 | 0.972 | +0.10 |
| tt | normal | 5 | 100.19 | 100.06 | -0.13 | 0.969 | 0.972 | +0.31 |
| tt | normal | 10 | 200.41 | 200.11 | -0.15 | 0.968 | 0.972 | +0.43 |
| tt | normal | 20 | 400.92 | 400.23 | -0.17 | 0.970 | 0.972 | +0.21 |
| tt | high | 2 | 10.17 | 10.20 | +0.26 | 0.903 | 0.902 | -0.11 |
| tt | high | 5 | 25.49 | 25.49 | -0.01 | 0.902 | 0.902 | -0.01 |
| tt | high | 8 | 40.87 | 40.79 | -0.19 | 0.901 | 0.902 | +0.06 |
| tt | high | 20 | 102.64 | 101.97 | -0.65 | 0.900 | 0.902 | +0.23 |
| tt | high | 40 | 205.79 | 203.93 | -0.90 | 0.900 | 0.902 | +0.25 |
| tt | high | 80 | 412.51 | 407.87 | -1.13 | 0.906 | 0.902 | -0.43 |
| ss_cold | normal | 5 | 89.35 | 89.32 | -0.03 | 1.204 | 1.207 | +0.24 |
| ss_cold | high | 5 | 22.73 | 22.73 | -0.02 | 1.129 | 1.128 | -0.02 |
| ff_hot | normal | 5 | 113.21 | 112.81 | -0.35 | 0.758 | 0.762 | +0.49 |
| ff_hot | high | 5 | 28.92 | 28.96 | +0.12 | 0.701 | 0.701 | +0.00 |

Model parameters from the block runs of each corner's model bench: build/agreement/tt/spec/model/tt, build/agreement/ss_cold/spec/model/ss_cold, build/agreement/ff_hot/spec/model/ff_hot.

<!-- agreement:end -->

The model is linear from the CSA's step on, and the channel's gain rises slightly with charge,
so the model's peak falls behind by up to 0.17 % at 20 fC (normal) and 1.13 % at 80 fC (high)
at tt. The peaking times agree within 0.5 % at the fixed 25 ns step, because a charge enters the
model at its own time and the peak is read at the vertex of a parabola through the samples.

### Rate

At high rates two things cut the count of hits: pulses that pile up in the shaper, so `hit`
does not fall between them, and the CSA, whose Mf can discharge Cf only at its limit
n I_sat - I_leak before `out` reaches the end of its swing. `make rate` counts the model's hits
for Poisson trains of 2 fC (normal range) and 8 fC (high range), a 40 mV pulse in both, with the
threshold at half the pulse. Each rate is judged by its count of hits against the pulses sent,
not by a time.

<!-- rate:begin (generated by make rate, tools/model_table.py; do not edit by hand) -->

From `make rate` of 2026-12-25 (the model's parameters from that run's block benches, six leaves extracted, the shaper from its schematic).

| Rate (kHz) | Normal range, 2 fC: hits | Cut at the swing | High range, 8 fC: hits | Cut at the swing |
|---|---|---|---|---|
| 5 | 989 | 0 | 989 | 0 |
| 10 | 978 | 0 | 981 | 0 |
| 20 | 946 | 0 | 950 | 0 |
| 50 | 899 | 0 | 904 | 0 |
| 100 | 805 | 0 | 812 | 0 |
| 200 | 606 | 0 | 648 | 0 |
| 500 | 298 | 0 | 324 | 0 |
| 1000 | 121 | 651 | 91 | 264 |
| 2000 | 20 | 907 | 24 | 794 |

Normal range: the count falls 10 % short at 49 kHz; Mf's limit n I_sat - I_leak = 1.12 nA carries 2 fC pulses up to 562 kHz.
High range: the count falls 10 % short at 52 kHz; Mf's limit n I_sat - I_leak = 6.86 nA carries 8 fC pulses up to 857 kHz.
1000 pulses at each rate, Poisson arrival seeds 1-9 (normal) and 101-109 (high), noise seed 1; threshold at half the pulse. Model parameters from build/rate/sim/spec/model/tt.

<!-- rate:end -->

In both ranges the count falls 10 % short near 50 kHz, where pulses pile up in the shaper. The
CSA saturates only far above that. Mf's limit carries the mean current of 2 fC pulses up to
562 kHz in the normal range and of 8 fC pulses up to 857 kHz in the high range, and of the
rates in the table, charges are first cut at the end of `out`'s swing at 1 MHz in both. The
high range therefore takes four times the charge and six times the current
before the CSA saturates, and its counting rate is set by the shaper as in the normal range.

### Threshold scans

The long scan over 0.5 to 20 fC (`make scan`, outside CI, which keeps failures in the table):

<!-- scan:begin (generated by make scan, tools/scan_table.py; do not edit by hand) -->

From `make scan` of 2026-12-25 (the model at tt, its parameters from that run's transistor benches, six leaves extracted and the shaper from its schematic).

| Charge (fC) | 50 % point below the baseline (mV) | Gain (mV/fC) | Width (e- rms) | Pass |
|---|---|---|---|---|
| 0.5 | 6.94 | 19.961 +- 0.051 | 213.0 +- 7.2 | pass |
| 1 | 16.96 | 20.000 +- 0.025 | 210.7 +- 7.2 | pass |
| 2 | 36.97 | 20.003 +- 0.013 | 212.0 +- 7.2 | pass |
| 5 | 97.03 | 20.013 +- 0.005 | 210.8 +- 7.2 | pass |
| 10 | 197.11 | 20.015 +- 0.003 | 218.7 +- 7.3 | pass |
| 20 | 397.17 | 20.010 +- 0.001 | 215.0 +- 7.2 | pass |

Gain from the slope of the 50 % points over 0.5-20 fC: 20.012 mV/fC; largest deviation from that line 0.009 % of full scale (20 fC).
Pass: width at most 300 e- rms (the specification's ENC) and gain within 19.6-20.4 mV/fC (the typical band). Model parameters from build/scan/sim/spec/model/tt: gain 20.01 mV/fC, ENC 214.2 e-, trip points 3.04 / -3.96 mV; 200 pulses at each of 17 thresholds, noise seeds 1 to 6 in the order of the charges.

<!-- scan:end -->
