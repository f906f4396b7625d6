#!/usr/bin/env bash
# Tests of the run helpers in tools/: a wrong corner name is refused with a clear message
# and a non-zero exit, a known one gives a header that names the kit's files; the seed
# tabulator refuses a missing log.
# Prints one line per case and 'N passed, N failed'; exits non-zero on any failure.
set -u
cd "$(dirname "$0")/.."
pass=0; fail=0
check() { if eval "$2"; then echo "PASS $1"; pass=$((pass+1)); else echo "FAIL $1"; fail=$((fail+1)); fi; }
out=$(tools/kit_header.sh nokit 2>&1); rc=$?
check kit_header_refuses_nokit '[ $rc -ne 0 ] && [[ "$out" == *"unknown corner"* ]]'
out=$(tools/kit_header.sh ss_cold 2>&1); rc=$?
check kit_header_ss_cold '[ $rc -eq 0 ] && [[ "$out" == *parameters_cap_high.spice* ]] && [[ "$out" == *".temp 0"* ]] && [[ "$out" == *"MC_MM_SWITCH=0"* ]]'
out=$(tools/kit_header.sh tt 7 2>&1); rc=$?
check kit_header_seed_switches_mismatch '[ $rc -eq 0 ] && [[ "$out" == *"MC_MM_SWITCH=1"* ]] && [[ "$out" == *"seed=7"* ]]'
out=$(tools/run_block.sh no_such_bench tt 2>&1); rc=$?
check run_block_refuses_missing_bench '[ $rc -ne 0 ] && [[ "$out" == *"no bench"* ]]'
out=$(python3 tools/disc_seeds.py tt 999999 999999 2>&1); rc=$?
check disc_seeds_refuses_missing_log '[ $rc -ne 0 ] && [[ "$out" == *"no log"* ]]'
out=$(env -u PDK_ROOT tools/extract_cell.sh mca_csa_core 2>&1); rc=$?
check extract_cell_refuses_without_kit '[ $rc -ne 0 ] && [[ "$out" == *"PDK_ROOT is not set"* ]]'
out=$(python3 tools/crossings_table.py /dev/null 2>&1); rc=$?
check crossings_table_fails_without_its_runs_or_markers '[ $rc -ne 0 ] && [[ "$out" == *"crossings_table:"* ]]'
# results table: min and max only where a quantity ran at all eight corners
tmp=$(mktemp -d)
out=$(RESULTS_RUN=$tmp python3 - 2>&1 <<'PY'
import sys
sys.path.insert(0, "tools")
import results_table as rt
net = "schematic"
row_bench = {r["name"]: r["figure"].split(".")[0] for r in rt.rows_from_config()}
power = [(c, 300.0 - 10 * i, net) for i, c in enumerate(rt.ALL_CORNERS)]
for order in (power, power[::-1]):
    vals = {"power_corners": order, "model_agreement": [("tt", -0.158, net)],
            "charge_gain": [(c, 20.0, net) for c in rt.ALL_CORNERS[:-1]]}
    for line in rt.datasheet(vals, "today", "PASS", row_bench).splitlines():
        if line.startswith(("| Supply power", "| Model's shaper peak", "| Charge gain")):
            print(" ".join(c.strip() for c in line.split("|")[3:6]))
PY
)
rc=$?
check results_table_spans_every_corner_in_both_orders '[ $rc -eq 0 ] && [ "$(grep -c "^230 300 300$" <<< "$out")" -eq 2 ]'
check results_table_one_corner_row_has_no_min_max '[ $rc -eq 0 ] && [ "$(grep -c "^- -0.158 -$" <<< "$out")" -eq 2 ]'
check results_table_seven_corners_have_no_min_max '[ $rc -eq 0 ] && [ "$(grep -c "^- 20 -$" <<< "$out")" -eq 2 ]'
out=$(RESULTS_RUN=$tmp python3 tools/results_table.py /dev/null /dev/null 2>&1); rc=$?
check results_table_fails_without_a_run '[ $rc -ne 0 ] && [[ "$out" == *"no $tmp/report.json"* ]]'
mkdir -p "$tmp/spec" && echo '{"verdict": "PASS", "checks": {"spec": {"items": []}}}' > "$tmp/report.json"
printf '| Row | Limit |\n|---|---|\n| x | 1 |\n' > "$tmp/spec/table.md"
out=$(RESULTS_RUN=$tmp python3 tools/results_table.py /dev/null /dev/null 2>&1); rc=$?
check results_table_refuses_a_garbled_table '[ $rc -ne 0 ] && [[ "$out" == *"spec/table.md has columns"* ]]'
rm -rf "$tmp"
echo "$pass passed, $fail failed"
[ "$fail" -eq 0 ]
