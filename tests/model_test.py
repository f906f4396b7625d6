#!/usr/bin/env python3
"""Tests of the model bench's own measurements (benches/model.py, benches/model_tb.sv).

Usage: python3 tests/model_test.py WORK_DIR
"""
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

CASE = ROOT / "tests/cases/model_known"
passed = failed = 0


def check(name, ok):
    global passed, failed
    print(("PASS " if ok else "FAIL ") + name)
    if ok:
        passed += 1
    else:
        failed += 1


def refuses(call):
    """True when call stops with a non-zero exit, as the bench does on a bad input."""
    try:
        call()
    except SystemExit as e:
        return e.code not in (0, None)
    return False


def main():
    work = Path(sys.argv[1]).resolve()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    p = model.read_params(CASE)

    # peaks and peaking times of a model with round parameters: Q/Cf x gain at 2 tau
    print("== the model's peak and peaking time, known answer (tests/cases/model_known)")
    for r in model.RANGES:
        res = model.model_pulses(work / f"pulse_{r}", p, r)
        for q, m in res.items():
            print(f"{r} {q:g} fC: {m['model_peak_mv']:.4f} mV at {m['model_peaking_us']:.4f} us, "
                  f"expected {m['ch_peak_mv']:.4f} mV at {m['ch_peaking_us']:.4f} us")
        check(f"pulse_known_peak_{r}", all(abs(m["peak_error_pct"]) < 0.05 for m in res.values()))
        check(f"pulse_known_peaking_{r}", all(abs(m["peaking_error_pct"]) < 0.2 for m in res.values()))

    # the same with the range's gain halved: the error must show it
    half = dict(p, normal_sh_gain=p["normal_sh_gain"] / 2)
    res = model.model_pulses(work / "pulse_half", half, "normal")
    check("pulse_catches_half_gain", all(abs(m["peak_error_pct"] + 50) < 0.05 for m in res.values()))

    # hit counts: a slow train is counted in full; far above Mf's limit, charges are cut at the swing
    print("== hit counts and the swing (mode 2)")
    logs = model.icarus(work / "rate", model.model_params(p, 1), [
        ["+mode=2", "+high=0", "+q_fc=2", "+rate_khz=2", "+n_pulses=10", "+vth=0.78", "+arrival_seed=1", "+vdd=1.8"],
        ["+mode=2", "+high=0", "+q_fc=2", "+rate_khz=5000", "+n_pulses=400", "+vth=0.78", "+arrival_seed=1",
         "+vdd=1.8"]], jobs=2)
    slow, fast = (model.figures(log, ["rate_hits", "rate_clipped"], "rate test") for log in logs)
    print(f"2 kHz: {slow['rate_hits']:g} hits of 10, {slow['rate_clipped']:g} cut; "
          f"5 MHz: {fast['rate_hits']:g} hits of 400, {fast['rate_clipped']:g} cut")
    check("rate_slow_counts_all", slow["rate_hits"] == 10 and slow["rate_clipped"] == 0)
    check("rate_fast_cuts_at_swing", fast["rate_clipped"] > 100 and fast["rate_hits"] < 200)

    # the rate where counts fall 10 % short, interpolated on a log scale
    print("== the 10 % short rate")
    f = model.short_rate([10, 20, 40], [1000, 950, 850], 1000)
    check("short_rate_known", f is not None and abs(f - 20 * 2 ** 0.5) < 1e-9)
    f = model.short_rate([10, 20, 40, 80], [1000, 850, 950, 800], 1000)
    check("short_rate_first_crossing", f is not None and abs(f - 10 * 2 ** (1 / 1.5)) < 1e-9)
    check("short_rate_never", model.short_rate([10, 20], [1000, 990], 1000) is None)
    check("short_rate_at_first_rate", model.short_rate([10, 20], [800, 700], 1000) is None)

    # params.txt: a garbled line, a missing file, a missing figure
    print("== bad inputs")
    bad = work / "garbled"
    bad.mkdir()
    (bad / "params.txt").write_text((CASE / "params.txt").read_text().replace("vdd = 1.8", "vdd = 1.8O"))
    check("params_refuses_garbled_line", refuses(lambda: model.read_params(bad)))
    check("params_refuses_missing_file", refuses(lambda: model.read_params(work / "none")))
    # the agreement table of a run whose model results are known; then without one figure
    full = dict(p)
    for r in model.RANGES:
        for q, m in model.model_pulses(work / f"table_{r}", p, r).items():
            full.update({f"{r}_{k}_q{model.label(q)}": v for k, v in m.items()})
    for name, drop in (("tt", None), ("short", "normal_model_peak_mv_q5 ")):
        d = work / name / "tt"
        d.mkdir(parents=True)
        (d / "params.txt").write_text("".join(f"{k} = {v!r}\n" for k, v in full.items()
                                              if drop is None or not f"{k} = ".startswith(drop)))
    model.agreement(work / "agreement", [work / "tt" / "tt"])
    table = (work / "agreement" / "agreement_table.md").read_text()
    check("agreement_known_table", "| tt | normal | 5 | 100.00 | 100.00 | +0.00 | 1.000 | 1.000 |" in table
          and "| tt | high | 80 | 400.00 | 400.00 | +0.00 | 0.900 | 0.900 |" in table)
    check("agreement_refuses_missing_figure",
          refuses(lambda: model.agreement(work / "agreement_short", [work / "short" / "tt"])))
    check("pulse_refuses_missing_figure", refuses(lambda: model.model_pulses(
        work / "pulse_missing", {k: v for k, v in p.items() if k != "normal_ch_peak_mv_q5"}, "normal")))

    print(f"{passed} passed, {failed} failed")
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
