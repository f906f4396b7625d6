#!/usr/bin/env bash
# mca_csa_core's extraction for sign-off
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
: "${PDK_ROOT:?PDK_ROOT is not set}"
kit=$PDK_ROOT/sky130A/libs.tech/magic
gds=$root/build/layout/mca_csa_core.gds
out=$root/build/pex
fail() { echo "extract_core: $*" >&2; exit 1; }
[ -s "$gds" ] || fail "no $gds (run make layout first)"
[ -f "$kit/sky130A.tech" ] && [ -f "$kit/sky130A.magicrc" ] || fail "no sky130A Magic tech under $kit"
rm -rf "$out"; mkdir -p "$out"

# the tech copy: the plane order block must be found exactly as the kit has it
python3 - "$kit/sky130A.tech" "$out/sky130A.tech" <<'PY'
import re, sys
src, dst = sys.argv[1], sys.argv[2]
s = open(src).read()
old = re.compile(r" planeorder metal3\s+6\n planeorder metal4\s+7\n planeorder metal5\s+8\n"
                 r" planeorder metali\s+9\n planeorder block\s+10\n planeorder comment\s+11\n"
                 r" planeorder cap1\s+12\n planeorder cap2\s+13\n")
new = (" planeorder metal3 6\n planeorder cap1 7\n planeorder metal4 8\n planeorder cap2 9\n"
       " planeorder metal5 10\n planeorder metali 11\n planeorder block 12\n planeorder comment 13\n")
s, n = old.subn(new, s)
if n != 1:
    sys.exit("extract_core: the kit's plane order was found %d times, expected once" % n)
open(dst, "w").write(s)
PY
sed "s#^tech load .*sky130A.tech#tech load $out/sky130A.tech#" "$kit/sky130A.magicrc" > "$out/sky130A.magicrc"
grep -q "^tech load $out/sky130A.tech" "$out/sky130A.magicrc" || fail "could not point the magicrc at the tech copy"

cat > "$out/extract.tcl" <<TCL
crashbackups stop
if {[catch {
drc off
gds read $gds
load mca_csa_core
select top cell
flatten mca_csa_core_flat
load mca_csa_core_flat
select top cell
port makeall
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o flat.spice
} problem]} { puts "Error: \$problem"; exit 1 } else { puts "SCRIPT FINISHED" }
quit -noprompt
TCL
(cd "$out" && magic -dnull -noconsole -rcfile "$out/sky130A.magicrc" extract.tcl < /dev/null > extract.log 2>&1) \
  || { tail -20 "$out/extract.log" >&2; fail "Magic failed"; }
grep -q "SCRIPT FINISHED" "$out/extract.log" || { tail -20 "$out/extract.log" >&2; fail "Magic did not finish"; }
[ -s "$out/flat.spice" ] || fail "no flat.spice"

# the schematic's port order; the extraction's ports must be the same names
ports=$(sed -n 's/^\.subckt mca_csa_core //p' "$root/spice/mca_csa_core.spice")
[ -n "$ports" ] || fail "no .subckt mca_csa_core in spice/mca_csa_core.spice"
python3 - "$out/flat.spice" "$out/mca_csa_core.spice" "$ports" <<'PY'
import sys
src, dst, ports = sys.argv[1], sys.argv[2], sys.argv[3].split()
lines = open(src).read().splitlines()
# join continuation lines
joined = []
for l in lines:
    if l.startswith("+") and joined:
        joined[-1] += " " + l[1:].strip()
    else:
        joined.append(l)
head = [i for i, l in enumerate(joined) if l.lower().startswith(".subckt mca_csa_core_flat")]
if len(head) != 1:
    sys.exit("extract_core: no single .subckt mca_csa_core_flat in flat.spice")
got = joined[head[0]].split()[2:]
# a labelled inner net (cfx) becomes a port under port makeall: keep it inner, by its name
inner = [p for p in got if p not in ports]
if sorted(p for p in got if p in ports) != sorted(ports):
    sys.exit("extract_core: extracted ports %s, schematic's %s" % (got, ports))
joined[head[0]] = ".subckt mca_csa_core " + " ".join(ports)
body = []
for l in joined:
    if l.lower().startswith(".ends"):
        l = ".ends mca_csa_core"
    body.append(l)
open(dst, "w").write("* mca_csa_core, extracted by tools/extract_core.sh (Magic, MIM planes in order)\n"
                     + "\n".join(body) + "\n")
PY
echo "extract_core: wrote build/pex/mca_csa_core.spice"
