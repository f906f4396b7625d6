# modchargeamp review table

One line per finding of the design review (DR1-DR10), with the run that shows it handled.
"signoff run" is `signoff run signoff/modchargeamp.toml` (every bench at the five corners);
block benches run through `tools/run_block.sh BENCH CORNER` (`make blocks` runs all of
them at all five corners). All figures are from the schematic; the README's table names the
run they came from, and this table was written from that run and from the block runs named.

| Finding | Handled by | Run (bench, corner) | What it printed |
|---|---|---|---|
| DR1 gain spread at ff | C1 one large plate; gain follows C1 alone | signoff run, `pulse` at every corner (row `charge_gain`) | 17.72 (ss_cold) to 22.43 mV/fC (ff_hot), limits 16.32-23.52 |
| DR2 peaking-time spread | C1 and stage 2's capacitors as large plates, res_high_po 0.35 um | signoff run, `pulse` at ss_hot and ff_cold (row `peaking_time`) | 1.215 us at ss_hot, 0.764 us at ff_cold, limits 0.7-1.3 |
| DR3 noise budget, R1 and Mpz | Cpz = 80 units, R1 as in the review | signoff run, `noise` at every corner (row `enc`); its post step lists the five largest contributors | ENC 219.8-257.6 e- (ss_hot); at tt Mf 119.1, M1 68.2, CSA fold sink 48.3, stage-2 OTA M4 43.1 and M5 42.5 e-; neither R1 nor Mpz in the top five at any corner. Stretch 200 e- missed at 236.7 (pending) |
| DR4 Mf's gate bias | Mf, Mpz and the vgf replica lvt, n-wells on vref | signoff run, `pulse` at ss_cold (rows `mf_isat_margin`, `mf_isat_margin_mismatch`) | vgf 0.199 V (>= 0.15), I_sat 1.747 nA; over 30 seeds at ss_cold and ss_hot at least 1.389 nA (>= 1.3) |
| DR5 threshold against a moving baseline | vth set from idle shout read at the shout pin, in the same deck | signoff run, `function` at every corner (rows `function`, `function_low_threshold`, `function_high_threshold`) | 0 missed or false hits at every corner; idle shout 0.661-1.016 V, shout - vbl -25.5 to -34.8 mV |
| DR6 pole-zero accuracy against vref - in | Mf and Mpz share gate and n-well (vref); vref replica copies M1's V_SD | signoff run, `linearity` at every corner (row `linearity`); `pulse` prints vref - in at every corner | INL 0.0093-0.0331 % FS; vref - in 1.10-1.96 mV (1.55 at tt) |
| DR7 swing window | in at 0.85 V at tt (M1 400/0.5) | signoff run, `linearity` at ss_cold and ff_hot | INL 0.0177 % FS, 20 fC peak 355.1 mV at ss_cold; 0.0331 % FS, 450.9 mV at ff_hot |
| DR8 planted fault 1 catchable | one Cf unit's bottom plate on inj (`tests/faults/cf_unit_on_inj.patch`) | signoff run, `[[fault]]` against `spec:injector_agreement` | caught: 101.8-102.6 % at all five corners |
| DR9 recovery and start-up through Mf | start-up pulls vgf low; pulses spaced by 100 us; rate limit in the datasheet | signoff run, `startup` at every corner, 1 us and 1 ms ramps (row `channel_startup`); `recovery` at every corner (row `recovery_20fc`) | channel start-up at most 194.9 us (ss_cold, 1 us ramp; limit 400); 20 fC recovery to 5 mV 10.6-29.1 us (ss_cold); second 20 fC at 100 us within 0.046 % of the first; four strobe periods (16 us high, 16 us low) at about 20 fC within 0.148 %. The sequencer's 4096-clock wait: not yet run (third issue, with the sequencer) |
| DR10 transmission-gate dead band | nfet_01v8_lvt + pfet_01v8_lvt gates; level window 0-0.1 / <= 1.0 V | signoff run, `injector` at ss_cold with 1 and 20 fC (rows `injector_agreement`, `injector_low_charge`); block bench `mca_injector_tb` at ss_cold (four level pairs up to 0.1 / 0.95 V and 0 / 1.0 V) | injector against detector 0.853 % at ss_cold; inj settles to 0.1 % within 5.4 ns, charge error at most 0.00064 % |
