#!/usr/bin/env python3
"""model bench: the real-number model on block runs, against the channel

Usage: benches/model.py (a command bench of signoff/modchargeamp.toml)
       benches/model.py --long RUN_DIR OUT_DIR        (make scan)
       benches/model.py --rate RUN_DIR OUT_DIR        (make rate)
       benches/model.py --agreement OUT_DIR RUN_DIR... (make agreement)
"""
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from statistics import NormalDist

ROOT = Path(__file__).resolve().parent.parent
QE_FC = 1.602176634e-4
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
FIG = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+|nan|inf)\s*$", re.M)
JOBS = 2             # ngspice runs at a time
RANGES = ("normal", "high")
PZ_UNITS = {"normal": 20.0, "high": 5.0}           # Cpz/Cf and Mpz/Mf: 80/4, 20/1; 80/16, 20/4
QTEST_FC = {"normal": 1.0, "high": 4.0}            # the CSA's test charge: a 10 mV step in both
PEAK_Q_FC = {"normal": [0.5, 1, 2, 5, 10, 20], "high": [2, 5, 8, 20, 40, 80]}
JUDGED_Q_FC = 5.0    # model_agreement's charge
SCAN_Q_FC = {"normal": 2.0, "high": 8.0}           # the scan's charge, a 40 mV pulse in both
SCAN_PULSES = 200    # per threshold
SCAN_STEPS = 17      # thresholds over +-4 expected sigma
LONG_Q_FC = [0.5, 1, 2, 5, 10, 20]
ENC_SPEC_E = 300     # the specification's ENC
GAIN_TYP = (19.6, 20.4)  # the typical gain's band, mV/fC
RATE_KHZ = [5, 10, 20, 50, 100, 200, 500, 1000, 2000]
RATE_PULSES = 1000   # per rate
RATE_SHORT = 0.9     # the count's limit: 10 % short


def fail(msg):
    print(f"model: {msg}", file=sys.stderr)
    sys.exit(1)


def run(cmd, cwd, log):
    with open(log, "w") as f:
        r = subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT)
    text = Path(log).read_text()
    if r.returncode != 0:
        fail(f"{' '.join(map(str, cmd))} failed ({log}):\n" + "\n".join(text.splitlines()[-15:]))
    return text


def label(q):
    return f"{q:g}".replace(".", "p")


def ngspice(name, deck, subs, need):
    """Runs one deck in its own folder; returns the figures in need, all finite."""
    d = Path(os.environ["SIGNOFF_DIR"]) / name
    d.mkdir(parents=True, exist_ok=True)
    text = (ROOT / "benches" / deck).read_text()
    for k, v in subs.items():
        text = text.replace(f"@{k}@", str(v))
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        fail(f"{name}: {deck} still holds {left[0]}")
    (d / "run.sp").write_text(text)
    (d / ".spiceinit").write_text(SPICEINIT)
    log = run(["ngspice", "-b", "run.sp"], d, d / "run.log")
    bad = re.findall(r"^.*(?:[Ee]rror|fatal|failed|could not|no such|aborted|timestep too small).*$", log, re.M)
    if bad:
        fail(f"{name}: ngspice reported: {bad[0]}")
    figs = {k: float(v) for k, v in FIG.findall(log)}
    for k in need:
        if k not in figs or not math.isfinite(figs[k]):
            fail(f"{name}: no finite {k} in {d / 'run.log'}")
    return figs, d


def pulse_lines(qs):
    """The channel deck's control lines for each test charge: peak and peaking time."""
    out = []
    for q in qs:
        n = label(q)
        out += [f"alter @iq[pulse] = [ 0 {q * 0.2e-6:.6g} 1u 1n 1n 4n 100u ]",
                "tran 1n 4u 0 5n",
                f"meas tran base_{n} avg v(xch.shi) from=0.7u to=0.99u",
                f"meas tran vpk_{n} min v(xch.shi) from=1u to=4u",
                f"let dsh_{n} = deriv(v(xch.shi))",
                f"meas tran tpk_{n} when dsh_{n}=0 cross=1 from=1.2u to=4u",
                f"let ch_peak_mv_q{n} = (base_{n} - vpk_{n})*1e3",
                f"let ch_peaking_us_q{n} = (tpk_{n} - 1.003u)*1e6",
                f'echo "ch_peak_mv_q{n} = $&ch_peak_mv_q{n}"',
                f'echo "ch_peaking_us_q{n} = $&ch_peaking_us_q{n}"']
    return "\n".join(out)


