"""Post step of the noise bench: the five largest contributors to the output noise.

Reads noise_parts.txt, which the deck writes from ngspice's integrated noise (noise2
plot, 'print all'), sums each device's generators, and prints each of the five largest
as its share of the ENC in electrons (the device's rms output noise over the peak of one
electron, from run.log). A device's name is printed with dots made underscores.
Fails (exit 1) when a file or figure is missing, so a run without them is never a pass.
"""
import os
import re
import sys

d = os.environ.get("SIGNOFF_DIR", ".")
parts_file = os.path.join(d, "noise_parts.txt")
log_file = os.path.join(d, "run.log")
try:
    parts = open(parts_file).read().splitlines()
    log = open(log_file).read()
except OSError as e:
    sys.exit(f"noise_post: {e}")
m = re.search(r"^noise_v_per_e = ([-+0-9.eE]+)", log, re.M)
if not m:
    sys.exit("noise_post: no noise_v_per_e in run.log")
v_per_e = float(m.group(1))
dev = {}
for line in parts:
    # onoise_total.m.xch.xcsa.xcore.xm1.msky130_fd_pr__pfet_01v8 = 1.2e-04 (a device's total);
    # its generators carry one more suffix (.id, .1overf, _thermal) and are not summed twice
    m = re.match(r"^onoise_total[._]([a-z]\.[^ ]+) = ([-+0-9.eE]+)$", line.strip())
    if not m:
        continue
    name, v = m.group(1), float(m.group(2))
    if re.search(r"\.(id|1overf|rg|rd|rs|ig[a-z]*)$|_thermal$|_1overf$", name):
        continue
    dev[name] = v
if not dev:
    sys.exit("noise_post: no device contributions in noise_parts.txt")
top = sorted(dev.items(), key=lambda kv: -kv[1])[:5]
for i, (name, v) in enumerate(top, 1):
    short = re.sub(r"\.m?sky130_fd_pr__\w+$", "", name)
    short = re.sub(r"[^A-Za-z0-9]+", "_", short).strip("_")
    print(f"noise_top{i}_{short}_e = {v / v_per_e:.4g}")
