#!/usr/bin/env python3
"""Draws the model's S-curves of make scan (build/scan/scan.csv) as doc/img/model_scurve.png.

Left: the fraction of pulses with a hit against the threshold's distance from each curve's
50 % point, in electrons (the scan's own gain), with the fitted probit curves. Right: the 50 %
points against the charge, and the line through them. Needs matplotlib.
Usage: PYTHON tools/scan_plot.py build/scan/scan.csv doc/img/model_scurve.png
"""
import csv
import sys
from collections import defaultdict
from statistics import NormalDist

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

QE_FC = 1.602176634e-4


def main(src, dst):
    print("scan_plot: reading " + src, flush=True)
    curves = defaultdict(list)
    info = {}
    with open(src) as f:
        for row in csv.DictReader(f):
            q = float(row["q_fc"])
            curves[q].append((float(row["vth_v"]), int(row["hits"]), int(row["pulses"])))
            info[q] = {k: float(row[k]) for k in ("mu_v", "sigma_v", "gain_mv_per_fc", "enc_e", "base_v", "trip_up_mv")}
    if not curves:
        sys.exit("scan_plot: no points in " + src)
    nd = NormalDist()
    fig, (ax, bx) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for q in sorted(curves):
        i = info[q]
        e_per_v = 1 / (i["gain_mv_per_fc"] * 1e-3) / QE_FC
        xs = [(v - i["mu_v"]) * e_per_v for v, _, _ in curves[q]]
        ys = [h / n for _, h, n in curves[q]]
        line, = ax.plot(xs, ys, "o", ms=3, label=f"{q:g} fC: {i['enc_e']:.0f} e-")
        fx = [xs[0] + (xs[-1] - xs[0]) * k / 200 for k in range(201)]
        ax.plot(fx, [nd.cdf(x / (i["sigma_v"] * e_per_v)) for x in fx], "-", lw=0.8, color=line.get_color())
    ax.set_xlabel("threshold from the 50 % point (e-)")
    ax.set_ylabel("pulses with a hit")
    ax.set_title("model S-curves, tt", fontsize=9)
    ax.legend(fontsize=7, loc="lower right")
    ax.grid(alpha=0.3)
    qs = sorted(curves)
    amp = [(info[q]["base_v"] + info[q]["trip_up_mv"] * 1e-3 - info[q]["mu_v"]) * 1e3 for q in qs]
    n = len(qs)
    mq, ma = sum(qs) / n, sum(amp) / n
    slope = sum((q - mq) * (a - ma) for q, a in zip(qs, amp)) / sum((q - mq) ** 2 for q in qs)
    bx.plot(qs, amp, "o", ms=4)
    bx.plot([0, max(qs)], [ma - slope * mq, ma + slope * (max(qs) - mq)], "-", lw=0.8)
    bx.set_xlabel("charge (fC)")
    bx.set_ylabel("pulse height at 50 % (mV)")
    bx.set_title(f"slope {slope:.2f} mV/fC", fontsize=9)
    bx.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(dst)
    print("scan_plot: wrote %s (%d charges, slope %.3f mV/fC)" % (dst, n, slope), flush=True)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: scan_plot.py SCAN_CSV PNG")
    main(sys.argv[1], sys.argv[2])
