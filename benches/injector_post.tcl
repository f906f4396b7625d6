# Post step of the injector bench (run by signoff after each run of benches/injector.sp).
# The production tester knows one density figure (the wafer's process-control capacitor)
# and computes Cinj from it with the capacitor helper, the edge term interpolated from
# the kit's corners (second review of the plan, case 3). This step does the same for the
# corner's cap setting ($SIGNOFF_CAP: typ when unset), fails when the helper's Cinj and
# the deck's (the kit's own model parameters) differ by more than 0.1%, and prints the
# injector's error: gain through the injector (peak over Cinj_helper x step) against the
# gain through the detector model (peak over the same charge), in percent.
set here [file dirname [file normalize [info script]]]
source [file join $here .. tools capcalc.tcl]

proc fail {msg} { puts stderr "injector_post: $msg"; exit 1 }

if {![info exists ::env(SIGNOFF_DIR)]} { fail "SIGNOFF_DIR is not set" }
set log [file join $::env(SIGNOFF_DIR) run.log]
if {[catch {set f [open $log]} e]} { fail "cannot read $log: $e" }
set text [read $f]; close $f

proc figure {name} {
    if {![regexp -line "^$name = (\[-+0-9.eE\]+)\\s*$" $::text -> v]} { fail "no '$name' in run.log" }
    return $v
}
set cap typ
if {[info exists ::env(SIGNOFF_CAP)] && $::env(SIGNOFF_CAP) ne ""} { set cap $::env(SIGNOFF_CAP) }
switch -- $cap {
    nom - nominal - typical { set cap typ }
}
if {[catch {set ca [dict get [capcalc::coeffs $cap] ca]} e]} { fail "cap corner '$cap': $e" }
set c_helper [capcalc::from_density $ca 3.4 3.4]
set c_deck [figure cinj_deck_ff]
set diff_pct [expr {($c_helper / $c_deck - 1.0) * 100.0}]
puts [format "cinj_helper_ff = %.5f" $c_helper]
puts [format "cinj_helper_vs_deck_pct = %.5f" $diff_pct]
if {abs($diff_pct) > 0.1} { fail [format "the helper's Cinj %.4f fF and the deck's %.4f fF differ by %.3f%%" $c_helper $c_deck $diff_pct] }

# the charges the deck ran, from its own line
if {![regexp -line {^inj_charges = ([0-9 ]+)$} $text -> charges] || [llength $charges] < 2} {
    fail "no 'inj_charges' list in run.log"
}
set worst 0.0
foreach q $charges {
    set step [figure inj_step_v_q$q]
    set qdet [figure inj_charge_fc_q$q]
    set pi [figure inj_peak_inj_mv_q$q]
    set pd [figure inj_peak_det_mv_q$q]
    if {$pd <= 0 || $pi <= 0} { fail "no pulse at $q fC (injector $pi mV, detector $pd mV)" }
    set qinj [expr {$c_helper * $step}]
    set err [expr {(($pi / $qinj) / ($pd / $qdet) - 1.0) * 100.0}]
    puts [format "inj_error_%dfc_pct = %.4f" $q $err]
    if {abs($err) > abs($worst)} { set worst $err }
}
puts [format "inj_error_pct = %.4f" $worst]
