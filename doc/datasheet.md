# modchargeamp datasheet

Charge-sensitive amplifier, CR-RC² shaper and discriminator for a silicon diode detector,
with an on-chip test-charge injector. sky130A, 1.8 V (1.7 to 1.9 V), 0 to 70 °C.

The channel takes the charge of one X-ray photon from a 2 pF silicon diode, integrates it on
a 100 fF feedback capacitor, shapes it to a pulse that peaks about 1 µs later with 20 mV per
fC, and compares it with your threshold (`hit`). A test charge through the on-chip injector
reproduces the detector's gain within 3 % at every MIM density and edge term, which lets you
test each part without a source. Cinj is one MIM unit plate and Cf is four of the same plate.
A test-mode sequencer (sky130_fd_sc_hd logic) fires a programmed number of injections and
counts the hits. A real-number SystemVerilog model of the channel, its parameters taken from
transistor runs at the same corner, serves threshold scans of hundreds of pulses.

**Status.** The CSA's core (M1, its cascodes, Mf and the MIM array) is drawn, and every figure
of the channel below simulates its extraction. That extraction is the project's own, Magic's
with the MIM plate layers in their place in the plane order (the README describes it). The
other blocks are simulated from their schematics with estimated wire loads, since the channel
outside the core is not drawn. Each table names the run that made it. The sign-off run of the
channel (`signoff run signoff/modchargeamp.toml`, 2026-12-25) ended in SIGNOFF PASS, with every
row met and the five planted faults caught. Stretch rows are printed and gate nothing. ENC at
tt misses its 200 e- stretch (215.7 e-), and `power_corners` prints the supply power at every
corner against the 270 µW that the specification states at typical. The drawn core's own sign-off (DRC, LVS, extraction, Cinj/Cf within 1 %
of 1/4, and Cinj as drawn within 1 % of the kit's unit) ended in SIGNOFF PASS.

**Noise.** Every ENC figure is an estimate from .noise. The kit's pfet model gives a channel in
weak inversion only 52 to 66 % of its shot noise 2q(I_f + I_r), so the noise bench adds the
rest for Mf and Mpz at each corner's own operating point. The figures count that noise in full
and are 23 e- above the kit's own count at tt (table below). The shaper's OTA input pairs sit
in moderate inversion (gm/Id about 17 at tt), where the kit gives 0.62 of 2qI in a
single-device run, as channel-noise theory expects there. Their noise is the kit's figure.
Open items of the design outside the locked rows (the CSA's rise against the architecture's
80 ns budget, the stretch) stand in `signoff/pending`.

## Block diagram

```
 vinj_lo vinj_hi  strobe (from mca_seq or the tester)
    |       |       |
 +--v-------v-------v--+ inj
 |     mca_injector    |----+ (Cinj's bottom plate)
 +---------------------+    |
                      +-----v-------------------+ out +--------------+ shi +----------+
 detector --- in ---->| mca_csa (core drawn):   |---->| mca_shaper    |---->| mca_disc |--> hit
 2 pF, 1 nA           | M1, cascodes, Mf,       |     | PZ, CR, RC^2  |  |  | vs vth   |
                      | Cf 4 units, Cinj 1 unit |     +--------------+  |  +----------+
                      +-------------------------+                       +-- 20 kOhm --> shout
 +-------------------------------------------------------------------------+
 | mca_bias: beta multiplier, start-up, cascode biases, vref (-> vbl), vgf |
 +-------------------------------------------------------------------------+

 mca_seq (logic, 10 MHz): clk rst_n en n_inj[7:0] hit -> strobe, hits[7:0], done
```

## Pins

| pin | direction | function |
|---|---|---|
| `in` | input | detector anode. Positive charge and the leakage flow into `in`. DC level ~0.85 V at tt |
| `vinj_lo`, `vinj_hi` | analog inputs | injector levels from the tester: `vinj_lo` 0 to 0.1 V, `vinj_hi` up to 1.1 V |
| `strobe` | logic input | injector strobe: rising edge injects +Cinj x (vinj_hi - vinj_lo) into `in`, falling edge the opposite charge |
| `vth` | analog input | discriminator threshold, set from the idle `shout` (below) |
| `vbl` | analog output | the shaper's baseline reference (the bias's `vref`): **not the baseline** |
| `shout` | analog output | shaper output (after its 20 ns output filter) through 20 kOhm, where your tester reads the idle baseline. The figures take a pad of ~1 pF (the application) and, where the tester reads the pin, its 5 pF probe. The noise bench runs both and keeps the worse (the pad) |
| `hit` | logic output | high while the shaper output is below `vth` (positive charge moves `shout` down) |
| `rng` | logic input | gain range: low for the normal range (20 fC full scale), high for the high range (80 fC). Static: change it between runs (Gain ranges) |
| `vdd`, `vss` | supply | 1.7 to 1.9 V |

The sequencer's pins (logic, sky130_fd_sc_hd, 1.8 V) are listed under The test-mode sequencer.

## Blocks and ports

Each block is one hand-written subcircuit under `spice/`, and the channel wires them together.