def csa_replay(d):
    """The CSA run's out over its first 6 us, as PWL pairs on continuation lines."""
    pts, last = [], -1.0
    for line in (d / "csa_out.txt").read_text().split("\n"):
        f = line.split()
        if len(f) != 2:
            continue
        t, v = float(f[0]), float(f[1])
        if t > 6e-6:
            break
        if t > last:
            pts.append(f"{t:.6e} {v:.7f}")
            last = t
    if len(pts) < 100 or last < 5.9e-6:
        fail(f"csa replay: {d / 'csa_out.txt'} holds {len(pts)} points to {last:.3g} s")
    return "\n+ " + "\n+ ".join(" ".join(pts[i:i + 6]) for i in range(0, len(pts), 6)) + "\n+ "


def block_runs(subs):
    """The block runs and the channel's in both ranges; returns the figures, keyed by range."""
    csa_need = ["csa_isat_na", "csa_limit_na", "csa_out_v", "csa_vref_v", "csa_ut_mv", "csa_step_mv",
                "csa_cf_ff", "csa_gain_mv_per_fc", "csa_tauf_us", "csa_limit_decay_na", "csa_rise_ns",
                "csa_swing_mv"]
    rng = {"normal": 0, "high": 1}
    p = {r: {} for r in RANGES}
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        # the CSA, then the shaper on its replayed output
        csa = dict(zip(RANGES, pool.map(lambda r: ngspice(
            f"csa_{r}", "model_csa.sp", dict(subs, RNG=rng[r], QTEST=QTEST_FC[r]), csa_need), RANGES)))
        for r in RANGES:
            p[r].update(csa[r][0])
        sh = dict(zip(RANGES, pool.map(lambda r: ngspice(
            f"shaper_{r}", "model_shaper.sp",
            dict(subs, DSTEP=f"{p[r]['csa_step_mv'] * 1e-3:.8g}", PWL=csa_replay(csa[r][1])),
            ["sh_base_v", "sh_gain", "sh_peaking_us"]), RANGES)))
        for r in RANGES:
            p[r].update(sh[r][0])

        # the discriminator at each baseline, and the channel
        jobs = [pool.submit(ngspice, f"disc_{r}", "model_disc.sp", dict(subs, CM=f"{p[r]['sh_base_v']:.6f}"),
                            ["trip_up_mv", "trip_dn_mv", "hyst_mv", "hit_rises", "hit_falls", "hit_start_v"])
                for r in RANGES]
        jobs += [pool.submit(ngspice, f"channel_{r}", "model_channel.sp",
                             dict(subs, RNG=rng[r], PULSES=pulse_lines(PEAK_Q_FC[r])),
                             ["ch_base_v", "enc_e", "enc_pad_e", "enc_probe_e"]
                             + [f"ch_{k}_q{label(q)}" for q in PEAK_Q_FC[r] for k in ("peak_mv", "peaking_us")])
                 for r in RANGES]
        for r, j in zip(RANGES + RANGES, jobs):
            p[r].update(j.result()[0])
    vdd = float(os.environ["SIGNOFF_VDD"])
    for r in RANGES:
        if p[r]["hit_rises"] != 1 or p[r]["hit_falls"] != 1 or p[r]["hit_start_v"] > vdd / 2:
            fail(f"disc_{r}: hit rose {p[r]['hit_rises']:g} and fell {p[r]['hit_falls']:g} times, "
                 f"started at {p[r]['hit_start_v']:.3g} V")
        p[r]["model_gain_mv_per_fc"] = p[r]["sh_gain"] / p[r]["csa_cf_ff"] * 1e3
    return p


