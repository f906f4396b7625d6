modchargeamp review table
=========================

The one table of review cases: the design review of the architecture (DR1-DR10), the second
review of the plan (cases 1-6), what the corner, mismatch and layout work found (A1-A6, B),
the model, sequencer and planted faults (C), and the review of the built channel by circuit,
layout, logic and documents (D). For each: its severity, the fix or the reason for none, and
the run that covers it with what that run printed.

"Sign-off run" is ``signoff run signoff/modchargeamp.toml`` of 2026-12-25 (verdict SIGNOFF
PASS, 42 rows of which 40 gate and two are stretch rows, and six ``[[fault]]`` entries for
the five planted faults, every one caught), with six drawn leaves simulated from their
extractions (mca_csa_core with its 7 x 7 MIM array, mca_csa_src, mca_bias, mca_injector,
mca_disc and mca_range) and mca_shaper from its schematic, ENC counting Mf's and Mpz's shot
noise in full as 2qI coth(V_SD/2U_T) at each device's operating point; "core sign-off" is
``signoff run signoff/mca_csa_core.toml`` of the same day (SIGNOFF PASS). Block benches run through
``tools/run_block.sh BENCH CORNER [SEED]``. Corners named ``x_`` are crossings of the
specification's ranges (the datasheet, Crossings).

Severity: *high*, a limit or the function would be lost; *medium*, a margin or a test that
would not see a fault; *low*, a figure or a statement.