| cell | ports | what it holds |
|---|---|---|
| `mca_channel` | in vinj_lo vinj_hi strobe vth vbl hit shout rng vdd vss | the blocks, the 20 kOhm `shout` pin resistor, estimated wire loads |
| `mca_bias` | vdd vss vbn vbp vcn vcp vgf vref | beta multiplier (5 µA), start-up and power-on pulse on `vgf`. `vbn`, `vbp`: nfet 4/2 and pfet 8/2 diodes at 5 µA. `vcn`, `vcp`: cascode gates (fold node and p-load ~0.3 V from the rails). `vgf`: gate of Mf and Mpz (weak-inversion replica). `vref`: replica of the CSA input's DC level, n-well of Mf and Mpz, the shaper's baseline reference |
| `mca_csa` | in out inj vdd vss vbn vbp vcn vcp vgf vref vgfx rngp rngn | the drawn core and the folded cascode's current sources (fold sink 75 µA, p source 15 µA) |
| `mca_csa_core` (drawn) | in out inj fold pld vdd vss vcn vcp vgf vref vgfx rngp rngn | M1 (pfet 400/0.5, 60 µA), n- and p-cascodes, Mf (lvt 1/8) and three more units on `vgfx`, Cf = 4 units (`in` to `out`), Cfx = 12 units (`in` to `cfx`), Cinj = 1 unit (`in` to `inj`), 32 dummy units, and the range gates (`cfx` to `out` in the high range, to `in` in the normal range). `fold` is M1's drain and `pld` the p-cascode's source |
| `mca_shaper` | csa vref vgf vbn vbp shout vdd vss | Cpz (80 units) with Mpz (20 x Mf), stage 1 CR, stage 2 RC², 20 ns output filter |
| `mca_disc` | inp inn vbn hit vdd vss | two-stage comparator with hysteresis, `hit` high when `inp` > `inn` (the channel wires `vth` to `inp`, the shaper to `inn`) |
| `mca_injector` | strobe vlo vhi inj vdd vss | strobe buffer, break-before-make controls, two lvt transmission gates |
| `mca_range` | rng vgf rngp rngn vgfx vdd vss | `rng` buffered to `rngp` and `rngn`, and `vgfx` switched to `vgf` (high range) or `vdd` (normal range) by long plain-Vt switches |
| `mca_seq` (logic) | clk rst_n en n_inj[7:0] hit strobe hits[7:0] done | `rtl/mca_seq.sv` |
| `mca_model` (model) | in vinj_lo vinj_hi strobe vth vbl hit shout rng vdd vss | `rtl/mca_model.sv`: `in` is the charge that has flowed into `in`, in fC |

## Operating conditions

| quantity | min | typ | max | unit | note |
|---|---|---|---|---|---|
| supply `vdd` | 1.7 | 1.8 | 1.9 | V | |
| temperature | 0 | 27 | 70 | °C | |
| detector capacitance | 1 | 2 | 5 | pF | ENC is specified at 2 pF. Stability holds 1 to 5 pF (`csa_loop`). ENC against capacitance is in the curves below |
| detector leakage | | 1 | | nA | Mf carries it. Mf's saturation current is 1.36 nA at least over seeds (`mf_isat_margin_mismatch`) |
| input charge | 0.5 | | 20 | fC | linearity within 1 % of full scale |
| charge rate, 20 fC | | | 10 | kHz | pulses 100 µs apart at least (Rate and recovery) |
| `vinj_lo` | 0 | 0.05 | 0.1 | V | |
| `vinj_hi` | `vinj_lo` | | 1.1 | V | 20 fC is 0.79 V above `vinj_lo` at tt and 0.94 V at the lowest MIM density |
| `vth` | | idle `shout` - Q_th x G | | V | set from the idle `shout` (Setting the threshold) |
| load on `shout` | | 1 | 5 | pF | the pad (1 pF) in use, a tester's probe (5 pF) in production test |
| load on `hit` | | 20 | | fF | one logic input |
| sequencer clock `clk` | | 10 | | MHz | strobe timing scales with it |

## Figures by corner

| corner | devices | `vdd` (V) | temperature (°C) | resistors | MIM density (fF/µm²) |
|---|---|---|---|---|---|
| tt | typical | 1.8 | 27 | typical | 2.00 |
| ss_cold, ss_hot | slow | 1.7 | 0, 70 | high | 2.23 |
| ff_cold, ff_hot | fast | 1.9 | 0, 70 | low | 1.78 |

<!-- corners:begin (generated by tools/results_table.py; do not edit by hand) -->

From the sign-off run of 2026-12-25 (verdict SIGNOFF PASS); mca_csa_core simulated from its extraction (the drawn layout), the other leaf cells from their hand-written schematics with estimated wire loads; signoff calls such a row's status "on the schematic" while any cell is still a schematic. Source: signoff's values for rows, and the benches' printed figures for the rest.

*min* and *max* span all eight corners of the run (the five below and the three crossings kept as corners); *typ* is tt. A dash: not run at that corner (rows of the typical corner alone).