def flat(p):
    """One dictionary, keys RANGE_NAME; the normal range also under its bare names for make scan."""
    out = {f"{r}_{k}": v for r in RANGES for k, v in p[r].items()}
    n = p["normal"]
    out.update(base_v=n["sh_base_v"], gain_mv_per_fc=n["model_gain_mv_per_fc"], enc_e=n["enc_e"],
               trip_up_mv=n["trip_up_mv"], trip_dn_mv=n["trip_dn_mv"], vbl_v=n["csa_vref_v"],
               ut_mv=n["csa_ut_mv"])
    return out


def model_params(p, seed=1, noise=True):
    """The model's parameter overrides, one a line, for model_params.vh."""
    vals = [("CINJ_FF", p["cunit_ff"]), ("UT_MV", p["ut_mv"]), ("VBL_V", p["vbl_v"]), ("SEED", seed)]
    for r, hi in (("normal", ""), ("high", "_HI")):
        vals += [(f"CF{hi}_FF", p[f"{r}_csa_cf_ff"]), (f"ISAT{hi}_NA", p[f"{r}_csa_isat_na"]),
                 (f"SWING{hi}_MV", p[f"{r}_csa_swing_mv"]), (f"PZ{hi}_RATIO", PZ_UNITS[r]),
                 (f"MPZ{hi}_RATIO", PZ_UNITS[r]), (f"SHAPER{hi}_GAIN", p[f"{r}_sh_gain"]),
                 (f"TAU{hi}_NS", p[f"{r}_sh_peaking_us"] * 1e3 / 2), (f"BASE{hi}_V", p[f"{r}_sh_base_v"]),
                 (f"ENC{hi}_E", p[f"{r}_enc_e"] if noise else 0.0),
                 (f"TRIP_UP{hi}_MV", p[f"{r}_trip_up_mv"]), (f"TRIP_DN{hi}_MV", p[f"{r}_trip_dn_mv"])]
    return ",\n".join(f"  .{k}({v:.8g})" for k, v in vals) + "\n"


def icarus(d, params_vh, runs, jobs=1):
    """Compiles the model and model_tb in folder d; runs vvp once per list of plusargs."""
    d.mkdir(parents=True, exist_ok=True)
    (d / "model_params.vh").write_text(params_vh)
    run(["iverilog", "-g2012", "-I", str(d), "-o", str(d / "sim"),
         str(ROOT / "rtl/mca_model.sv"), str(ROOT / "benches/model_tb.sv")], d, d / "iverilog.log")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda ia: run(["vvp", "-n", str(d / "sim")] + ia[1], d, d / f"vvp{ia[0]}.log"),
                             enumerate(runs)))


def figures(log, need, what):
    m = {k: float(v) for k, v in FIG.findall(log)}
    for k in need:
        if k not in m or not math.isfinite(m[k]):
            fail(f"{what}: the model printed no {k}")
    return m


def model_pulses(d, p, r):
    """The model's peak and peaking time at each of the range's test charges, noise off."""
    qs = PEAK_Q_FC[r]
    logs = icarus(d, model_params(p, noise=False),
                  [["+mode=0", f"+high={int(r == 'high')}", f"+q_fc={q}", f"+vdd={p['vdd']}"] for q in qs])
    res = {}
    for q, log in zip(qs, logs):
        m = figures(log, ["model_peak_mv", "model_peaking_us"], f"pulse {q} fC, {r} range")
        n = label(q)
        for k in (f"{r}_ch_peak_mv_q{n}", f"{r}_ch_peaking_us_q{n}"):
            if k not in p:
                fail(f"pulse {q} fC, {r} range: no channel figure {k}")
        ch_pk, ch_t = p[f"{r}_ch_peak_mv_q{n}"], p[f"{r}_ch_peaking_us_q{n}"]
        res[q] = dict(ch_peak_mv=ch_pk, model_peak_mv=m["model_peak_mv"], ch_peaking_us=ch_t,
                      model_peaking_us=m["model_peaking_us"],
                      peak_error_pct=(m["model_peak_mv"] / ch_pk - 1) * 100,
                      peaking_error_pct=(m["model_peaking_us"] / ch_t - 1) * 100)
    return res


