# Post step of the noise bench (run by signoff after each run of benches/noise.sp): the
# five largest contributors to the output noise.
# Reads noise_parts.txt, which the deck writes from ngspice's integrated noise (the noise2
# plot, 'print all'), takes each device's total (not its separate generators), and prints
# the five largest as shares of the ENC in electrons: the device's rms output noise over
# the shaper peak of one electron (noise_v_per_e in run.log). Fails when a file or a figure
# is missing, so a run without them is never a pass.
proc fail {msg} { puts stderr "noise_post: $msg"; exit 1 }
if {![info exists ::env(SIGNOFF_DIR)]} { fail "SIGNOFF_DIR is not set" }
foreach {var name} {parts noise_parts.txt log run.log} {
    set path [file join $::env(SIGNOFF_DIR) $name]
    if {[catch {set f [open $path]} e]} { fail "cannot read $path: $e" }
    set $var [read $f]; close $f
}
if {![regexp -line {^noise_v_per_e = ([-+0-9.eE]+)\s*$} $log -> vpe]} { fail "no noise_v_per_e in run.log" }
set dev {}
foreach line [split $parts \n] {
    # onoise_total.m.xch.xcsa.xcore.xm1.msky130_fd_pr__pfet_01v8 = 1.2e-04 is a device's
    # total; its generators carry one more suffix (.id, .1overf, .rbdb, _thermal, ...)
    if {![regexp {^\s*onoise_total[._]([a-z]\.\S+) = ([-+0-9.eE]+)\s*$} $line -> name v]} continue
    if {[regexp {\.(id|1overf|rg|rd|rs|rb[a-z]+|ig[a-z]*)$|_thermal$|_1overf$} $name]} continue
    lappend dev [list $name $v]
}
if {[llength $dev] == 0} { fail "no device contributions in noise_parts.txt" }
set i 0
foreach d [lrange [lsort -real -decreasing -index 1 $dev] 0 4] {
    incr i
    lassign $d name v
    regsub {\.m?sky130_fd_pr__\w+$} $name {} short
    regsub -all {[^A-Za-z0-9]+} $short _ short
    puts [format "noise_top%d_%s_e = %.4g" $i [string trim $short _] [expr {$v / $vpe}]]
}
