#!/usr/bin/env bash
# Runs one design bench of benches/blocks/ at one corner, in its own folder
# build/blocks/BENCH/CORNER, with the kit header of tools/kit_header.sh as kit.spice and
# the same ngspice settings as the sign-off runs (one thread, HSPICE-compatible parsing).
# Usage: tools/run_block.sh BENCH CORNER [SEED]   (BENCH: a file name in benches/blocks without .sp;
# SEED switches the kit's mismatch on, drawn from that seed; the folder is then CORNER_sSEED)
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
b=${1:?usage: tools/run_block.sh BENCH CORNER [SEED]}; c=${2:-tt}; seed=${3:-}
deck=$root/benches/blocks/$b.sp
[ -f "$deck" ] || { echo "run_block: no bench $deck" >&2; exit 2; }
d=$root/build/blocks/$b/$c${seed:+_s$seed}; mkdir -p "$d"
"$root/tools/kit_header.sh" "$c" $seed > "$d/kit.spice"
cat > "$d/.spiceinit" <<INIT
set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set numdgt=10
setcs sourcepath = ( \$sourcepath '$root' '$d' )
INIT
cp "$deck" "$d/run.sp"
cd "$d"
ngspice -b run.sp > run.log 2>&1 || { tail -20 run.log >&2; echo "run_block: ngspice failed on $b at $c" >&2; exit 1; }
if grep -qiE '^(error|.*fatal)|could not find|no such|aborted|timestep too small' run.log; then
  grep -iE '^(error|.*fatal)|could not find|no such|aborted|timestep too small' run.log | head -5 >&2
  echo "run_block: $b at $c: ngspice reported an error" >&2; exit 1
fi
grep -E '^[A-Za-z_][A-Za-z0-9_]* *= *[-+0-9.eE]+' run.log | sed "s/^/$b $c${seed:+ seed $seed}: /"