def probit(points):
    """Maximum-likelihood fit of P(hit) = Phi((v - mu)/sigma) by IRLS; returns mu, sigma, their stderrs."""
    nd = NormalDist()
    # v as x = (v - vc)/vs over the scan, for a well-conditioned fit
    vc = sum(v for v, _, _ in points) / len(points)
    vs = (points[-1][0] - points[0][0]) / 2
    ks = [((v - vc) / vs, h, n) for v, h, n in points]
    fr = [(x, h / n) for x, h, n in ks]
    # start: the 50 % crossing by interpolation, a quarter of the scan for sigma
    x50 = next((x0 + (0.5 - f0) * (x1 - x0) / (f1 - f0) for (x0, f0), (x1, f1) in zip(fr, fr[1:])
                if f0 < 0.5 <= f1), None)
    if x50 is None:
        fail("scan: the S-curve does not cross 50 %")
    b1 = 4.0
    b0 = -x50 * b1
    for _ in range(100):
        sxx = sx = s1 = sxz = sz = 0.0
        for x, h, n in ks:
            eta = b0 + b1 * x
            p = min(max(nd.cdf(eta), 1e-12), 1 - 1e-12)
            ph = max(nd.pdf(eta), 1e-300)
            z = eta + (h / n - p) / ph
            w = n * ph * ph / (p * (1 - p))
            s1 += w; sx += w * x; sxx += w * x * x; sz += w * z; sxz += w * x * z
        det = s1 * sxx - sx * sx
        if not det > 0:
            fail("scan: the probit fit is singular")
        nb1 = (s1 * sxz - sx * sz) / det
        nb0 = (sz - nb1 * sx) / s1
        step = max(abs(nb1 - b1), abs(nb0 - b0))
        b0, b1 = nb0, nb1
        if step < 1e-10:
            break
    else:
        fail("scan: the probit fit did not converge")
    var_b1, var_b0, cov = s1 / det, sxx / det, -sx / det
    mu, sigma = -b0 / b1, 1 / b1
    # standard errors by the delta method, back in volts
    dmu = math.sqrt(max(var_b0 / b1**2 + b0**2 * var_b1 / b1**4 - 2 * b0 * cov / b1**3, 0))
    dsig = math.sqrt(var_b1) / b1**2
    return vc + vs * mu, vs * sigma, vs * dmu, vs * dsig


def scan(d, p, qs, r="normal", n_pulses=SCAN_PULSES, steps=SCAN_STEPS, jobs=1):
    """Threshold scans of the model in range r, one folder and noise seed per charge (seeds 1, 2, ...)."""
    base, gain = p[f"{r}_sh_base_v"], p[f"{r}_model_gain_mv_per_fc"]
    trip, enc_e = p[f"{r}_trip_up_mv"], p[f"{r}_enc_e"]

    def one(k):
        q = qs[k]
        centre = base - gain * 1e-3 * q + trip * 1e-3
        width = max(gain * 1e-3 * enc_e * QE_FC, 1e-4)
        args = ["+mode=1", f"+high={int(r == 'high')}", f"+q_fc={q}", f"+vth_lo={centre - 4 * width:.6f}",
                f"+vth_hi={centre + 4 * width:.6f}", f"+n_vth={steps}", f"+n_pulses={n_pulses}", f"+vdd={p['vdd']}"]
        log = icarus(d / f"{r}_q{label(q)}", model_params(p, k + 1), [args])[0]
        pts = [(float(v), int(h), int(n)) for v, h, n in re.findall(r"^scan (\S+) (\d+) (\d+)", log, re.M)]
        if len(pts) != steps:
            fail(f"scan at {q} fC: {len(pts)} of {steps} thresholds ran")
        mu, sigma, dmu, dsig = probit(pts)
        g = (base + trip * 1e-3 - mu) / q * 1e3
        enc = sigma / (g * 1e-3) / QE_FC
        return dict(q=q, seed=k + 1, pts=pts, mu=mu, sigma=sigma, gain=g, enc=enc,
                    enc_err=enc * dsig / sigma, gain_err=dmu / q * 1e3)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, range(len(qs))))