| Quantity | Unit | min | typ | max | tt | ss_cold | ss_hot | ff_cold | ff_hot | Run | Netlist |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Charge gain at the shaper peak, 1 fC | mV/fC | 17.93 | 20.14 | 22.76 | 20.14 | 17.96 | 17.99 | 22.72 | 22.76 | `pulse` | mca_csa_core extracted, rest schematic |
| Peaking time, 1 fC | us | 0.7121 | 0.9662 | 1.271 | 0.9662 | 1.195 | 1.23 | 0.7377 | 0.7612 | `pulse` | mca_csa_core extracted, rest schematic |
| ENC, 2 pF and 1 nA detector, from .noise (an estimate), Mf's and Mpz's shot noise in full | e- rms | 200.1 | 215.7 | 234.3 | 215.7 | 217.7 | 232.2 | 203.1 | 217.1 | `noise` | mca_csa_core extracted, rest schematic |
| ENC as the kit's model alone counts it (Mf's and Mpz's shot noise under-stated) | e- rms | 176.2 | 192.6 | 214 | 192.6 | 192.1 | 213.3 | 177.9 | 197.4 | `noise` | mca_csa_core extracted, rest schematic |
| Mf's shot noise in the kit's model, share of 2q(I_f + I_r) | ratio | 0.5175 | 0.5818 | 0.6624 | 0.5818 | 0.5473 | 0.6624 | 0.5267 | 0.6186 | `noise` | mca_csa_core extracted, rest schematic |
| Shaper peak at 20 fC | mV | 359.8 | 404.1 | 457.7 | 404.1 | 359.8 | 360.8 | 456 | 457.7 | `linearity` | mca_csa_core extracted, rest schematic |
| Integral non-linearity, 0.5-20 fC | % FS | 0.00744 | 0.02531 | 0.19 | 0.02531 | 0.00744 | 0.0129 | 0.04441 | 0.03776 | `linearity` | mca_csa_core extracted, rest schematic |
| Cinj, one 3.40 um unit, the corner's density and edge | fF | 21.25 | 25.2 | 29.63 | 25.2 | 29.63 | 29.63 | 21.25 | 21.25 | `injector` | mca_csa_core extracted, rest schematic |
| Injector level step for 20 fC (vinj_hi - vinj_lo) | V | 0.675 | 0.7935 | 0.9413 | 0.7935 | 0.675 | 0.675 | 0.9413 | 0.9413 | `injector` | mca_csa_core extracted, rest schematic |
| Injector against detector, worst of 1 and 20 fC | % | 1.069 | 1.157 | 1.255 | 1.157 | 1.069 | 1.069 | 1.254 | 1.255 | `injector` | mca_csa_core extracted, rest schematic |
| Injector against detector at 1 fC | % | 1.069 | 1.157 | 1.255 | 1.157 | 1.069 | 1.069 | 1.254 | 1.255 | `injector` | mca_csa_core extracted, rest schematic |
| Idle shout (the baseline), 1 nA leakage | V | 0.6504 | 0.8285 | 1.036 | 0.8285 | 0.6642 | 0.7934 | 0.891 | 1.019 | `function` | mca_csa_core extracted, rest schematic |
| Idle shout - vbl | mV | -32.68 | -27.94 | -23.53 | -27.94 | -30.94 | -32.68 | -23.53 | -25.07 | `function` | mca_csa_core extracted, rest schematic |
| vref - in | mV | 0.9193 | 1.507 | 1.893 | 1.507 | 1.357 | 1.884 | 1.292 | 1.893 | `pulse` | mca_csa_core extracted, rest schematic |
| Mf's saturation current, 1 nA flowing | nA | 1.74 | 2.062 | 2.429 | 2.062 | 1.823 | 1.999 | 2.199 | 2.429 | `pulse` | mca_csa_core extracted, rest schematic |
| CSA recovery to 5 mV after 20 fC | us | 14.45 | 19.71 | 27.71 | 19.71 | 26.13 | 24.53 | 15.16 | 14.45 | `recovery` | mca_csa_core extracted, rest schematic |
| Least V_DS - V_DSAT of the CSA's sources and cascodes, 20 fC and strobe edges | mV | 56.88 | 75.85 | 82.89 | 75.85 | 71.3 | 82.89 | 70.57 | 82.17 | `recovery` | mca_csa_core extracted, rest schematic |
| Second 20 fC peak, 100 us later, against the first | % | -2.77e-05 | 2.473e-05 | 2.473e-05 | 2.473e-05 | 0 | -2.77e-05 | 2.191e-05 | -2.184e-05 | `recovery` | mca_csa_core extracted, rest schematic |
| Peak change over four strobe periods (16 us high, 16 us low) at about 20 fC | % | -0.01116 | 0.005191 | 0.005191 | 0.005191 | -0.007904 | -0.003631 | -0.01116 | -0.001229 | `recovery` | mca_csa_core extracted, rest schematic |
| CSA phase margin, least over 1, 2 and 5 pF | deg | 99.58 | 100.6 | 100.9 | 100.6 | 99.72 | 99.58 | 100.3 | 99.73 | `csa_loop` | mca_csa_core extracted, rest schematic |
| Shaper stage 1 / stage 2 phase margin | deg | 81.49 / 75.45 | 85.09 / 76.19 | 87.16 / 77.53 | 85.09 / 76.19 | 87.08 / 76.58 | 85.66 / 75.45 | 83.64 / 76.72 | 81.49 / 75.61 | `shaper_loop` | mca_csa_core extracted, rest schematic |
| Channel start-up, longest of 1 us and 1 ms ramps | us | 113.5 | 145.8 | 181.7 | 145.8 | 158.9 | 152.6 | 130 | 128.7 | `startup` | mca_csa_core extracted, rest schematic |
| Bias start-up, longest of 1 us and 1 ms ramps | us | 6.084 | 6.374 | 7.518 | 6.374 | 7.518 | 6.564 | 6.423 | 6.084 | `startup` | mca_csa_core extracted, rest schematic |
| Supply power, idle | uW | 254.3 | 254.3 | 254.3 | 254.3 | - | - | - | - | `power` | mca_csa_core extracted, rest schematic |
| Model's shaper peak for 5 fC against the transistors' | % | -0.158 | -0.158 | -0.158 | -0.158 | - | - | - | - | `model` | model, its parameters from transistor runs (mca_csa_core extracted, rest schematic) |
| Threshold scan (model): noise from the S-curve's width | e- rms | 214 | 214 | 214 | 214 | - | - | - | - | `model` | model, its parameters from transistor runs (mca_csa_core extracted, rest schematic) |
| Threshold scan (model): gain from the S-curve's 50 % point | mV/fC | 20.12 | 20.12 | 20.12 | 20.12 | - | - | - | - | `model` | model, its parameters from transistor runs (mca_csa_core extracted, rest schematic) |
| Sequencer through d_cosim: hit errors | hits | 0 | 0 | 0 | 0 | - | - | - | - | `function_seq` | mca_csa_core extracted, rest schematic; sequencer RTL in Icarus (d_cosim) |
| Sequencer through d_cosim: first strobe after the supply ramp | us | 409.9 | 409.9 | 409.9 | 409.9 | - | - | - | - | `function_seq` | mca_csa_core extracted, rest schematic; sequencer RTL in Icarus (d_cosim) |
| Sequencer through d_cosim: baseline within 1 mV after the supply ramp | us | 173.2 | 173.2 | 173.2 | 173.2 | - | - | - | - | `function_seq` | mca_csa_core extracted, rest schematic; sequencer RTL in Icarus (d_cosim) |
| Sequencer bench: clocks from reset's release to the first strobe | clocks | 4098 | 4098 | 4098 | 4098 | - | - | - | - | `seq_bench` | sequencer RTL and the model (Icarus) |
| Sequencer, routed: worst setup / hold slack, slow and fast Liberty, 5 % derate | ns | 74.4 / 0.197 | 74.4 / 0.197 | 74.4 / 0.197 | 74.4 / 0.197 | - / - | - / - | - / - | - / - | `seq_flow` | sequencer's routed layout (sky130_fd_sc_hd) |

