#!/usr/bin/env bash
# A drawn leaf's extraction with the MIM planes in order
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cell=${1:?usage: tools/extract_cell.sh CELL}
: "${PDK_ROOT:?PDK_ROOT is not set}"
kit=$PDK_ROOT/sky130A/libs.tech/magic
gds=$root/build/layout/$cell.gds
out=$root/build/pex/$cell
fail() { echo "extract_cell: $*" >&2; exit 1; }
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
    sys.exit("extract_cell: the kit's plane order was found %d times, expected once" % n)
open(dst, "w").write(s)
PY
sed "s#^tech load .*sky130A.tech#tech load $out/sky130A.tech#" "$kit/sky130A.magicrc" > "$out/sky130A.magicrc"
grep -q "^tech load $out/sky130A.tech" "$out/sky130A.magicrc" || fail "could not point the magicrc at the tech copy"

cat > "$out/extract.tcl" <<TCL
crashbackups stop
if {[catch {
drc off
gds read $gds
load $cell
select top cell
flatten ${cell}_flat
load ${cell}_flat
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
ports=$(sed -n "s/^\.subckt $cell //p" "$root/spice/$cell.spice")
[ -n "$ports" ] || fail "no .subckt $cell in spice/$cell.spice"
python3 - "$out/flat.spice" "$root/build/pex/$cell.spice" "$ports" "$cell" <<'PY'
import sys
src, dst, ports, cell = sys.argv[1], sys.argv[2], sys.argv[3].split(), sys.argv[4]
lines = open(src).read().splitlines()
# join continuation lines
joined = []
for l in lines:
    if l.startswith("+") and joined:
        joined[-1] += " " + l[1:].strip()
    else:
        joined.append(l)
head = [i for i, l in enumerate(joined) if l.lower().startswith(".subckt %s_flat " % cell)]
if len(head) != 1:
    sys.exit("extract_cell: no single .subckt %s_flat in flat.spice" % cell)
got = joined[head[0]].split()[2:]
# a labelled inner net (the core's cfx) becomes a port under port makeall: keep it inner, by its name
inner = [p for p in got if p not in ports]
if sorted(p for p in got if p in ports) != sorted(ports):
    sys.exit("extract_cell: extracted ports %s, schematic's %s" % (got, ports))
joined[head[0]] = ".subckt %s %s" % (cell, " ".join(ports))
body = []
for l in joined:
    if l.lower().startswith(".ends"):
        l = ".ends " + cell
    body.append(l)
open(dst, "w").write("* %s, extracted by tools/extract_cell.sh (Magic, MIM planes in order)\n" % cell
                     + "\n".join(body) + "\n")
PY
echo "extract_cell: wrote build/pex/$cell.spice"