BLOCK_FIGURES = ["csa_isat_na", "csa_limit_na", "csa_limit_decay_na", "csa_cf_ff", "csa_gain_mv_per_fc",
                 "csa_tauf_us", "csa_rise_ns", "csa_swing_mv", "sh_gain", "sh_peaking_us", "sh_base_v",
                 "trip_up_mv", "trip_dn_mv", "hyst_mv", "enc_e", "model_gain_mv_per_fc", "ch_base_v"]


def bench():
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        if not os.environ.get(k):
            fail(f"{k} is not set")
    rng = os.environ.get("SIGNOFF_RNG", "0")
    try:
        judged = {0.0: "normal", 1.0: "high"}[float(rng)]
    except (ValueError, KeyError):
        fail(f"SIGNOFF_RNG is {rng}, not 0 or 1")
    sdir = Path(os.environ["SIGNOFF_DIR"])
    subs = dict(HEADER=os.environ["SIGNOFF_HEADER"], NETLIST=os.environ["SIGNOFF_NETLIST"], ROOT=ROOT)

    # block runs, both ranges
    blocks = block_runs(subs)
    p = flat(blocks)
    p.update(temp=float(os.environ["SIGNOFF_TEMP"]), vdd=float(os.environ["SIGNOFF_VDD"]),
             cunit_ff=blocks["normal"]["cunit_ff"])
    for r in RANGES:
        for k in BLOCK_FIGURES:
            print(f"{r}_{k} = {p[f'{r}_{k}']:.6g}")

    # the model's peaks against the channel's, noise off
    for r in RANGES:
        for q, m in model_pulses(sdir / f"pulse_{r}", p, r).items():
            for k, v in m.items():
                p[f"{r}_{k}_q{label(q)}"] = v
            print(f"{r}_peak_error_pct_q{label(q)} = {m['peak_error_pct']:.6g}")
            print(f"{r}_peaking_error_pct_q{label(q)} = {m['peaking_error_pct']:.6g}")
    n = label(JUDGED_Q_FC)
    print(f"peak5_mv = {p[f'{judged}_ch_peak_mv_q{n}']:.6g}")
    print(f"model_peak5_mv = {p[f'{judged}_model_peak_mv_q{n}']:.6g}")
    print(f"peaking5_us = {p[f'{judged}_ch_peaking_us_q{n}']:.6g}")
    print(f"model_peaking5_us = {p[f'{judged}_model_peaking_us_q{n}']:.6g}")
    print(f"peak_error_pct = {p[f'{judged}_peak_error_pct_q{n}']:.6g}")
    (sdir / "params.txt").write_text("".join(f"{k} = {v!r}\n" for k, v in p.items()))

    # threshold scan in the judged range
    s = scan(sdir / "scan", p, [SCAN_Q_FC[judged]], judged)[0]
    (sdir / "scan.csv").write_text("vth_v,hits,pulses\n" + "".join(f"{v},{h},{n}\n" for v, h, n in s["pts"]))
    print(f"scan_vth50_v = {s['mu']:.6g}")
    print(f"scan_gain_mv_per_fc = {s['gain']:.6g}")
    print(f"scan_enc_e = {s['enc']:.6g}")
    print(f"scan_enc_stderr_e = {s['enc_err']:.3g}")


def read_params(run_dir):
    p = {}
    path = Path(run_dir) / "params.txt"
    if not path.is_file():
        fail(f"no {path}: run the model bench first")
    for line in path.read_text().splitlines():
        k, sep, v = line.partition(" = ")
        try:
            p[k] = float(v)
        except ValueError:
            fail(f"{path}: unparsed line {line!r}")
    return p