<!-- corners:end -->

The limits each figure is judged against are in the README's table of results. The
specification limits supply power at typical only (270 µW, row `power`). The row
`power_corners` prints it at every corner for your supply budget and gates nothing. Power
rises with the supply and the bias current, from 197.6 µW at ss_cold to 349.3 µW at ff_hot
(the `power` bench of `signoff sim signoff/modchargeamp.toml power --schematic`, every cell
from its schematic).

### Crossings

The five corners pair slow devices with high resistors and capacitors and fast devices with
low ones. The specification's ranges also allow the other pairings and the supply and
temperature the other way round: each bench ran once at each of these crossings, outside CI.

<!-- crossings:begin (generated by tools/crossings_table.py; do not edit by hand) -->

From `make crossings` of 2026-12-25 (`signoff sim benches/crossings.toml`, every bench, once at each crossing, nominal seeds); mca_csa_core from its extraction, the other cells from their schematics. A value is the row's worst figure at that crossing over its loads or ramps, and the verdict signoff's status there; rows of the typical corner alone are shown for reference and not judged there.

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
| mca_bias | `startup` | `bias_startup` | at most 20 | 6.3273 | 7.1376 | 6.5079 | 6.5918 | 6.5385 | 5.9877 | 6.5189 | 6.9812 | met at every crossing |
| mca_bias | `startup` | `channel_startup` | at most 400 | 113.64 | 182.14 | 178.74 | 126.59 | 160.24 | 112.09 | 138.04 | 149.75 | met at every crossing |
| mca_csa_core | `csa_loop` | `csa_phase_margin` | at least 60 | 100.86 | 99.851 | 99.692 | 100.39 | 99.913 | 100.56 | 100.14 | 100.71 | met at every crossing |
| mca_csa_core, mca_shaper | `pulse` | `charge_gain_typ` | at least 19.6, at most 20.4 | 22.747 | 17.929 | 17.969 | 22.657 | 17.991 | 22.758 | 20.102 | 20.162 | typical-corner row: not judged here |
| mca_csa_core, mca_shaper | `pulse` | `charge_gain` | at least 16.32, at most 23.52 | 22.747 | 17.929 | 17.969 | 22.657 | 17.991 | 22.758 | 20.102 | 20.162 | met at every crossing |
| mca_csa_core, mca_shaper | `pulse` | `peaking_time` | at least 0.7, at most 1.3 | 0.71207 | 1.2367 | 1.271 | 0.77059 | 1.1905 | 0.7377 | 0.97036 | 0.96458 | met at every crossing |
| mca_csa_core, mca_shaper | `pulse` | `mf_isat_margin` | at least 1.3 | 2.3013 | 1.7398 | 1.911 | 2.3865 | 1.8636 | 2.5797 | 2.053 | 2.0601 | met at every crossing |
| mca_shaper | `shaper_loop` | `shaper1_phase_margin` | at least 60 | 83.794 | 87.159 | 85.579 | 83.058 | 87.082 | 82.329 | 85.256 | 85.064 | met at every crossing |
| mca_shaper | `shaper_loop` | `shaper2_phase_margin` | at least 60 | 75.977 | 77.535 | 76.217 | 77.573 | 76.472 | 75.615 | 76.162 | 76.575 | met at every crossing |
| mca_disc | `function` | `function` | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | met at every crossing |
| mca_disc | `function` | `function_low_threshold` | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | met at every crossing |
| mca_disc | `function` | `function_high_threshold` | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | met at every crossing |
| mca_injector | `injector` | `injector_agreement` | at least -3, at most 3 | 1.1543 | 1.1686 | 1.1744 | 1.1541 | 1.1662 | 1.156 | 1.1565 | 1.1566 | met at every crossing |
| mca_injector | `injector` | `injector_low_charge` | at least -3, at most 3 | 1.1543 | 1.1686 | 1.1744 | 1.1541 | 1.1662 | 1.156 | 1.1565 | 1.1566 | met at every crossing |
| channel | `noise` | `enc` | at most 300 | 200.08 | 219.93 | 234.31 | 216.43 | 219.1 | 215.42 | 214.57 | 217.29 | met at every crossing |
| channel | `linearity` | `linearity` | at most 1 | 0.18997 | 0.041212 | 0.047428 | 0.34894 | 0.024367 | 0.26861 | 0.031314 | 0.024902 | met at every crossing |
| channel | `recovery` | `recovery_20fc` | at most 100 | 14.679 | 27.715 | 26.066 | 14.971 | 24.74 | 13.477 | 20.842 | 18.676 | met at every crossing |
| channel | `recovery` | `csa_headroom` | at least 50 | 56.883 | 65.514 | 76.623 | 77.358 | 75.479 | 89.683 | 62.066 | 89.955 | met at every crossing |
| channel | `power` | `power` | at most 270 | 291.68 | 202.98 | 239.18 | 305.35 | 226.94 | 345.2 | 249.25 | 259.36 | typical-corner row: not judged here |

