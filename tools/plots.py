#!/usr/bin/env python3
"""Plots of the README and the datasheet."""
import os
import shutil
import subprocess
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN = os.path.join(ROOT, "build", "signoff", "modchargeamp", "spec")
OUT = os.path.join(ROOT, "build", "plots")
IMG = os.path.join(ROOT, "doc", "img")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
# make curves also runs the crossings kept as corners of the sign-off
CURVE_CORNERS = CORNERS + ["x_ss_lowrc_cold", "x_ff_highrc_cold", "x_ff_highrc_hot"]
CURVES = os.environ.get("CURVES_DIR") or os.path.join(ROOT, "build", "curves")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"


def fail(msg):
    sys.stderr.write("plots: " + msg + "\n")
    sys.exit(1)


def progress(msg):
    print("plots: " + msg, flush=True)


def rerun(bench, corner, vectors):
    """Runs the sign-off deck of BENCH at CORNER again, writing VECTORS; returns columns."""
    progress("running %s at %s again" % (bench, corner))
    src = os.path.join(RUN, bench, corner)
    if not os.path.exists(os.path.join(src, "run.sp")):
        fail("no %s/run.sp: run 'make signoff' first" % src)
    d = os.path.join(OUT, bench, corner)
    shutil.rmtree(d, ignore_errors=True)
    shutil.copytree(src, d)
    with open(os.path.join(d, ".spiceinit"), "w") as fh:
        fh.write(SPICEINIT)
    deck = open(os.path.join(d, "run.sp")).read()
    i = deck.rfind(".endc")
    if i < 0:
        fail("no .endc in %s/run.sp" % src)
    line = "set wr_singlescale\nwrdata wave.txt " + " ".join(vectors) + "\n"
    open(os.path.join(d, "run.sp"), "w").write(deck[:i] + line + deck[i:])
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=d, capture_output=True, text=True)
    if r.returncode != 0 or not os.path.exists(os.path.join(d, "wave.txt")):
        fail("ngspice failed on %s at %s:\n%s" % (bench, corner, r.stdout[-2000:] + r.stderr[-2000:]))
    cols = [[] for _ in range(len(vectors) + 1)]
    for row in open(os.path.join(d, "wave.txt")):
        f = row.split()
        try:
            vals = [float(x) for x in f]
        except ValueError:
            continue
        if len(vals) == len(cols):
            for c, v in zip(cols, vals):
                c.append(v)
    if not cols[0]:
        fail("no data in %s/wave.txt" % d)
    return cols


def finish(fig, ax, title, name, legend_loc="best"):
    """Title, grid and legend of a one-axis plot, saved as doc/img/NAME."""
    ax.set_title(title, fontsize=10)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, loc=legend_loc)
    fig.tight_layout()
    fig.savefig(os.path.join(IMG, name))
    progress("wrote doc/img/" + name)


def pulse_corners():
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for c in CORNERS:
        t, shi = rerun("pulse", c, ["v(xch.shi)"])
        base = [s for tt, s in zip(t, shi) if 0.7e-6 <= tt < 0.99e-6]
        b = sum(base) / len(base)
        ax.plot([(x - 1e-6) * 1e6 for x in t], [(b - s) * 1e3 for s in shi], label=c)
    ax.set_xlim(-0.5, 3)
    ax.set_xlabel("time after the charge (us)")
    ax.set_ylabel("baseline - shaper output (mV)")
    finish(fig, ax, "1 fC from the detector model, whole channel (six leaves extracted)", "pulse_corners.png")


def recovery():
    t, out, shi = rerun("recovery", "ss_cold", ["v(xch.out)", "v(xch.shi)"])
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    us = [x * 1e6 for x in t]
    ax.plot(us, out, label="CSA output (out)")
    ax.plot(us, shi, label="shaper output (shi)")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("V")
    finish(fig, ax, "ss_cold: 20 fC at 5 and 105 us, then four strobe periods (six leaves extracted)",
           "recovery_ss_cold.png", "lower right")


def printed(path, prefix):
    """name -> value of the "name = value" lines of a run log whose name starts with prefix."""
    out = {}
    if not os.path.exists(path):
        fail("no %s: run 'make signoff' first" % path)
    for line in open(path):
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip().startswith(prefix):
            try:
                out[parts[0].strip()] = float(parts[1].split()[0])
            except (ValueError, IndexError):
                fail("unparsed line in %s: %s" % (path, line.strip()))
    return out


LIN_Q = [("0p5", 0.5), ("1", 1), ("2", 2), ("5", 5), ("10", 10), ("20", 20)]


def linearity():
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(7.6, 3.4), dpi=100)
    for c in CORNERS:
        log = os.path.join(RUN, "linearity", c, "run.log")
        pk, dv = printed(log, "peak_mv_q"), printed(log, "dev_pct_q")
        if len(pk) != len(LIN_Q) or len(dv) != len(LIN_Q):
            fail("%s lacks the six peaks or deviations" % log)
        q = [x for _, x in LIN_Q]
        a1.plot(q, [pk["peak_mv_q" + n] for n, _ in LIN_Q], "o-", ms=3, label=c)
        a2.plot(q, [dv["dev_pct_q" + n] for n, _ in LIN_Q], "o-", ms=3, label=c)
    a1.set_xlabel("charge (fC)")
    a1.set_ylabel("shaper peak (mV)")
    a2.set_xlabel("charge (fC)")
    a2.set_ylabel("deviation from the line (% of full scale)")
    a2.axhline(1, color="r", lw=0.8)
    a2.axhline(-1, color="r", lw=0.8)
    a2.set_ylim(-1.2, 1.2)
    for a in (a1, a2):
        a.grid(alpha=0.3)
    a1.legend(fontsize=7)
    fig.suptitle("Linearity, 0.5-20 fC from the detector model (sign-off run, six leaves extracted)", fontsize=10)
    fig.tight_layout()
    fig.savefig(os.path.join(IMG, "linearity.png"))
    progress("wrote doc/img/linearity.png")


def enc_cdet():
    import re
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for c in CURVE_CORNERS:
        log = os.path.join(CURVES, "enc_cdet_%s.log" % c)
        if not os.path.exists(log):
            fail("no %s: run 'make curves' first" % log)
        pts = []
        for line in open(log):
            m = re.match(r"noise %s cdet=([0-9.]+)p: .*\benc_e=([0-9.eE+-]+)" % c, line)
            if m:
                pts.append((float(m.group(1)), float(m.group(2))))
        if not pts:
            fail("no enc_e in %s" % log)
        if len(pts) != 5:
            fail("%s has %d of the five capacitances" % (log, len(pts)))
        pts.sort()
        style = "o--" if c.startswith("x_") else "o-"
        ax.plot([p[0] for p in pts], [p[1] for p in pts], style, ms=3, label=c)
        progress("read %s: %.1f e- at 1 pF to %.1f e- at 5 pF" % (c, pts[0][1], pts[-1][1]))
    ax.axhline(300, color="r", lw=0.8, label="limit at 2 pF")
    ax.axvline(2, color="k", lw=0.5, ls=":")
    ax.set_xlabel("detector capacitance (pF), 1 nA leakage")
    ax.set_ylabel("ENC (e- rms, from .noise: an estimate)")
    finish(fig, ax, "ENC against detector capacitance, whole channel (make curves)", "enc_cdet.png")


if __name__ == "__main__":
    os.makedirs(IMG, exist_ok=True)
    pulse_corners()
    recovery()
    linearity()
    enc_cdet()
