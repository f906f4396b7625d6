#!/usr/bin/env bash
# Tests of the benches' own measurements: shot noise, ranking, cascode replicas, Cinj as drawn, the model bench
set -u
cd "$(dirname "$0")/.."
root=$PWD
pass=0; fail=0
check() { if eval "$2"; then echo "PASS $1"; pass=$((pass+1)); else echo "FAIL $1"; fail=$((fail+1)); fi; }
work=$(mktemp -d)
trap '[ -n "${KEEP:-}" ] || rm -rf "$work"' EXIT

# run the ranking on a copy of the known case, with another parts file and edits; prints
# its figures and returns its exit code
case_dir=tests/cases/noise_parts_known
rank() { local d=$work/$1 parts=$2; shift 2; rm -rf "$d"; mkdir -p "$d"; cp "$case_dir"/* "$d"/
  cp "$parts" "$d/noise_parts.txt"
  for edit in "$@"; do sed -i "$edit" "$d/noise_parts.txt" "$d/run.log"; done
  SIGNOFF_DIR=$d python3 benches/noise_post.py 2>"$d/stderr"; }

echo "== contributor ranking"
out=$(rank known $case_dir/noise_parts.txt); rc=$?
check ranking_known_answer '[ $rc -eq 0 ] && [ "$(echo "$out" | head -5)" = "noise_top1_xch_xcsa_xcore_xmf_e = 100
noise_top2_detector_e = 70
noise_top3_xch_xcsa_xcore_xm1_e = 50
noise_top4_xch_xsh_xpz_xmpz1_e = 30
noise_top5_xch_xsh_xr1_e = 25" ] && [[ "$out" == *"enc_kit_model_e = 111.47"* ]]'
out=$(rank swapped tests/cases/noise_parts_swapped.txt); rc=$?
check ranking_other_order '[ $rc -eq 0 ] && [ "$(echo "$out" | head -2)" = "noise_top1_detector_e = 120
noise_top2_xch_xcsa_xcore_xmf_e = 100" ]'
out=$(case_dir=tests/cases/noise_parts_leaf rank drawn_leaf tests/cases/noise_parts_leaf/noise_parts.txt); rc=$?
check ranking_groups_drawn_leaf '[ $rc -eq 0 ] && [[ "$out" == *"_xch_xcsa_xsrc_leaf_e = 50"* ]] && [[ "$out" == *"_xch_xcsa_xsrc_xmsink_e = 30"* ]]'
out=$(rank garbled $case_dir/noise_parts.txt 's/^\(onoise_total_rshot = \).*/\17.0e-O5/'); rc=$?
check ranking_refuses_garbled_line '[ $rc -ne 0 ] && grep -q "unparsed line" $work/garbled/stderr'
out=$(rank missing $case_dir/noise_parts.txt '/xcore.x1.msky130_fd_pr__pfet_01v8 = /d'); rc=$?
check ranking_refuses_missing_contributor '[ $rc -ne 0 ] && grep -q "contributors sum to" $work/missing/stderr'
out=$(rank nogen $case_dir/noise_parts.txt '/^onoise_total_rgmf /d'); rc=$?
check ranking_refuses_missing_generator '[ $rc -ne 0 ] && grep -q "generator rgmf" $work/nogen/stderr'
out=$(rank nopeak $case_dir/noise_parts.txt '/^noise_v_per_e/d'); rc=$?
check ranking_refuses_missing_peak '[ $rc -ne 0 ] && grep -q "no noise_v_per_e" $work/nopeak/stderr'

echo "== full shot noise of Mf (tests/cases/mf_shot_tb.sp at tt)"
# run a known-answer deck at tt against a project tree; fails on an ngspice error
deck() { local d=$work/$1 tree=$2 deck=$3
  mkdir -p "$d"; tools/kit_header.sh tt > "$d/kit.spice" || return 1
  printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n' > "$d/.spiceinit"
  # put the kit in and the project's folder for $ROOT, as a sign-off run does
  { head -n 1 "$deck"; echo ".include kit.spice"; tail -n +2 "$deck" | sed "s|\$ROOT|$tree|g"; } > "$d/run.sp"
  (cd "$d" && ngspice -b run.sp > run.log 2>&1) || return 1
  ! grep -qiE '^error|no such' "$d/run.log"; }
# a figure the deck printed, or nothing
figure() { sed -n "s/^$2 = \([-+0-9.eE]*\)\$/\1/p" "$work/$1/run.log"; }
shot() { deck "$@" && figure "$1" ratio; }
within() { awk -v r="$1" -v t="$2" 'BEGIN { exit !(r != "" && r - 1 < t && 1 - r < t) }'; }

ratio=$(shot known "$root" tests/cases/mf_shot_tb.sp)
echo "ratio of the bench's total to 2qI coth(V_SD/2U_T): ${ratio:-none}"
check shot_noise_known_answer 'within "$ratio" 0.02'

mkdir -p "$work/double" && cp -r benches "$work/double/"
(cd "$work/double" && patch -s -p1 < "$root/tests/cases/wi_shot_double.patch")
ratio=$(shot double_run "$work/double" tests/cases/mf_shot_tb.sp)
echo "with the generator doubled: ${ratio:-none}"
check shot_noise_catches_factor_two '[ -n "$ratio" ] && ! within "$ratio" 0.02'

mkdir -p "$work/ten_pct" && cp -r benches "$work/ten_pct/"
(cd "$work/ten_pct" && patch -s -p1 < "$root/tests/cases/wi_shot_ten_pct.patch")
ratio=$(shot ten_pct_run "$work/ten_pct" tests/cases/mf_shot_tb.sp)
echo "with the generator 10 % high: ${ratio:-none}"
check shot_noise_catches_ten_percent '[ -n "$ratio" ] && ! within "$ratio" 0.02'

sed 's/^\.param vs=0.85 vsd=0.0151 /.param vs=0.85 vsd=0.0002 /' tests/cases/mf_shot_tb.sp > "$work/near_zero.sp"
deck near_zero "$root" "$work/near_zero.sp"
ratio=$(figure near_zero ratio_thermal)
echo "V_SD 0.2 mV, the bench's total against 4kT g_ds: ${ratio:-none}"
check shot_noise_near_zero_vsd 'grep -q "vsd=0.0002 " "$work/near_zero.sp" && within "$ratio" 0.02'

sed 's/^set wi_d = d$/set wi_d = nonode/' tests/cases/mf_shot_tb.sp > "$work/no_node.sp"
ratio=$(shot no_node "$root" "$work/no_node.sp"); rc=$?
check shot_noise_refuses_missing_node '[ $rc -ne 0 ] || [ -z "$ratio" ]'

echo "== cascode replicas of the recovery bench (tests/cases/cascode_replica_tb.sp at tt)"
# the replica's V_DSAT and current against the real device's, within 0.1 %
agree() { awk -v a="$1" -v b="$2" 'BEGIN { exit !(a != "" && b != "" && b != 0 && (a/b - 1)^2 < 1e-6) }'; }
replica_ok() { local r=$1 f; for f in nc_vdsat nc_id pc_vdsat pc_id; do
    agree "$(figure $r ${f/_/_replica_})" "$(figure $r $f)" || return 1; done; }
deck replica "$root" tests/cases/cascode_replica_tb.sp; rc=$?
echo "n-cascode V_DSAT $(figure replica nc_vdsat) V, replica $(figure replica nc_replica_vdsat) V"
check replica_matches_device '[ $rc -eq 0 ] && replica_ok replica'
sed 's/^encd rncd 0 out 0 1$/encd rncd 0 fold 0 1/; s/^encs rncs 0 fold 0 1$/encs rncs 0 out 0 1/' \
  tests/cases/cascode_replica_tb.sp > "$work/swapped.sp"
deck replica_swapped "$root" "$work/swapped.sp"; rc=$?
check replica_catches_swapped_drain_and_source '[ $rc -eq 0 ] && ! replica_ok replica_swapped'
sed 's/^encg rncg 0 vcn 0 1$/encg rncg 0 nonode 0 1/' tests/cases/cascode_replica_tb.sp > "$work/nonode.sp"
deck replica_nonode "$root" "$work/nonode.sp"; rc=$?
check replica_refuses_missing_node '[ $rc -ne 0 ] || ! replica_ok replica_nonode'

echo "== Cinj as drawn, core_ratio on a stand-in core (tests/cases/core_stub.spice at tt)"
# the core_ratio deck with the stand-in core in place of the drawn one
ratio_deck() { { echo "core_ratio on a stand-in core"; echo ".param vdd=1.8"; cat "$1"
    tail -n +2 benches/core_ratio.sp; } > "$2"; }
# within a tolerance in percentage points: 0.01 for Cinj against the kit's unit, 0.05 for the
# ratio, whose Cf side also holds Mf's own capacitance between in and out
near() { awk -v a="$1" -v b="$2" -v t="$3" 'BEGIN { exit !(a != "" && (a - b)^2 < t^2) }'; }
ratio_deck tests/cases/core_stub.spice "$work/core.sp"
deck core "$root" "$work/core.sp"; rc=$?
echo "cinj_error_pct $(figure core cinj_error_pct), ratio_error_pct $(figure core ratio_error_pct), ratio_high_error_pct $(figure core ratio_high_error_pct), inj_coupling_ff $(figure core inj_coupling_ff)"
check core_cinj_known_coupling '[ $rc -eq 0 ] && near "$(figure core cinj_error_pct)" 0.992 0.01 && near "$(figure core ratio_error_pct)" 0.992 0.05 && near "$(figure core ratio_high_error_pct)" 0.992 0.05'
check core_inj_coupling_known '[ $rc -eq 0 ] && near "$(figure core inj_coupling_ff)" 0.25 0.003 && near "$(figure core inj_coupling_high_ff)" 0.25 0.003'
# the same coupling onto cfx: joined to in in the normal range, to out in the high range
sed 's/^CCPL in inj 0.25f$/CCPL inj cfx 0.25f/' tests/cases/core_stub.spice > "$work/stub_cfx.spice"
ratio_deck "$work/stub_cfx.spice" "$work/core_cfx.sp"
deck core_cfx "$root" "$work/core_cfx.sp"; rc=$?
echo "coupling on cfx instead: inj_coupling_ff $(figure core_cfx inj_coupling_ff), inj_coupling_high_ff $(figure core_cfx inj_coupling_high_ff), ratio_high_error_pct $(figure core_cfx ratio_high_error_pct)"
check core_inj_coupling_through_cfx '[ $rc -eq 0 ] && near "$(figure core_cfx inj_coupling_ff)" 0.25 0.003 && near "$(figure core_cfx cinj_error_pct)" 0.992 0.01 && near "$(figure core_cfx inj_coupling_high_ff)" 0 0.003 && near "$(figure core_cfx ratio_high_error_pct)" 0 0.05'
sed 's/^CCPL in inj 0.25f$/CCPL in out 0.25f/' tests/cases/core_stub.spice > "$work/stub_out.spice"
ratio_deck "$work/stub_out.spice" "$work/core_out.sp"
deck core_out "$root" "$work/core_out.sp"; rc=$?
echo "coupling on out instead: cinj_error_pct $(figure core_out cinj_error_pct), ratio_error_pct $(figure core_out ratio_error_pct)"
check core_cinj_other_plate '[ $rc -eq 0 ] && near "$(figure core_out cinj_error_pct)" 0 0.01 && near "$(figure core_out ratio_error_pct)" -0.247 0.05 && near "$(figure core_out inj_coupling_ff)" 0 0.003'
grep -v '^XCI1 ' tests/cases/core_stub.spice | sed 's/^\.subckt mca_csa_core /.subckt mca_csa_cor /' > "$work/stub_none.spice"
ratio_deck "$work/stub_none.spice" "$work/core_none.sp"
deck core_none "$root" "$work/core_none.sp"; rc=$?
check core_cinj_refuses_missing_core '[ $rc -ne 0 ] || [ -z "$(figure core_none cinj_error_pct)" ]'

echo "== the CSA loop's phase margin on a stand-in channel (tests/cases/csa_loop_stub.spice at tt)"
# the csa_loop deck with the stand-in channel in place of the parents
loop_deck() { { echo "csa_loop on a stand-in channel"; echo ".param vdd=1.8"
    sed "s/^\.param fp2=.*/.param fp2=$2/" "$1"
    tail -n +2 benches/csa_loop.sp | grep -v '^\.include spice/'; } > "$3"; }
# the margin of A(s) Cf/(Cf + Cdet) from the stand-in's poles: 4 x 25.205 fF, 2 pF
expected_pm() { python3 -c "
import cmath, math
cf, cin, fp2 = 4*25.205e-15, 2e-12, $1
def t(f):
    w = 2*math.pi*f
    return 1e-3*1e7/(1 + 1j*w*1e7*1e-12)/(1 + 1j*f/fp2)*cf/(cf + cin)
lo, hi = 1e3, 1e10
for _ in range(200):
    mid = math.sqrt(lo*hi)
    lo, hi = (mid, hi) if abs(t(mid)) > 1 else (lo, mid)
print(180 + math.degrees(cmath.phase(t(lo))))
"; }
for fp2 in 8meg 40meg; do
  loop_deck tests/cases/csa_loop_stub.spice "$fp2" "$work/loop_$fp2.sp"
  deck "loop_$fp2" "$root" "$work/loop_$fp2.sp"; rc=$?
  want=$(expected_pm "$(echo $fp2 | sed 's/meg/e6/')")
  echo "second pole at $fp2: pm_deg $(figure loop_$fp2 pm_deg), expected $want"
  check "csa_loop_known_margin_$fp2" '[ $rc -eq 0 ] && near "$(figure loop_$fp2 pm_deg)" "$want" 1'
done
# a loop whose phase passes -180 degrees below 1 kHz: a continuous phase carries a whole turn
{ echo "csa_loop on a stand-in channel"; echo ".param vdd=1.8"; cat tests/cases/csa_loop_wrap_stub.spice
  tail -n +2 benches/csa_loop.sp | grep -v '^\.include spice/'; } > "$work/loop_wrap.sp"
deck loop_wrap "$root" "$work/loop_wrap.sp"; rc=$?
want=$(python3 -c "
import cmath, math
cf, cin, g = 4*25.205e-15, 2e-12, 1/75e6
def t(f):
    s = 2j*math.pi*f
    a = 1e9/(1 + s/(2*math.pi*10))/(1 + s/(2*math.pi*100))*(1 + s/(2*math.pi*1e5))/(1 + s/(2*math.pi*1e8))/(1 + s/(2*math.pi*2e8))
    return a*(g + s*cf)/(g + s*(cf + cin))
lo, hi = 1e4, 1e9
for _ in range(200):
    mid = math.sqrt(lo*hi)
    lo, hi = (mid, hi) if abs(t(mid)) > 1 else (lo, mid)
print(180 + math.degrees(cmath.phase(t(lo))))
")
echo "phase past -180 below 1 kHz: pm_deg $(figure loop_wrap pm_deg), expected $want"
check csa_loop_wraps_a_whole_turn '[ $rc -eq 0 ] && near "$(figure loop_wrap pm_deg)" "$want" 1'
sed 's/^e3 out vss/e3 outx vss/; s/ in out / in outx /' tests/cases/csa_loop_stub.spice > "$work/loop_noout.spice"
loop_deck "$work/loop_noout.spice" 40meg "$work/loop_noout.sp"
deck loop_noout "$root" "$work/loop_noout.sp"; rc=$?
check csa_loop_refuses_missing_output '[ $rc -ne 0 ] || [ -z "$(figure loop_noout pm_deg)" ]'

echo "== model bins: the channel's operating point with the kit's parameter checks on (tests/cases/modcheck_tb.sp)"
# the deck at a corner against a project tree, without ng_nomodcheck; prints vgf_v unless ngspice stopped
modcheck() { local d=$work/$1 tree=$2 corner=$3
  mkdir -p "$d"; tools/kit_header.sh "$corner" > "$d/kit.spice" || return 1
  printf 'set num_threads=1\nset ngbehavior=hsa\n' > "$d/.spiceinit"
  { head -n 1 tests/cases/modcheck_tb.sp; echo ".include kit.spice"
    tail -n +2 tests/cases/modcheck_tb.sp | sed "s|^\.include spice/|.include $tree/spice/|"; } > "$d/run.sp"
  (cd "$d" && ngspice -b run.sp > run.log 2>&1)
  ! grep -qiE 'fatal|^error' "$d/run.log" && [ -n "$(figure "$1" vgf_v)" ]; }
for c in tt ss_cold ss_hot ff_cold ff_hot; do
  modcheck bins_$c "$root" $c; rc=$?
  echo "$c: $(grep -ciE 'fatal' "$work/bins_$c/run.log") fatal lines, vgf_v $(figure bins_$c vgf_v)"
  check model_bins_physical_$c '[ $rc -eq 0 ]'
done
mkdir -p "$work/bad_bin" && cp -r spice "$work/bad_bin/"
sed -i 's/^XMPON pon pbi vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=[0-9.]*/XMPON pon pbi vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20/' "$work/bad_bin/spice/mca_bias.spice"
modcheck bad_bin_ss "$work/bad_bin" ss_cold; rc=$?
check model_bins_catch_negative_pclm '[ $rc -ne 0 ] && grep -q "Pclm" "$work/bad_bin_ss/run.log"'

echo "== the model bench's measurements (tests/model_test.py, Icarus)"
python3 tests/model_test.py "$work/model"; rc=$?
check model_measurements '[ $rc -eq 0 ]'

echo "$pass passed, $fail failed"
[ "$fail" -eq 0 ]