<!-- crossings:end -->

## Curves

Each picture names the run that made it and what it simulated. `make plots` draws them
(`tools/plots.py`).

![Shaper output for 1 fC at the five corners](img/pulse_corners.png)

The shaper's pulse for 1 fC from the detector model at the five corners. The decks of the
sign-off run's `pulse` bench were run again to write the waveform (extracted core, the other
blocks as schematics).

![ENC against detector capacitance](img/enc_cdet.png)

ENC against detector capacitance, 1 to 5 pF with 1 nA, at the five corners and the three
crossings kept as corners of the sign-off (dashed). The `noise` bench ran through `make curves`
(`signoff sim ... noise --corner C --at cdet=1p,2p,3p,4p,5p`), from .noise (an estimate) with
Mf's and Mpz's shot noise in full. From `make curves CURVES_FLAGS=--schematic` of 2026-12-25,
every cell from its schematic: 182.6 to 215.5 e- at 1 pF, 196.5 to 230.5 e- at 2 pF (the
specification's point) and 257.3 to 295.8 e- at 5 pF over the eight corners. At tt ENC grows
by 14.3 e- from 1 to 2 pF and by 23.1 e- from 4 to 5 pF, because the series noise grows with
the capacitance while Mf's parallel noise stays. The worst corner is x_ff_highrc_hot at every
capacitance (249.6 e- at 3 pF, 271.7 e- at 4 pF, 295.8 e- at 5 pF). The specification's 300 e-
holds at every corner for detectors up to 5 pF in this run, with 4.2 e- to spare at 5 pF.

![Linearity over 0.5 to 20 fC](img/linearity.png)

Shaper peak against charge and its deviation from the least-squares line, at the five
corners, from the peaks that the sign-off run's `linearity` bench printed (extracted core).
The red lines are the specification's 1 % of full scale.

![The model's S-curves](img/model_scurve.png)

The model's threshold scans at tt (`make scan`): for each charge from 0.5 to 20 fC through
the injector pins, 200 pulses at each of 17 thresholds, the fraction with a hit against the
threshold's distance from the 50 % point in electrons (left), and the 50 % points against
charge (right). From the model, its parameters from the transistor runs of that scan's model
bench (extracted core).

![The drawn CSA core](img/mca_csa_core_layout.png)

The drawn CSA core (`make layout-png`, from the GDS that `make layout` builds): M1 in 30
fingers, the cascodes, Mf in its own n-well, and the 5 x 5 MIM unit array with Cinj at its
centre and Cf's four units beside it.

## Setting the threshold

The shaper's idle output sits below `vbl`, because the detector's leakage flows through Mf
and the pole-zero network, and `vref - in` adds about 2.8 mV at `shout` per mV (design review,
DR6). The table gives idle `shout - vbl` at 1 nA, -20 to -33 mV over the corners or about 1 to
1.8 fC, and it spreads over mismatch. A threshold set from `vbl` would sit at or inside the
baseline for small charges. With `vth` = `vbl` - 20 mV (1 fC) and no charge, `hit` stays high
at tt, ss_cold, ss_hot and the two crossings of ff devices with high resistors. At ff_cold,
ff_hot and ss devices with low resistors, cold, the baseline sits only 0.5 to 1.8 mV beyond
that threshold, inside the comparator's hysteresis (the function bench's `hit_idle_vbl_vth_v`
and `vbl_offset_mv`, sign-off run).

Set the threshold this way, at the working leakage:

1. With the detector biased and no charge arriving, read idle `shout` at the pin.
2. Set `vth` = idle `shout` - Q_th x G, with G the channel's gain (about 20 mV/fC at tt and
   17.9 to 22.8 mV/fC over the corners in the table above), or the gain you measured through
   the injector as below.

The function bench does exactly this at every corner with thresholds of 1 fC (0.5 fC gives
no hit, 2 fC one) and 16 fC (12 fC none, 20 fC one), through the injector and the detector.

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
1.04 V when `vinj_lo` is 0.1 V. The full window gives up to 29.6 fC at the highest density,
so choose the step for a charge inside the channel's 0.5 to 20 fC.

The transmission gates are lvt pairs and conduct over the whole window at every corner. Their
on-resistance is highest near 0.95 V at ss_cold (about 16 kOhm). The block bench
mca_injector_tb runs five level pairs: the widest step (0 to 1.1 V), the window's top corner
(0.1 to 1.1 V), 1 fC at 0.05 V and two pairs near the highest on-resistance. In its runs at
the five corners (`make blocks`, every cell from its schematic), `inj` settled to 0.1 % of the
step within 5.34 ns of the strobe's edge at ss_cold and 1.49 ns at ff_hot. At the top corner it
took 4.99 ns (rising) and 2.43 ns (falling) at ss_cold, and 1.49 ns and 1.40 ns at ff_hot. The
charge delivered into the CSA's virtual ground matched Cinj (vinj_hi - vinj_lo) within
0.0009 % at ss_cold and 0.00004 % at ff_hot over every pair, and the two gates never conducted
together (a gap of 0.50 ns at ss_cold and 0.23 ns at ff_hot).

### Systematic error