def long_scan(run_dir, out):
    """make scan: 0.5-20 fC with the parameters of a model bench run (its params.txt)."""
    p = read_params(run_dir)
    out = Path(out).resolve()
    res = scan(out / "icarus", p, LONG_Q_FC, jobs=int(os.environ.get("SCAN_JOBS", "1")))
    with open(out / "scan.csv", "w") as f:
        f.write("q_fc,vth_v,hits,pulses,mu_v,sigma_v,gain_mv_per_fc,enc_e,base_v,trip_up_mv\n")
        for r in res:
            for v, h, n in r["pts"]:
                f.write(f"{r['q']},{v},{h},{n},{r['mu']},{r['sigma']},{r['gain']},{r['enc']},"
                        f"{p['base_v']},{p['trip_up_mv']}\n")
    lines = ["| Charge (fC) | 50 % point below the baseline (mV) | Gain (mV/fC) | Width (e- rms) | Pass |",
             "|---|---|---|---|---|"]
    for r in res:
        ok = r["enc"] <= ENC_SPEC_E and GAIN_TYP[0] <= r["gain"] <= GAIN_TYP[1]
        lines.append(f"| {r['q']:g} | {(p['base_v'] - r['mu']) * 1e3:.2f} | {r['gain']:.3f} +- {r['gain_err']:.3f} "
                     f"| {r['enc']:.1f} +- {r['enc_err']:.1f} | {'pass' if ok else 'FAIL'} |")
    qs = [r["q"] for r in res]
    mus = [(p["base_v"] + p["trip_up_mv"] * 1e-3 - r["mu"]) * 1e3 for r in res]
    n = len(qs)
    mq, mm = sum(qs) / n, sum(mus) / n
    slope = sum((q - mq) * (m - mm) for q, m in zip(qs, mus)) / sum((q - mq) ** 2 for q in qs)
    inl = max(abs(m - (mm + slope * (q - mq))) for q, m in zip(qs, mus)) / (slope * max(qs)) * 100
    lines += ["", f"Gain from the slope of the 50 % points over 0.5-20 fC: {slope:.3f} mV/fC; largest "
              f"deviation from that line {inl:.3f} % of full scale (20 fC).",
              f"Pass: width at most {ENC_SPEC_E} e- rms (the specification's ENC) and gain within "
              f"{GAIN_TYP[0]}-{GAIN_TYP[1]} mV/fC (the typical band). Model parameters from {run_dir}: "
              f"gain {p['gain_mv_per_fc']:.4g} mV/fC, ENC {p['enc_e']:.4g} e-, trip points "
              f"{p['trip_up_mv']:.3g} / {p['trip_dn_mv']:.3g} mV; {SCAN_PULSES} pulses at each of "
              f"{SCAN_STEPS} thresholds, noise seeds 1 to {len(res)} in the order of the charges."]
    (out / "scan_table.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if all(r["enc"] <= ENC_SPEC_E and GAIN_TYP[0] <= r["gain"] <= GAIN_TYP[1] for r in res) else 1


def short_rate(rates, hits, pulses):
    """The rate where hits first fall RATE_SHORT of pulses, between two rates on a log scale."""
    ratios = [h / pulses for h in hits]
    for k, f in enumerate(ratios):
        if f < RATE_SHORT:
            if k == 0:
                return None
            f0, r0, r1 = ratios[k - 1], rates[k - 1], rates[k]
            return r0 * (r1 / r0) ** ((f0 - RATE_SHORT) / (f0 - f))
    return None


def rate(run_dir, out):
    """make rate: hit counts of Poisson charges against rate, each range, the parameters of a run."""
    p = read_params(run_dir)
    out = Path(out).resolve()
    res = {}
    for i, r in enumerate(RANGES):
        q = SCAN_Q_FC[r]
        base, gain = p[f"{r}_sh_base_v"], p[f"{r}_model_gain_mv_per_fc"]
        vth = base - gain * 1e-3 * q / 2
        runs = [["+mode=2", f"+high={i}", f"+q_fc={q}", f"+rate_khz={f}", f"+n_pulses={RATE_PULSES}",
                 f"+vth={vth:.6f}", f"+arrival_seed={100 * i + k + 1}", f"+vdd={p['vdd']}"]
                for k, f in enumerate(RATE_KHZ)]
        logs = icarus(out / r, model_params(p, 1), runs, jobs=JOBS)
        counts = [figures(log, ["rate_pulses", "rate_hits", "rate_clipped"], f"rate {f} kHz, {r} range")
                  for f, log in zip(RATE_KHZ, logs)]
        hits = [int(c["rate_hits"]) for c in counts]
        clipped = [int(c["rate_clipped"]) for c in counts]
        limit_khz = p[f"{r}_csa_limit_na"] / q * 1e3     # nA / fC = MHz
        res[r] = dict(q=q, vth=vth, hits=hits, clipped=clipped, limit_khz=limit_khz,
                      short_khz=short_rate(RATE_KHZ, hits, RATE_PULSES))
        for f, h, c in zip(RATE_KHZ, hits, clipped):
            print(f"{r} {q:g} fC at {f} kHz: {h} hits of {RATE_PULSES}, {c} steps cut at the swing")
    lines = ["| Rate (kHz) | Normal range, 2 fC: hits | Cut at the swing | High range, 8 fC: hits | Cut at the swing |",
             "|---|---|---|---|---|"]
    n, h = res["normal"], res["high"]
    for k, f in enumerate(RATE_KHZ):
        lines.append(f"| {f:g} | {n['hits'][k]} | {n['clipped'][k]} | {h['hits'][k]} | {h['clipped'][k]} |")
    lines.append("")
    for r in RANGES:
        x = res[r]
        short = f"{x['short_khz']:.0f} kHz" if x["short_khz"] else "not reached"
        lines.append(f"{r.capitalize()} range: the count falls {100 - RATE_SHORT * 100:.0f} % short at {short}; "
                     f"Mf's limit n I_sat - I_leak = {p[f'{r}_csa_limit_na']:.3g} nA carries {x['q']:g} fC "
                     f"pulses up to {x['limit_khz']:.0f} kHz.")
    lines.append(f"{RATE_PULSES} pulses at each rate, Poisson arrival seeds 1-{len(RATE_KHZ)} (normal) and "
                 f"101-{100 + len(RATE_KHZ)} (high), noise seed 1; threshold at half the pulse. Model "
                 f"parameters from {run_dir}.")
    (out / "rate_table.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    missing = [r for r in RANGES if res[r]["short_khz"] is None]
    if missing:
        fail(f"rate: the count never fell {100 - RATE_SHORT * 100:.0f} % short in the {missing[0]} range")
    return 0


def agreement(out, run_dirs):
    """make agreement: the model's peaks and peaking times against the channel's, runs of several corners."""
    lines = ["| Corner | Range | Charge (fC) | Channel peak (mV) | Model peak (mV) | Error (%) "
             "| Channel peaking (us) | Model peaking (us) | Error (%) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for d in run_dirs:
        p = read_params(d)
        corner = Path(d).name
        for r in RANGES:
            qs = PEAK_Q_FC[r] if corner == "tt" else [JUDGED_Q_FC]
            for q in qs:
                n = label(q)
                keys = [f"{r}_{k}_q{n}" for k in ("ch_peak_mv", "model_peak_mv", "peak_error_pct",
                                                  "ch_peaking_us", "model_peaking_us", "peaking_error_pct")]
                for k in keys:
                    if k not in p:
                        fail(f"agreement: no {k} in {d}/params.txt")
                v = [p[k] for k in keys]
                lines.append(f"| {corner} | {r} | {q:g} | {v[0]:.2f} | {v[1]:.2f} | {v[2]:+.2f} | {v[3]:.3f} "
                             f"| {v[4]:.3f} | {v[5]:+.2f} |")
    lines += ["", "Model parameters from the block runs of each corner's model bench: " +
              ", ".join(str(d) for d in run_dirs) + "."]
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "agreement_table.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "--long":
        sys.exit(long_scan(sys.argv[2], sys.argv[3]))
    if len(sys.argv) == 4 and sys.argv[1] == "--rate":
        sys.exit(rate(sys.argv[2], sys.argv[3]))
    if len(sys.argv) >= 4 and sys.argv[1] == "--agreement":
        sys.exit(agreement(sys.argv[2], sys.argv[3:]))
    if len(sys.argv) != 1:
        fail("usage: benches/model.py (as a command bench) | --long RUN_DIR OUT_DIR | --rate RUN_DIR OUT_DIR"
             " | --agreement OUT_DIR RUN_DIR...")
    bench()