.. list-table::
   :header-rows: 1
   :widths: 14 6 40 40

   * - Case
     - Severity
     - Fix, or reason for none
     - Run that covers it, and what it printed
   * - DR1 gain spread at ff
     - high
     - C1 one large plate: the gain follows C1 alone.
     - Sign-off run, ``pulse`` at every corner (row ``charge_gain``): 17.83 (x_ff_highrc_cold)
       to 22.58 mV/fC (x_ss_lowrc_cold) against 16.32-23.52.
   * - DR2 peaking-time spread
     - high
     - C1 and stage 2's capacitors large plates; the shaper's time-constant resistors 1.41 um
       wide (A1), the peaking centred between the crossings' ends.
     - Sign-off run, ``pulse`` (row ``peaking_time``): 0.719 (x_ss_lowrc_cold) to 1.273 us
       (x_ff_highrc_hot) against 0.7-1.3.
   * - DR3 noise budget, R1 and Mpz
     - medium
     - Cpz = 80 units, R1 as in the review. The stretch (200 e- at tt) is not met and stands
       pending (D-B below).
     - Sign-off run, ``noise`` (row ``enc``): 196.4 (x_ss_lowrc_cold) to 235.6 e-
       (x_ff_highrc_hot), 214.2 at tt; at tt R1 makes 43.8 and Mpz 30.7 e- of the full
       ranking (D-A2).
   * - DR4 Mf's gate bias
     - high
     - Mf, Mpz and the vgf replica pfet_01v8_lvt, n-wells on vref.
     - Sign-off run, ``pulse`` at ss_cold: vgf 0.198 V, I_sat 1.836 nA (rows
       ``mf_isat_margin``, ``mf_isat_margin_mismatch``: at least 1.429 nA over 30 seeds at
       ss_cold, ss_hot and x_ff_highrc_cold).
   * - DR5 threshold against a moving baseline
     - high
     - vth set from idle shout, read at the pin in the same deck.
     - Sign-off run, ``function`` at every corner (rows ``function``,
       ``function_low_threshold``, ``function_high_threshold``): 0 missed or false hits.
   * - DR6 pole-zero accuracy against vref - in
     - medium
     - Mf and Mpz share gate and n-well; the vref replica copies M1's V_SD.
     - Sign-off run, ``linearity`` (row ``linearity``): 0.005-0.185 % FS; ``pulse`` prints
       vref - in: -0.02 mV at tt, +0.07 mV at ss_cold, -0.10 to +0.08 mV over the eight
       corners.
   * - DR7 swing window
     - high
     - in at 0.85 V at tt (M1 400/0.5).
     - Sign-off run, ``linearity`` at ss_cold 0.022 % FS and ff_hot 0.019 % FS; over 30 seeds
       at ss_cold 0.014-0.122 % FS (row ``linearity_mismatch``).
   * - DR8 planted fault 1 catchable
     - medium
     - One Cf unit's bottom plate on inj, in the netlist and the drawn core alike
       (``tests/faults/cf_unit_on_inj.patch``, rebuilt by ``make layout``).
     - Sign-off run, ``[[fault]]`` against ``spec:injector_agreement``: caught, 102.4-103.0 %
       at all eight corners.
   * - DR9 recovery and start-up through Mf
     - medium
     - Start-up pulls vgf low; pulses spaced by 100 us; the datasheet gives the rate limit;
       the sequencer waits 4096 clocks after reset's release.
     - Sign-off run, ``startup`` (row ``channel_startup``): at most 186.9 us
       (x_ff_highrc_hot, 1 us ramp) against 400; ``recovery`` (row ``recovery_20fc``):
       13.0-26.0 us against 100.
       Sign-off run, ``function_seq`` at tt (the sequencer in Icarus through d_cosim, from a
       supply ramp): first strobe 409.9 us after the ramp, baseline within 1 mV from 184.7 us,
       0 hit errors; ``seq_bench``: 4098 clocks from reset's release to the first strobe.
       Recorded once at ss_cold, ``make function-seq-ss-cold`` (2026-12-25, this design):
       baseline within 1 mV at 184.3 us, 0.023 mV off at the first strobe, 0 hit errors.
   * - DR10 transmission-gate dead band
     - high
     - lvt transmission gates; level window 0-0.1 V / up to 1.1 V.
     - Sign-off run, ``injector`` at ss_cold (rows ``injector_agreement``,
       ``injector_low_charge``): 1.17 %; block bench ``mca_injector_tb`` at the five corners
       (``make blocks``).
   * - Second review 1: strobe and control coupling
     - high
     - 5 aF estimate from strobe into in in the channel; the injector bench runs 1 and 20 fC,
       the locked rows take the worse; row ``injector_low_charge``. Inside the drawn core inj
       couples 0.095 fF into in and cfx, which the normal range joins to in (0.38 % of a unit,
       D-D).
     - Sign-off run, ``injector``: 1.17-1.40 % at 1 fC over the eight corners; 1.00-1.54 % over
       30 seeds at tt (row ``injector_mismatch``).
   * - Second review 2: threshold from vbl
     - high
     - shout brought to a pin through 20 kOhm; vth set from idle shout; the datasheet gives the
       offset and the procedure.
     - Sign-off run, ``function``: idle shout - vbl -20.4 to -29.8 mV over the eight corners; a
       threshold 20 mV under vbl leaves hit high with no charge at tt, ss_cold, ss_hot,
       x_ff_highrc_cold and x_ff_highrc_hot, and low at ff_cold, ff_hot and x_ss_lowrc_cold,
       where idle shout lies at most 1.3 mV under that threshold (``hit_idle_vbl_vth_v``,
       ``vbl_offset_mv``).
   * - Second review 3: Cinj from density alone
     - medium
     - The capacitor helper takes the edge term from the density; the injector's post step
       checks it against the kit's model within 0.1 %.
     - Sign-off run, ``injector`` post step at every corner and seed: ``cinj_helper_vs_deck_pct``
       at most 0.00012 %.
   * - Second review 4: discriminator at high thresholds
     - high
     - pfet_01v8_lvt input pair; thresholds tested near both ends of the range.
     - Sign-off run, ``function`` (rows ``function_high_threshold`` and, over 30 seeds at
       ss_cold, ``function_high_threshold_mismatch``): 0 errors.
   * - Second review 5: Mf's current margin at ss_cold
     - high
     - The vgf replica's sink shortened; later made of 2 um wide units, so I_sat tracks over
       the corners, and set for the lowest seed seen (D-B).
     - Sign-off run, ``pulse`` over 30 seeds at ss_cold, ss_hot and x_ff_highrc_cold (row
       ``mf_isat_margin_mismatch``): at least 1.429 nA (x_ff_highrc_cold sample 24) against
       1.3.
   * - Second review 6: sequencer restart
     - medium
     - The run rule in ``rtl/mca_seq.sv``: a rising en clears hits and done and starts one run;
       hits and done hold until the next rising en or reset; en falling mid-run aborts (no
       further strobe, hits kept, done low).
     - Sign-off run, ``seq_bench`` (rows ``sequencer_bench``, ``sequencer_reset``): two
       consecutive runs at two thresholds read after en falls, an abort, n_inj = 0, a reset
       mid-run and the two sequences of D-E: 0 failures, 0 unknown outputs.
   * - A1 crossings: peaking 1.314 us where ff devices meet high resistors, 70 C
     - high
     - Cause: the kit narrows a poly resistor by the transistors' poly CD, 3.4 % of a 0.35 um
       resistor. The shaper's time-constant resistors 1.41 um wide, scaled to centre the
       peaking; the crossing is a corner of the sign-off run.
     - Sign-off run at x_ff_highrc_hot and x_ss_lowrc_cold: 1.273 and 0.719 us;
       ``make crossings``: every judged peaking row met at all eight crossings (0.719-1.273 us
       at the crossings of the sign-off run, 0.743-1.202 us at the others; the datasheet's
       table).
   * - A1 crossings: bias start-up 21.7 us, ff devices, high resistors, 0 C
     - high
     - Cause: the output filters' charging current dragged the reference. Filters bypassed
       while the power-on pulse is high; the crossing is a corner of the sign-off run.
     - Sign-off run, ``startup`` (row ``bias_startup``): at most 8.8 us (ss_cold, 1 us ramp)
       against 20.
   * - A2 baseline spread over mismatch (37 mV sigma at ss_cold)
     - medium
     - Rows over 30 seeds at ss_cold: ``linearity_mismatch``,
       ``function_high_threshold_mismatch``. Cause: the OTAs' 10 um2 input pairs (OTA1's
       offset reaches the baseline x5.6, OTA2's x4.8); the pairs made 80 um2.
     - Block bench ``mca_baseline_tb`` with ``tools/baseline_terms.py``, seeds 1-30 at
       ss_cold: sigma 37.1 -> 14.2 mV (0.620-0.687 V) on the schematics. Sign-off run,
       ``pulse`` over 30 seeds at ss_cold: sigma 11.6 mV (0.643-0.691 V); the two rows met
       (0.014-0.122 % FS; 0 errors).
   * - A3 the shout pin's load
     - medium
     - A 10 kOhm, 2 pF filter outside stage 2's loop band-limits OTA2's wideband noise; the
       noise bench runs the 1 pF pad and the 5 pF probe and keeps the worse (the pad).
     - ``noise`` at tt (pad): 238.7 -> 222.9 e- on the schematic, on the kit's count; sign-off
       run 214.2 e- at tt on the extracted leaves, on the full count.
   * - A4 CSA stability figure above 90 deg
     - medium
     - No change: Tian's double injection at M1's gate agrees with the csa_loop bench within
       2.5 deg on the 5 x 5 core and within 3.4 deg on the 7 x 7 core; the margin above 90 deg
       comes from Cpz's load through OTA1's summing node.
     - Block bench ``csa_tian_tb`` at tt and ff_hot, 1, 2 and 5 pF on the 5 x 5 core
       (114.7/126.3/103.7 and 115.9/117.7/100.6 deg against 113.5/126.6/103.4 and
       113.4/117.8/99.9). On the 7 x 7 core at tt, ``csa_tian_tb`` (schematic) printed
       101.0/113.4/103.8 deg and the sign-off run's ``csa_loop`` (extracted) 102.0/116.8/103.0;
       sign-off run ``csa_loop``: at least 99.5 deg.
   * - A5 the CSA's slow tail
     - low
     - Not fixed: a doublet from Cpz's load through OTA1's summing node (zeros near 3 MHz,
       pole near 1.4 MHz); removing it needs about four times OTA1's bandwidth. Stated in the
       datasheet with its effect (gain -2.7 to -3.7 %, peaking +17 to +19 ns, design bench
       ``csa_cpz_held_tb``); ``csa_rise`` pending.
     - Block bench ``csa_step_tb``: 10-90 % rise 245.6 ns at tt with 2 pF against the true step.
   * - A6 discriminator hysteresis over mismatch
     - medium
     - Cause: a latching load spreads the trip points by the loads' mismatch. Hysteresis from
       a current steered by hit into a non-latching load (H = 2 I_h/gm); window 4.5-8.85 mV
       from the noise at the input and 0.25 fC at the lowest gain.
     - Block bench ``mca_disc_tb`` over seeds 1-30 (``tools/disc_seeds.py``): 6.10-6.95 mV at
       tt, 5.30-6.19 mV at ss_cold (before: 4.0-13.6 mV); offset sigma 2.7 mV; at most
       120.7 ns.
   * - B the kit's extraction of MIM top-plate wiring
     - high
     - Magic's kit tech extracts metal4 over a MIM top plate as coupling to the bottom plate
       (0.49 fF a unit): the injector's agreement read 3.83 % at tt. The core's netlist is the
       project's extraction with the MIM layers in their place in the plane order (signoff's
       ``extracted`` key); the top plates take one contact column each.
     - Core sign-off: LVS match, the extraction holds 384.0 fF of wiring; in to inj 0.069 fF.
       Sign-off run ``injector``: 1.17-1.40 %.
   * - B Mf's own charge in the Cinj/Cf ratio
     - low
     - The kit's model gives Mf an intrinsic charge between in and out (0.4-0.7 fF less
       feedback at 330 kHz): common to both injection paths, stated in the datasheet; the
       core's ratio row holds Mf off and prints Mf's share apart.
     - Core sign-off, ``core_ratio`` (row ``cinj_cf_ratio``): -0.63, -0.56, -0.48 % at tt,
       ss_cold, ff_hot; with Mf on -0.08, -0.23, 0.31 %.
   * - B planted fault 3: inj beside in
     - medium
     - ``tests/faults/inj_beside_in.patch``: inj taken out 17 um along the in strap on metal3.
     - Sign-off run, ``[[fault]]`` against ``spec:injector_agreement``: caught, 5.17-6.99 % at
       all eight corners.
   * - C model agreement
     - medium
     - The model is written as the channel's equations and takes every parameter from
       transistor runs at the same corner in its own run folder (``benches/model.py``).
     - Sign-off run, ``model`` at tt (row ``model_agreement``): 5 fC peak -0.131 % against the
       transistors; scan gain 19.99 mV/fC, scan noise 212.4 e- (row ``scan_enc``) against
       214.2 e- from .noise.
   * - C planted fault 2: Mf's gate replica for ten times its current
     - medium
     - ``tests/faults/mf_replica_10x.patch`` (the replica left with one working unit of ten, in
       the drawn bias, its schematic changed to match); two ``[[fault]]`` entries, so the fault
       must move a figure of the model too.
     - Sign-off run: caught by ``spec:enc``, 334.0-476.1 e- at all eight corners; caught by
       ``spec:scan_enc``, 416.0 e- at tt.
   * - C planted fault 4: n_inj + 1 strobes
     - medium
     - ``tests/faults/seq_extra_strobe.patch`` (a run ends when the periods left reach 0, not 1).
     - Sign-off run, ``[[fault]]`` against ``spec:sequencer_bench``: caught, 11 failures.
   * - C sequencer's hold margin after routing
     - medium
     - HOLD_SLACK_MARGIN 0.2 ns in the flow (0.1 left 0.094 ns after routing).
     - Sign-off run, ``seq_flow`` (rows ``sequencer_setup_slack``, ``sequencer_hold_slack``,
       ``sequencer_route``): setup 74.40 ns, hold 0.197 ns at the worse of the slow and fast
       Liberty corners with a 5 % derate; 0 routing and antenna violations.
   * - C d_cosim outputs cutting an accepted analog step
     - medium
     - d_cosim ``delay=60n``, above the bench's 50 ns step cap; one bridge threshold at vdd/2,
       so a slow hit edge is never x (design notes, Benches).
     - Sign-off run, ``function_seq``: counts 5 and 0 for 8 and 2 fC against a 4 fC threshold,
       5 strobes each, 0 hit errors.
   * - D-A1 Mf's and Mpz's shot noise under-stated by the kit's model
     - high
     - The kit's pfet model gives a weak-inversion channel 60-73 % of its shot noise
       2q(I_f + I_r) = 2qI coth(V_SD/2U_T) over the corners. The noise bench adds the rest for Mf and for Mpz from a
       replica set to each device's operating point at the corner (``benches/wi_shot.ngs``), a
       generator that carries no DC and loads no node; the model bench counts the same.
     - ``tests/bench_test.sh`` (``make test``): Mf alone at a set bias, the bench's total
       1.000 of 2qI coth(V_SD/2U_T), a doubled generator 2.000 and one 10 % high 1.100 (both
       fail the 2 % check), 0.996 of 4kT g_ds at V_SD = 0.2 mV, a missing node fails. Sign-off run, ``noise``: 214.2 e- at tt (197.3 on the kit's count), 235.6
       at x_ff_highrc_hot (218.2).
   * - D-A1 the detector's generator 9 % high in power
     - low
     - ngspice 45 takes a resistor's ``temp=27`` as 327 K in noise. Every generator's resistor
       is scaled from its own noise measured at 1 MOhm (``benches/noise_gen.ngs``).
     - Sign-off run, ``noise`` at tt: detector 77.4 e-; the known
       answer of ``tests/bench_test.sh`` holds within 0.0001 %.
   * - D-A2 contributor ranking incomplete
     - medium
     - The post step (``benches/noise_post.py``) ranks every device and resistor: parallel
       units, a resistor's body and heads, an extracted device's fingers (named from the
       schematic by their nets) and each added generator with its device; it fails unless the
       parts add up in quadrature to the total within 0.1 %.
     - ``tests/bench_test.sh``: two known cases in both orders, and a garbled line, a missing
       device, a missing generator and a missing peak each fail. Sign-off run at tt: Mf 139.4,
       detector 77.4, M1 73.1, mca_csa_src's resistors (ranked together as the rest of that
       leaf) 54.1, R1 43.8, MSINK 39.1, MPL 33.9, R3 32.6, Mpz 30.7 e- (``noise_rank.txt``),
       the sum within 1.2e-10 % of the total.
   * - D-B ENC toward the 200 e- stretch
     - medium
     - Recorded attempts (design notes, Circuits): the fold sink widened and degenerated, the
       bias filters longer; the shaper's OTA loads degenerated, stage 2 at half the impedance,
       10 % of the gain in stage 1; the vref replica at 2:15 fed as the CSA's sink is, the vgf
       sink of 2 um units and I_sat set for the lowest seed. The stretch is not met and stands
       pending with its analysis.
     - Sign-off run, ``noise`` on the full count: 214.2 e- at tt (247.6 before this work) and
       at most 235.6 e- at x_ff_highrc_hot (281.3 before), 21 % under the 300 e- limit; power
       255.0 uW at tt.
   * - D-C the fold sink and the p source at the edge of saturation
     - high
     - MSINK ninety fingers on fifteen matched degeneration units, vcn 20 mV and vcp 50 mV
       lower; row ``csa_headroom`` (at least 50 mV of V_DS - V_DSAT for MSINK, MPL, MNC and
       MPC over two 20 fC charges and four strobe periods, the cascodes through bench-side
       replicas of the extracted core's devices).
     - Sign-off run, ``recovery`` (row ``csa_headroom``): 61.8 (ss_cold) to 79.0 mV
       over the eight corners (before: -0.6 mV at x_ff_1v7_hot); ``tests/bench_test.sh``: each
       replica's V_DSAT and current equal the device's own, and a replica with drain and source
       swapped fails. At the other five crossings
       (``benches/crossings.toml``, ``signoff sim ... recovery``, this design): 62.1 (x_sf) to
       90.0 mV (x_fs).
   * - D-D Cinj as drawn against the kit's unit
     - medium
     - Wiring adds the same share to Cinj and Cf, so the ratio row cannot see it. Row
       ``cinj_unit`` in the core's configuration (Cinj seen from in, every extracted coupling,
       against ``ca (3.4 + dw)^2`` at the corner, within 1 %); in's metal4 taken off Cinj's
       bottom-plate margin and a vss line between each unit's contact and strap.
     - Core sign-off (row ``cinj_unit``): 0.38, 0.32, 0.45 % at tt, ss_cold, ff_hot (+0.99 % at
       tt before); in to inj 0.069 fF (0.25 before). ``tests/bench_test.sh``: on a stand-in core
       with 0.25 fF from in to inj the bench prints +0.992 %, and 0.000 % with it on out.
   * - D-E1 a reset with en held high started a run
     - high
     - The en synchroniser resets high, so a run needs en seen low after reset.
     - Sign-off run, ``seq_bench``: the case passes (2 failures on the old RTL).
   * - D-E2 a re-enable after an abort fired on the opposite charge
     - high
     - A run's first strobe waits 160 clocks (16 us) of strobe-low.
     - Sign-off run, ``seq_bench``: the case passes and every strobe rise has at least 16.000
       us of strobe-low before it (0.300 us and 5 of 6 hits on the old RTL).
   * - D the operating point at ss_hot after the bias changes
     - high
     - The power-on pulse's source MPON biased from pbi, not from the filtered vbp whose bypass
       por itself closes: with vbp the operating point failed and fell back to a transient one
       with por still high (vgf 0.015 V, I_sat negative).
     - Sign-off run, ``pulse`` at ss_hot: vgf 0.47 V, I_sat 2.06 nA; no operating point of the
       run fell back to a transient one (the run logs).
   * - HR1 the high range's noise budget counted only Mf's growth
     - medium
     - Budget rewritten: noise made after the CSA counts four times in electrons. Row
       ``enc_high`` (at most 850 e-, 0.17 % of 80 fC) on the noise bench at ``rng = 1``, whose
       generator counts the four Mf units' shot noise in full.
     - Sign-off run, ``noise`` at ``rng = 1`` (row ``enc_high``): 452.9 (x_ss_lowrc_cold) to
       563.2 e- (x_ff_highrc_hot), 499.4 at tt.
   * - HR2 ``inj`` beside Cfx plates in the 7 x 7 array
     - high
     - Cfx at the diagonals and at (+-1, +-2), (+-2, +-1); ``inj`` leaves Cinj on metal 2 under
       the S Cf unit and two dummies, 3.93 um from the nearest Cfx plate, with only ``out`` and
       vss above it. Core row ``inj_coupling`` (C(inj, in + cfx) at most 0.25 fF).
     - Core sign-off (row ``inj_coupling``): 0.095 fF at tt, ss_cold and ff_hot (0.069 fF to
       in, 0.026 fF to cfx); sign-off run, ``injector`` (row ``injector_agreement``): +1.17 to
       +1.40 %, and at ``rng = 1`` (row ``injector_agreement_high``) +0.45 to +0.96 %.
   * - HR3 the high range peaks earlier than the normal range
     - medium
     - None yet. The high range's CSA rises about four times faster than the normal range's
       246 ns, around which the shaper is centred; together the ranges span more than the
       0.7-1.3 us window allows, so no centring fixes it. Stands in ``signoff/pending``
       (``range_peaking``); the same cause puts ``range_gain_ratio`` at 3.90-3.95, and below
       its floor at two crossings outside the sign-off corners once the vref replica's mend
       raised the high range's gain there by about 1.3 % (``range_gain_crossings``, pending).
     - Sign-off run, ``range_gain``: high-range peaking 0.663 (x_ss_lowrc_cold) to 1.190 us
       (x_ff_highrc_hot), 0.681 at ff_cold; row ``range_gain_ratio`` 3.900 (ff_hot) to 3.953
       (ss_hot) against 3.88-4.12. ``make crossings``: 3.846 at x_ff_1v7_hot and 3.876 at
       x_ss_lowrc_hot, not met; 3.902-3.945 at the other six.
   * - HR the range's own rows
     - high
     - Cfx of twelve units on ``cfx``, range gates cfx-out and cfx-in, three more Mf units on
       ``vgfx``, the ``mca_range`` leaf; rows ``charge_gain_high``, ``linearity_high``,
       ``csa_phase_margin_high``, ``rate_current_high``, ``range_settle``,
       ``function_high_range``.
     - Sign-off run: high-range gain 4.526-5.787 mV/fC (5.095 at tt); INL 0.026-0.157 % FS
       over 2-80 fC; phase margin at least 76.1 deg (ss_cold, 1 pF); range settling 7.0-13.3
       us; 0 missed or false hits at every corner; core sign-off ``cinj_cf_ratio_high``
       -0.43 to -0.59 %.
   * - HR the CSA loop's phase read past a whole turn
     - high
     - ``csa_loop`` printed 437 deg in the high range at 1 pF, which a lower limit passes: the
       crossover's phase is now wrapped into (-180, 180] before the margin is taken.
     - Sign-off run, ``csa_loop`` at ``rng = 1``: 76.1-94.4 deg; at ``rng = 0`` unchanged
       (99.5-122.5 deg).
   * - HR planted fault 5: the extra Mf units' gate on vdd in the high range
     - medium
     - ``tests/faults/range_mf_gate_off.patch``: both ``vgfx`` switches on ``rngn``, routed so
       in the drawn range cell. The rate bench sweeps both ranges to 20 nA, so the fault fails
       the row instead of voiding the run.
     - Sign-off run, the ``[[fault]]`` entry against ``spec:rate_current_high``: caught,
       0.95 (ss_cold) to 1.88 nA at all eight corners against at least 4.
   * - A1 Mf's margin over seeds at its lowest corner
     - medium
     - ``mf_isat_margin_mismatch`` ran at ss_cold and ss_hot only, "the slow corners", while the
       least nominal I_sat is at x_ff_highrc_cold. The row now runs 30 seeds there too, with its
       reason restated, and the bias's comments give the pulse bench's nominal figures.
     - Sign-off run, ``pulse`` over 30 seeds at ss_cold, ss_hot and x_ff_highrc_cold (row
       ``mf_isat_margin_mismatch``): at least 1.429 nA (x_ff_highrc_cold sample 24) against 1.3; nominal (row
       ``mf_isat_margin``) 1.784 nA at x_ff_highrc_cold and 1.836 at ss_cold.
   * - A2 the vref replica's sink at triode's edge
     - medium
     - MRS (two 4/2 fingers on 7.5 x 2 kOhm) kept 1.0 mV of V_DS - V_DSAT at ss_cold and moved
       vref three to four times as much as in for the same disturbance. It is now a true 2/15
       copy of the CSA's sink (twelve of its 4/2 fingers over two of its 25 um units, fed from
       a copy of MSD), and the headroom row reads it through a bench-side replica.
     - Sign-off run, ``recovery`` (row ``csa_headroom``): MRS at least 61.8 mV
       (ss_cold), the row's least 61.8 mV against 50; ``pulse``: vref - in -0.10 to +0.08 mV
       over the eight corners.
   * - A3 MPON and MSP in a model bin with a negative Pclm at ss
     - high
     - A plain ngspice run stopped with "Fatal: Pclm = -0.00102272 is not positive"; the
       sign-off runs hide the check. MSP is two 0.42/10 in series; MPON is one 0.42/10 with CPON
       doubled (a series stack of MPON left its middle node to leakage and the operating point
       failed). A test runs the channel's operating point without ``ng_nomodcheck`` at the five
       corners and must stop on a planted 0.42/20.
     - ``tests/bench_test.sh`` (``model_bins_physical_*``): no fatal line at tt, ss_cold, ss_hot,
       ff_cold and ff_hot; ``model_bins_catch_negative_pclm``: the planted device stops the run.
       Sign-off run, ``startup``: bias start-up at most 8.8 us, channel start-up at
       most 186.9 us.
   * - A4 Mf's and Mpz's full shot noise counted about 11 % high
     - medium
     - The replica took I_f at V_SD = 0.4 V, where DIBL and channel-length modulation add to
       it. The count is now 2qI coth(V_SD/2U_T) at each device's own operating point, the
       current's sign kept; within U_T/10 of V_SD = 0, where the current is too small to
       divide, I_f comes from the replica's conductance (a high-range run at ff_cold, where Mpz
       carries almost no net current, found that case). Known-answer tests: the exact count,
       one 10 % high and one twice as high (both must fail), and V_SD = 0.2 mV against 4kT g_ds.
     - ``tests/bench_test.sh``: ratio 1.000 to 2qI coth(V_SD/2U_T); 1.10 and 2.00 with the
       planted counts, both caught; 0.996 of 4kT g_ds at 0.2 mV. Sign-off run, ``noise``: ENC
       214.2 e- at tt and 235.6 (x_ff_highrc_hot) at worst (218.0 and 236.7 with the former count and
       the schematic leaves); the stretch stays pending.
   * - DW1 benches that build a block from its insides never see its layout
     - high
     - Every bench instantiates listed cells: ``startup.sp``, ``model_csa.sp``,
       ``model_shaper.sp`` and ``model_disc.sp`` wire ``mca_bias``, ``mca_injector``,
       ``mca_range``, ``mca_shaper``, ``mca_disc`` and the parent ``mca_csa``, whose children
       (``mca_csa_core``, ``mca_csa_src``) are listed. ``shaper_loop.sp`` still builds
       ``mca_shaper`` from its insides, which is right while the shaper is a schematic and
       stands with it in ``signoff/pending`` until it is drawn.
     - Run decks of the sign-off run read: ``startup`` at tt (``run.sp`` and ``cells.spice``), ``model`` at tt (its ``csa``, ``disc`` and ``channel`` decks and ``cells.spice``), ``shaper_loop`` and ``pulse`` at tt; no deck defines a drawn cell's insides, and in every ``cells.spice`` the six drawn leaves are extractions (Magic's numbered devices). Every channel run ends "Schematic of
       mca_shaper".
   * - DW3 probes of devices and inner nets break once a leaf is extracted
     - high
     - ``recovery.sp`` reads bench-side replicas of MSINK, MPL, MRS and both cascodes, their
       terminals copied from labelled nets; ``ns``, ``vsnf``, ``vsn``, ``vbpf`` are labelled in
       ``mca_csa_src``, and ``ns``, ``nbi``, ``pbi``, ``por``, ``xr``, ``rsf``, ``rsn`` in
       ``mca_bias``. The noise ranking names a drawn leaf's device where its terminal nets
       match the schematic's and ranks the rest under the leaf (test
       ``ranking_groups_drawn_leaf``); ``make noise-rank`` ranks every device on the schematics.
     - Sign-off run, ``recovery`` (row ``csa_headroom``): 61.8 (ss_cold) to 79.0 mV at the eight
       corners; ``noise`` at tt: the fold sink 39.1 and the p source 33.9 e- by name, the
       sources' other devices 54.1 e- as ``xch.xcsa.xsrc.leaf``.
   * - DW4 leaf rows on what layout moves
     - medium
     - Each drawn leaf has its own configuration with one row on the block alone, extracted:
       ``bias_startup_block``, ``fold_cap``, ``inj_settle`` (coupling from strobe and the
       controls into ``inj`` printed), ``disc_delay`` (hysteresis and the 2 mV delay printed),
       ``range_leak``.
     - Leaf sign-off runs (SIGNOFF PASS each): bias start-up 2.23 to 3.10 us (at most 20);
       ``fold`` 629.6 to 712.3 fF (at most 1120, what keeps the CSA's phase margin above 70 deg at 1 pF
       and ff_hot); ``inj`` settled in 1.89 to 6.35 ns (at most 50); ``hit`` 58.7 to 68.5 ns after 10 mV (at
       most 250); leakage into ``vgf`` 0.0005 to 0.072 pA (at most 200).
   * - DW5 area budgets under the kit's own device boxes
     - medium
     - Budgets of 20 000 um2 (bias), 18 000 (sources), 600 (injector), 2 000 (discriminator)
       and 600 (range).
     - Leaf sign-off runs, ``area_um2`` from LVS: bias 18 224, sources 15 223, injector 312.4, discriminator 1 360.7, range 71.6 um2 (the core 4 526).
   * - B planted faults 2 and 5 in leaves that are now drawn
     - high
     - A patch of a drawn leaf's schematic no longer reaches the simulation, which runs the
       extraction. Fault 2 now leaves one of the vgf replica's ten units working in the
       bias's layout and fault 5 routes ``rngn`` to the range switches' gate in the range's
       layout, each with ``build = "make layout"``; fault 2 changes the schematic to match, so
       that its extraction still passes signoff's check. The model bench now takes the CSA's
       swing from out's floor where ``in`` never leaves its level under the overload, which
       fault 2 caused.
     - Sign-off run, ``[[fault]]`` entries: fault 2 caught by ``spec:enc`` (334.0-476.1 e- at all eight corners against at most 300) and by ``spec:scan_enc`` (416.0 e- at tt); fault 5 caught by ``spec:rate_current_high`` (0.95-1.88 nA at all eight corners against at least 4).
   * - C the documents' figures and runs not kept in the project
     - low
     - Figures quoted from runs not kept in the project either got a committed design bench
       (``csa_cpz_held_tb``: Cpz's load held by an ideal buffer; ``ota_pair_noise_tb``: one
       OTA input device's noise) or were dropped, and the design notes say when their past
       figures were measured. The datasheet gives the largest leakage, ``in``'s DC level and
       ``vth``'s range; ``pulse`` prints ``in_dc_v`` and ``noise`` the noise at the
       discriminator's input.
     - Design benches ``csa_cpz_held_tb`` and ``ota_pair_noise_tb`` at tt, ss_cold and ff_hot;
       sign-off run, ``pulse`` and ``noise`` logs.
   * - B the drawn discriminator's 2 mV decision over its 200 ns budget
     - medium
     - On its first drawing the disc took 176.3-204.7 ns to a 2 mV overdrive (190.4 at tt
       against about 104 on the schematic), over the architecture's 200 ns at ss_hot. The
       second stage's output o2 carried 13.0 fF in an m4 column beside b; it is now one m2
       column of 4.2 fF, with M10 drawn over M8 and p2 local.
     - The disc's own sign-off run, ``disc_delay``: 126.5-148.7 ns after 2 mV (``delay_2mv_ns``)
       and 58.7-68.5 ns after 10 mV (row, at most 250) over the five corners, hysteresis
       5.65-7.80 mV, 1 360.7 um2.
   * - D datasheet: probe load, supply path, threshold drift
     - medium
     - Datasheet and channel netlist words only. A probe on ``shout`` loads ``shi``, ``vdd``
       reaches ``in``, and ``vth`` is set again after temperature or ``vdd`` changes.
     - None (no circuit changed).