The strobe and the injector's controls couple into `in` through at most 5 aF in the channel's
estimate (0.009 fC for a 1.8 V edge, 0.9 % of 1 fC). They lie outside the drawn core, and the
channel's wiring is not drawn yet. Inside the core, `inj` couples into `in` through 0.064 fF of
wiring (extraction), 0.25 % of a unit. A charge through the injector therefore reads high
against the same charge from the detector. The table by corner gives this error at each
corner for 1 fC and 20 fC (rows Injector against detector). In the injector bench's run at
the eight corners (`signoff sim signoff/modchargeamp.toml injector --schematic`, every cell
from its schematic) it was +0.85 to +0.95 % at 1 fC and +0.02 to +0.07 % at 20 fC. Most of the
1 fC figure is the strobe's coupling estimate.

The detector's charge and the injector's see the same feedback, so Mf's own charge does not
enter the error. In weak inversion the kit's model gives Mf an intrinsic charge between `in`
and `out`, which a step on `out` puts into `in` against Cf's. That is 0.5 to 1.1 fF less
feedback at the shaper's frequency (330 kHz), and the gain through the injector,
C(in,inj)/C(in,out), sits 0.31 to 1.07 % above 1/4, the most at ff_hot (core_ratio bench,
`ratio_mf_on_error_pct`). With Mf held off, the drawn core's ratio is within 0.24 % of 1/4 at
tt, ss_cold and ff_hot, and Cinj as drawn is within 0.31 % of the kit's unit (the core's
sign-off).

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
   of that your corner uses.

Do not read the gain from one 50 % point. V50(Q) holds the discriminator's rising trip point
and the injector's coupling besides Q x G, and both weigh most at small charges. In the
model's long scan at tt (The model and threshold scans), the 50 % point of 1 fC lies 17.31 mV
below the baseline, which would give 17.31 mV/fC and fail the typical band. The slope of the
50 % points over 0.5 to 20 fC gives 20.140 mV/fC in the same scan, against 20.14 mV/fC from the
transistor pulse at tt.

## Rate and recovery

After a charge, Mf drains Cf at its saturation current less the leakage, so the CSA output
comes back slowly after a large charge. After 20 fC it takes the recovery time in the table
(longest at the slow corners) to come back within 5 mV. Space charges of up to 20 fC by at
least 100 µs (at most 10 kHz). At that spacing the second peak matches the first within the
table's figure. The injector's rising and falling edges 16 µs apart (the sequencer's strobe)
give opposite charges, and the shaper peaks of four such periods at about 20 fC agree within
the table's figure.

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
| gain at the shaper peak (tt) | 19.99 mV/fC (1 fC) | 5.102 mV/fC (4 fC) |
| gain over the corners | 17.81 to 22.57 mV/fC | 4.537 to 5.784 mV/fC |
| full scale | 20 fC | 80 fC |
| ENC, 2 pF detector, from .noise (an estimate) | 202.2 to 236.7 e- rms | 466.1 to 574.1 e- rms |
| integral non-linearity | 0.0066 to 0.187 % FS (0.5-20 fC) | 0.036 to 0.179 % FS (2-80 fC) |
| injector against detector | +1.17 to +1.40 % (1 and 20 fC) | +0.45 to +0.55 % (4 and 20 fC) |
| peaking time | 0.715 to 1.276 µs (1 fC) | 0.661 to 1.192 µs (4 fC) |
| CSA phase margin, 1 to 5 pF | 99.6 deg at least | 77.2 deg at least |
| mean current held above the leakage (tt) | 1.23 nA | 7.92 nA |

The figures span the eight corners of the sign-off run (`signoff run
signoff/modchargeamp.toml`, 2026-12-25) with the CSA core from its extraction and the other
cells from their schematics. The table by corner gives each corner's value. The gain ratio
between the ranges, normal (1 fC) over high (4 fC), is 3.894 to 3.940 (row
`range_gain_ratio`, 4 within 3 %). It sits below 4 because the normal range's CSA rises in
about 245 ns and the high range's about four times faster, which costs the normal range about
2 % of its peak. The same difference makes the high range peak earlier, below the
specification's 0.7 µs at ff_cold (0.681 µs) and x_ss_lowrc_cold (0.661 µs). That figure is
not met and stands in `signoff/pending`.

Noise made after the CSA is fixed in volts at `shout`, so in electrons it grows four times in
the high range, and the four Mf units carry four times Mf's current. ENC at the worst corner
is 574.1 e-, 0.11 % of the 80 fC full scale, and a threshold five times that above the
baseline is 0.46 fC.

### Changing the range

A change joins Cfx to `out` or to `in` and dumps the three Mf units' gate charge onto `vgf`,
which cuts Mf and Mpz until the `vgf` replica's sink restores it. `vgf` jumps about 134 mV at
tt. The range settling figure in the table by corner is the time from the change to `shout`
staying within 1 mV of its idle level in the new range, the longer of the two directions:
4.8 to 10.9 µs over the corners (row `range_settle`). Wait at least 20 µs after a change
before you read the baseline. The idle `shout` differs between the ranges (0.8256 V normal
and 0.8465 V high at tt in the `range_settle` bench), because the leakage's share through Mpz
falls four times in the high range. Read the baseline and set `vth` again after every change.

### Threshold and test charge in the high range

Set `vth` = idle `shout` - Q_th x G with the high range's G, about 5.1 mV/fC at tt. The
`range_function` bench does this at every corner with a 20 fC threshold: 8 fC gives no hit
through the injector or the detector, and 40 fC one hit from the detector. The injector's
level window reaches about 20 fC at the lowest MIM density and 29.6 fC at the highest, so it
tests the high range's gain at 4 to 20 fC (Cinj/Cf = 1/16), not at its full scale.

### Rate

The mean current held is the current above the 1 nA leakage that moves `out` by one full-scale
swing (200 mV in either range) at DC, from the `rate` bench. It follows the Mf units'
saturation current less the leakage, so the high range holds about six times the normal
range's. The model's rate curve (The model and threshold scans) shows where each range's
hit count falls short with Poisson pulses.

## Power-up

The bias starts within the bias start-up figure of the supply ramp's end. The CSA's operating
point, set through Mf's nA, takes up to the channel start-up figure (worst at the slow corners
with a 1 µs ramp). Both figures are counted from the end of the supply's ramp. A figure of 0
(the bias with the 1 ms ramp) means the reference had settled within 5 % before the ramp
ended. Wait 410 µs after power-up before your first measurement (the sequencer's 4096 clocks
at 10 MHz).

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
  start-up (181.7 µs at most in the table above). A rising `en` during the wait starts its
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
  final value since 173.2 µs (`function_seq` at tt). The same bench at ss_cold
  (`make function-seq-ss-cold`, 2026-12-25, outside CI): baseline within 1 mV at 184.3 µs,
  0.023 mV from its final value at the first strobe, 0 hit errors.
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

