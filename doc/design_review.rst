Second review of the plan: cases that held
==========================================

The review read the plan and the specification without simulating. Each case below held for
the plan as written; what was run and changed is named with it. The project keeps each as a
row of its own configuration (``signoff/modchargeamp.toml``) or, for a part not built yet, as
a rule in the pending list.

1. Strobe and control coupling
------------------------------
The plan's 0.25 fF coupling budget counted only ``inj``'s small step. The strobe and the
injector's controls swing the full supply, so through 0.25 fF they would add 0.45 fC, nearly
half of a 1 fC test charge. The channel now carries a 5 aF estimate from ``strobe`` into
``in``; the injector bench runs 1 fC and 20 fC and the locked rows take the worse. The 1 fC
figure also stands alone as the row ``injector_low_charge`` (0.85-0.95 % over the corners).
The drawn core must keep these nets to 5 aF with grounded shielding: that rule is in the
pending list under ``layout``.

2. Threshold from ``vbl``
-------------------------
``vbl`` is the shaper's baseline reference, not its baseline: with 1 nA of leakage the idle
``shout`` sits 25-35 mV below it, more than a 1 fC threshold. The function bench shows that a
threshold set 20 mV below ``vbl`` leaves ``hit`` high with no charge at every corner. The
channel brings ``shout`` to a tester pin through 20 kOhm; the benches read the idle baseline
there with the leakage flowing and set ``vth`` from it; the datasheet gives the offset by
corner and the procedure.

3. Cinj from density alone
--------------------------
A tester knows the MIM density from the process-control capacitor, not the edge term. With
the typical edge term, Cinj of the 3.40 um unit is off by +5.6 % at the low density and
-5.1 % at the high one (the capacitor helper's figures; the review's +5.7 and -5.2 % are the
same effect). The helper now takes the edge term from the density, piecewise linear between
the kit's corners; the injector bench's post step and the datasheet use that function.

4. Discriminator at high thresholds
-----------------------------------
Positive charge moves ``shout`` down, so high thresholds put both comparator inputs low
(about 0.34 V at ss_cold for 16 fC). The discriminator's input pair is ``pfet_01v8_lvt``, which
works there. The function bench now tests a threshold near each end of the range at every
corner: 1 fC (0.5 fC must not hit, 2 fC must) and 16 fC (12 fC must not, 20 fC must), through
the injector and the detector: rows ``function_low_threshold`` and ``function_high_threshold``.

5. Mf's current margin at ss_cold
---------------------------------
Mf's saturation current follows exp((in - vref)/UT), and the nominal margin at ss_cold left no
room for mismatch: over 30 seeds at ss_cold the lowest I_sat was 1.227 nA, under 1.3 nA. The
``vgf`` replica's sink was shortened; the lowest of 30 seeds is now 1.389 nA, at about 7 e- of
ENC. Rows ``mf_isat_margin`` (every corner) and ``mf_isat_margin_mismatch`` (30 seeds at
ss_cold and ss_hot, 1 nA leakage).

6. Sequencer restart
--------------------
The plan did not say what starts a second run or clears ``hits`` and ``done``. The sequencer
is not built yet; its rule is in the pending list: a rising ``en`` clears ``hits`` and ``done``
and starts one run; both hold until the next rising ``en`` or reset; ``en`` falling mid-run
aborts the run, keeping the count so far with ``done`` low. Its bench must run two runs in a
row at two thresholds.