`hit` rises when the shaper output falls below `vth` by the rising trip point, and falls when
it comes back above `vth` less the falling trip point. The two lie H/2 either side of the
comparator's offset. The hysteresis H is a current that `hit` steers into the first stage's
load, H = 2 I_h/gm of the input pair: 5.6 to 7.7 mV over the five corners, 5.35 to 7.05 mV
over 30 seeds at tt and ss_cold (block bench mca_disc_tb, three common modes each). The
window the function needs is 4.5 to 8.85 mV. Its floor is six sigma of the noise at the
comparator's input (0.63 to 0.70 mV rms, from the noise bench at tt, ss_cold and ss_hot), and
its ceiling a quarter of a femtocoulomb of threshold shift (H/2) at the lowest gain
(17.7 mV/fC). The offset is 2.7 mV sigma (0.15 fC at 17.7 mV/fC). It moves both trip points
alike and is part of the threshold's error, which setting `vth` from the idle `shout` does not
remove. The decision takes at most 128 ns after a 2 mV overdrive (30 seeds at tt and ss_cold).

## The CSA's settling

The CSA output drives Cpz (2 pF) into the first shaper amplifier's summing node, which that
amplifier holds only up to its loop's crossover (about 3 MHz at tt). Above it the load on the
CSA output falls, which makes a pole-zero doublet in the CSA's response: a complex zero pair
near 3.0 MHz and a real pole near 1.4 MHz with the 2 pF detector at tt. A 1 fC step reaches
62 % of its final value in 50 ns and settles the rest with about 110 ns (10-90 % rise 242 ns
at tt with 2 pF, from design bench csa_step_tb, which adds Mf's drained charge back). Its effect on the
channel, from a scratch run with Cpz's far end held by an ideal buffer: the gain is 0.6 to
0.7 % lower and the peak 7 to 13 ns later than without the doublet at tt, ff_hot and ss_cold.
Every gain and peaking figure here includes it. The same zero lifts the CSA loop's phase
margin above 90 degrees (the `csa_loop` figure). Tian's double injection at M1's gate agrees
within 2.5 degrees at the five corners (design bench csa_tian_tb).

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
injector gives 1.2 % more at tt (the injector's agreement above).

### Agreement with the transistors

The `model` bench compares the model's peak for 5 fC with the transistor channel's (row
`model_agreement`, in the range that `--at rng=` sets, normal by default) and runs a threshold
scan of 2 fC in the normal range or 8 fC in the high range (200 pulses at each of 17
thresholds, noise seed 1). Its S-curve, fitted by probit maximum likelihood, gives the gain from
its 50 % point and a noise figure from its width (row `scan_enc`). At tt, with the CSA core from
its schematic:

| Range | Model's 5 fC peak against the channel's | Scan gain | Scan width | ENC from .noise |
|---|---|---|---|---|
| normal | -0.176 % (101.04 against 101.21 mV) | 20.19 mV/fC | 210.6 ± 7.1 e- | 212.1 e- |
| high (`--at rng=1`) | -0.013 % (25.746 against 25.750 mV) | 5.146 mV/fC | 476.3 ± 16.1 e- | 476.8 e- |

The high range's scan width is above the row's 300 e-, as its ENC is. Sign-off runs the normal
range. Under planted fault 2 (Mf's gate replica sized for ten times its current, applied to a
copy, the `model` bench at tt with the CSA core from its schematic), ENC from .noise became
569.5 e- and the scan's width 566.7 e-, so `scan_enc` fails through the model's noise, while the
model still agreed with the transistors (+0.22 %).

The model's peaks and peaking times away from the judged point (`make agreement`):

<!-- agreement:begin (generated by make agreement, tools/model_table.py; do not edit by hand) -->

From `make agreement` of 2026-12-25 (the model's parameters from that run's block benches, the CSA core from its schematic: the target's steps, each signoff sim with --schematic).

| Corner | Range | Charge (fC) | Channel peak (mV) | Model peak (mV) | Error (%) | Channel peaking (us) | Model peaking (us) | Error (%) |
|---|---|---|---|---|---|---|---|---|
| tt | normal | 0.5 | 10.10 | 10.10 | +0.02 | 0.963 | 0.962 | -0.06 |
| tt | normal | 1 | 20.21 | 20.21 | -0.01 | 0.962 | 0.962 | -0.01 |
| tt | normal | 2 | 40.44 | 40.41 | -0.06 | 0.961 | 0.962 | +0.06 |
| tt | normal | 5 | 101.21 | 101.03 | -0.18 | 0.960 | 0.962 | +0.17 |
| tt | normal | 10 | 202.68 | 202.07 | -0.30 | 0.961 | 0.962 | +0.14 |
| tt | normal | 20 | 405.88 | 404.14 | -0.43 | 0.964 | 0.962 | -0.20 |
| tt | high | 2 | 10.29 | 10.30 | +0.12 | 0.898 | 0.897 | -0.12 |
| tt | high | 5 | 25.75 | 25.75 | -0.01 | 0.897 | 0.897 | -0.03 |
| tt | high | 8 | 41.24 | 41.19 | -0.10 | 0.897 | 0.897 | +0.04 |
| tt | high | 20 | 103.36 | 102.99 | -0.36 | 0.895 | 0.897 | +0.21 |
| tt | high | 40 | 207.33 | 205.97 | -0.65 | 0.896 | 0.897 | +0.11 |
| tt | high | 80 | 416.00 | 411.94 | -0.97 | 0.903 | 0.897 | -0.69 |
| ss_cold | normal | 5 | 90.16 | 90.03 | -0.15 | 1.189 | 1.191 | +0.12 |
| ss_cold | high | 5 | 22.86 | 22.85 | -0.02 | 1.120 | 1.120 | -0.02 |
| ff_hot | normal | 5 | 114.67 | 114.46 | -0.19 | 0.755 | 0.758 | +0.34 |
| ff_hot | high | 5 | 29.33 | 29.32 | -0.02 | 0.699 | 0.699 | -0.01 |

Model parameters from the block runs of each corner's model bench: build/agreement/tt/spec/model/tt, build/agreement/ss_cold/spec/model/ss_cold, build/agreement/ff_hot/spec/model/ff_hot.

<!-- agreement:end -->

The model is linear from the CSA's step on, and the channel's gain rises slightly with charge,
so the model's peak falls behind by up to 0.43 % at 20 fC (normal) and 0.97 % at 80 fC (high).
The peaking times agree within 0.7 % at the fixed 25 ns step, because a charge enters the
model at its own time and the peak is read at the vertex of a parabola through the samples.

### Rate

At high rates two things cut the count of hits: pulses that pile up in the shaper, so `hit`
does not fall between them, and the CSA, whose Mf can discharge Cf only at its limit
n I_sat - I_leak before `out` reaches the end of its swing. `make rate` counts the model's hits
for Poisson trains of 2 fC (normal range) and 8 fC (high range), a 40 mV pulse in both, with the
threshold at half the pulse. Each rate is judged by its count of hits against the pulses sent,
not by a time.

<!-- rate:begin (generated by make rate, tools/model_table.py; do not edit by hand) -->

From `make rate` of 2026-12-25 (the model's parameters from that run's block benches, the CSA core from its schematic: the target's steps, its signoff sim with --schematic).

| Rate (kHz) | Normal range, 2 fC: hits | Cut at the swing | High range, 8 fC: hits | Cut at the swing |
|---|---|---|---|---|
| 5 | 989 | 0 | 989 | 0 |
| 10 | 978 | 0 | 982 | 0 |
| 20 | 946 | 0 | 950 | 0 |
| 50 | 901 | 0 | 905 | 0 |
| 100 | 806 | 0 | 813 | 0 |
| 200 | 609 | 0 | 649 | 0 |
| 500 | 304 | 7 | 328 | 0 |
| 1000 | 141 | 720 | 97 | 363 |
| 2000 | 28 | 927 | 26 | 823 |

Normal range: the count falls 10 % short at 50 kHz; Mf's limit n I_sat - I_leak = 1 nA carries 2 fC pulses up to 500 kHz.
High range: the count falls 10 % short at 52 kHz; Mf's limit n I_sat - I_leak = 6.39 nA carries 8 fC pulses up to 798 kHz.
1000 pulses at each rate, Poisson arrival seeds 1-9 (normal) and 101-109 (high), noise seed 1; threshold at half the pulse. Model parameters from build/rate/sim/spec/model/tt.

<!-- rate:end -->

In both ranges the count falls 10 % short near 50 kHz, where pulses pile up in the shaper. The
CSA saturates only far above that: charges are first cut at the end of `out`'s swing at
500 kHz in the normal range and 1 MHz in the high range, where the average current reaches
Mf's limit. The high range therefore takes four times the charge and six times the current
before the CSA saturates, and its counting rate is set by the shaper as in the normal range.

### Threshold scans

The long scan over 0.5 to 20 fC (`make scan`, outside CI; failures are kept in the table):

<!-- scan:begin (generated by make scan, tools/scan_table.py; do not edit by hand) -->

From `make scan` of 2026-12-25 (the model at tt, its parameters from that run's transistor benches on the extracted core).

| Charge (fC) | 50 % point below the baseline (mV) | Gain (mV/fC) | Width (e- rms) | Pass |
|---|---|---|---|---|
| 0.5 | 7.23 | 20.090 +- 0.052 | 214.5 +- 7.3 | pass |
| 1 | 17.31 | 20.131 +- 0.026 | 212.2 +- 7.2 | pass |
| 2 | 37.45 | 20.134 +- 0.013 | 212.1 +- 7.2 | pass |
| 5 | 97.90 | 20.143 +- 0.005 | 212.2 +- 7.2 | pass |
| 10 | 198.61 | 20.143 +- 0.003 | 219.3 +- 7.3 | pass |
| 20 | 399.96 | 20.139 +- 0.001 | 218.6 +- 7.3 | pass |

Gain from the slope of the 50 % points over 0.5-20 fC: 20.140 mV/fC; largest deviation from that line 0.008 % of full scale (20 fC).
Pass: width at most 300 e- rms (the specification's ENC) and gain within 19.6-20.4 mV/fC (the typical band). Model parameters from build/scan/sim/spec/model/tt: gain 20.14 mV/fC, ENC 215.7 e-, trip points 2.82 / -3.78 mV; 200 pulses at each of 17 thresholds, noise seeds 1 to 6 in the order of the charges.

<!-- scan:end -->
