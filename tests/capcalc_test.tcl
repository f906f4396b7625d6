#!/usr/bin/env tclsh
# Test of tools/capcalc.tcl. Run from the repository root: tclsh tests/capcalc_test.tcl
# One line per case (PASS/FAIL name: detail), last "N passed, N failed"; exit 1 on any failure.
# Needs ngspice on PATH and PDK_ROOT with sky130A: without them the kit cases fail, never skip.
# The ngspice decks go in a temporary folder (removed when every case passes, kept otherwise).

set root [file normalize [file join [file dirname [info script]] ..]]
set helper [file join $root tools capcalc.tcl]
source $helper

set passed 0
set failed 0
set tmp ""

# case NAME BODY: BODY runs in a scope of its own (globals as $::name); it returns a detail
# string to pass, or raises an error to fail.
proc case {name body} {
    global passed failed
    if {[catch {apply [list {} $body ::]} detail]} {
        puts "FAIL $name: $detail"
        incr failed
    } else {
        puts "PASS $name: $detail"
        incr passed
    }
}

proc check {cond msg} {
    if {![uplevel 1 [list expr $cond]]} { error $msg }
}

# Relative deviation of GOT from WANT.
proc rel {got want} { expr {($got - $want)/$want} }

# The command form, with its output and exit status: {status output}.
proc run_cmd {args} {
    global helper
    set status [catch {exec [info nameofexecutable] $helper {*}$args 2>@1} out opts]
    if {$status} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            regsub {\n?child process exited abnormally$} $out {} out
            return [list [lindex $code 2] $out]
        }
        return [list -1 $out]
    }
    return [list 0 $out]
}

# --- the kit -----------------------------------------------------------------------

proc kit_dir {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set: the kit cases need sky130A"
    }
    set k [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    if {![file isdirectory $k]} { error "no sky130A combined models under $k" }
    return $k
}

proc slurp {path} {
    set f [open $path]; set s [read $f]; close $f; return $s
}

# A MIM parameter from continuous/parameters_cap_SUFFIX.spice, with corner_factor = 1 as
# sky130.lib.spice and tools/kit_header.sh set it: base + delta.
proc kit_param {suffix name} {
    set path [file join [kit_dir] continuous parameters_cap_$suffix.spice]
    set num {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    set re "\\.param\\s+$name\\s*=\\s*\\{\\s*($num)\\s*\\+\\s*corner_factor\\s*\\*\\s*($num)\\s*\\}"
    if {![regexp -nocase -line $re [slurp $path] -> base delta]} {
        error "no $name of the form {base+corner_factor*delta} in $path"
    }
    return [expr {$base + $delta}]
}

# The kit's numbers for a helper corner, in fF/um2 and um.
array set suffix {typ nom low low high high}
proc kit_coeffs {corner} {
    set s $::suffix($corner)
    return [dict create ca [expr {[kit_param $s sw_cap_mim_ca]*1e15}] \
                        dw [expr {[kit_param $s sw_cap_mim_dw]*1e6}]]
}

proc tmpdir {} {
    global tmp
    if {$tmp eq ""} {
        set f [file tempfile name capcalc_test]
        close $f
        file delete $name
        file mkdir $name
        set tmp $name
    }
    return $tmp
}

# Plates measured in every deck: name -> {w l}.
set plates {u34 {3.4 3.4} p222 {22.2 22.2} r512 {5 12}}

# Runs one deck with kit header HEADER (text); returns dict plate -> fF, from the AC current
# of a 1 V source at 1 MHz: C = -Im(I)/(2 pi f).
proc ngspice_caps {tag header} {
    global plates
    if {[auto_execok ngspice] eq ""} { error "ngspice is not on PATH" }
    set d [tmpdir]
    set f [open [file join $d .spiceinit] w]
    puts $f "set ngbehavior=hsa\nset num_threads=1\nset numdgt=12"
    close $f
    set deck "* capcalc_test: sky130_fd_pr__cap_mim_m3_1 values, $tag\n$header\n"
    set meas ""
    set i 0
    foreach {name wl} $plates {
        incr i
        lassign $wl w l
        append deck "V$i a$i 0 dc 0 ac 1\n"
        append deck "X$i a$i 0 sky130_fd_pr__cap_mim_m3_1 w=$w l=$l\n"
        append meas "let $name = -imag(i(v$i))/(2*pi*1e6)*1e15\n"
    }
    append deck ".control\nac lin 1 1e6 1e6\n$meas"
    append deck "print [dict keys $plates]\n.endc\n.end\n"
    set f [open [file join $d $tag.cir] w]; puts -nonewline $f $deck; close $f
    set here [pwd]
    cd $d
    set st [catch {exec ngspice -b $tag.cir >& $tag.log} err]
    cd $here
    set log [slurp [file join $d $tag.log]]
    if {$st} { error "ngspice failed on $tag.cir ($err)" }
    if {[regexp -nocase -line {^.*(error|could not find|no such|aborted).*$} $log bad]} {
        error "ngspice on $tag.cir: [string trim $bad]"
    }
    set out {}
    foreach name [dict keys $plates] {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> v] || ![string is double -strict $v]} {
            error "no value of $name in $tag.log"
        }
        dict set out $name $v
    }
    return $out
}

# Kit value of each plate per helper corner, by .lib section of sky130.lib.spice and by
# tools/kit_header.sh (the sign-off's way), measured once and kept.
array set libsec {typ tt low ll high hh}
array set signoff_corner {typ tt low ff_cold high ss_cold}
proc lib_caps {corner} {
    global libcache libsec
    if {![info exists libcache($corner)]} {
        set lib [file join [kit_dir] sky130.lib.spice]
        set libcache($corner) [catch {ngspice_caps lib_$libsec($corner) ".lib $lib $libsec($corner)"} r]
        lappend libcache($corner) $r
    }
    lassign $libcache($corner) st r
    if {$st} { error $r }
    return $r
}
proc signoff_caps {corner} {
    global sigcache signoff_corner root
    if {![info exists sigcache($corner)]} {
        set c $signoff_corner($corner)
        set st [catch {
            kit_dir
            ngspice_caps hdr_$c [exec bash [file join $root tools kit_header.sh] $c]
        } r]
        set sigcache($corner) [list $st $r]
    }
    lassign $sigcache($corner) st r
    if {$st} { error $r }
    return $r
}

# --- the specification's example (ca 2.00 fF/um2, cp 0.19 fF/um, c0 0) ------------------

case spec_plate_22.975um {
    set c [capcalc::value 22.975 22.975 -ca 2.00 -cp 0.19]
    check {abs($c - 1073.2) <= 0.05} "one 22.975 um plate is $c fF, not 1073.2 +- 0.05"
    format "one 22.975 um plate %.4f fF (1073.2 +- 0.05)" $c
}
case spec_units_2.275um {
    set c [capcalc::value 2.275 2.275 -ca 2.00 -cp 0.19]
    set t [expr {100*$c}]
    check {abs($c - 12.08) <= 0.005} "one 2.275 um plate is $c fF, not 12.08 +- 0.005"
    check {abs($t - 1208) <= 0.5} "a hundred 2.275 um plates are $t fF, not 1208 +- 0.5"
    format "2.275 um plate %.4f fF each (12.08 +- 0.005), 100 of them %.3f fF (1208 +- 0.5)" $c $t
}
case spec_command {
    lassign [run_cmd -w 22.975 -l 22.975 -ca 2.00 -cp 0.19] st1 o1
    lassign [run_cmd -w 2.275 -l 2.275 -ca 2.00 -cp 0.19 -c0 0 -n 100] st2 o2
    check {$st1 == 0 && $st2 == 0} "command failed: $o1 / $o2"
    check {[regexp {^([0-9.]+) fF$} $o1 -> one]} "unexpected output \"$o1\""
    check {[regexp {^([0-9.]+) fF each, 100 plates, ([0-9.]+) fF total$} $o2 -> each tot]} \
        "unexpected output \"$o2\""
    check {abs($one - 1073.2) <= 0.05} "command gives $one fF for 22.975 um"
    check {abs($each - 12.08) <= 0.005 && abs($tot - 1208) <= 0.5} "command gives $each / $tot fF"
    return "\"$o1\"; \"$o2\""
}

# --- the helper's table against the kit's parameter files -------------------------------

foreach corner {typ low high} {
    case kit_table_$corner [list apply {{corner} {
        set k [kit_coeffs $corner]
        set h [capcalc::coeffs $corner]
        foreach p {ca dw} {
            set a [dict get $k $p]; set b [dict get $h $p]
            check {abs($b - $a) <= 1e-9*abs($a)} "$p: helper $b, kit $a"
        }
        dict with h {}
        check {abs($cp - $ca*$dw/2) < 1e-12 && abs($c0 - $ca*$dw*$dw) < 1e-12} \
            "cp/c0 not ca*dw/2, ca*dw^2: $h"
        format "kit ca %.6g fF/um2 dw %.6g um (parameters_cap_%s.spice) = helper; cp %.5g fF/um c0 %.5g fF" \
            [dict get $k ca] [dict get $k dw] $::suffix($corner) $cp $c0
    }} $corner]
}

# sky130.lib.spice: the sections used for cap typ, low and high load those parameter files.
case kit_lib_sections {
    set section ""
    set loads {}
    foreach line [split [slurp [file join [kit_dir] sky130.lib.spice]] \n] {
        if {[regexp {^\.lib\s+(\S+)\s*$} $line -> section]} continue
        if {[regexp {^\.endl} $line]} { set section ""; continue }
        if {$section ne "" && [regexp {parameters_cap_(\w+)\.spice} $line -> got]} {
            dict lappend loads $section $got
        }
    }
    set seen {}
    foreach corner {typ low high} {
        set sec $::libsec($corner)
        check {[dict exists $loads $sec]} "no .lib $sec section with cap parameters"
        set got [dict get $loads $sec]
        check {$got eq $::suffix($corner)} ".lib $sec loads parameters_cap_$got, not $::suffix($corner)"
        lappend seen "$sec -> cap $got"
    }
    join $seen ", "
}

# --- the helper against ngspice's own cap_mim_m3_1 -------------------------------------

foreach corner {typ low high} {
    foreach {name wl} $plates {
        case ngspice_lib_$libsec($corner)_$name [list apply {{corner name wl} {
            lassign $wl w l
            set sim [dict get [lib_caps $corner] $name]
            set c [capcalc::value $w $l -corner $corner]
            set e [rel $c $sim]
            check {abs($e) <= 1e-4} "helper $c fF, ngspice $sim fF ($e)"
            format "%s x %s um at %s: helper %.5f fF, ngspice %.5f fF, %+.2e" $w $l $corner $c $sim $e
        }} $corner $name $wl]
    }
}
# The same through tools/kit_header.sh, as the sign-off loads the kit.
foreach corner {typ low high} {
    case ngspice_header_$signoff_corner($corner) [list apply {{corner} {
        set caps [signoff_caps $corner]
        set worst 0.0
        set parts {}
        foreach {name wl} $::plates {
            lassign $wl w l
            set sim [dict get $caps $name]
            set e [rel [capcalc::value $w $l -corner $corner] $sim]
            check {abs($e) <= 1e-4} "$w x $l um: helper against ngspice $e"
            if {abs($e) > abs($worst)} { set worst $e }
            lappend parts [format "%s %.4f" $name $sim]
        }
        format "cap %s, ngspice fF: %s; worst helper deviation %+.2e" $corner [join $parts ", "] $worst
    }} $corner]
}

# --- from_density -----------------------------------------------------------------------

foreach corner {typ low high} {
    case from_density_$corner [list apply {{corner} {
        set ca [dict get [capcalc::coeffs $corner] ca]
        set dw [capcalc::dw_from_density $ca]
        set want [dict get [capcalc::coeffs $corner] dw]
        check {abs($dw - $want) < 1e-12} "dw at density $ca is $dw, kit $want"
        set sim [dict get [lib_caps $corner] u34]
        set c [capcalc::from_density $ca 3.4 3.4]
        set e [rel $c $sim]
        check {abs($e) <= 1e-4} "3.40 um unit at density $ca: $c fF, ngspice $sim fF"
        format "density %.2f: dw %.4f um, 3.40 um unit %.5f fF, ngspice %.5f fF, %+.2e" $ca $dw $c $sim $e
    }} $corner]
}
case dw_from_density_segments {
    set lo [capcalc::coeffs low]; set ty [capcalc::coeffs typ]; set hi [capcalc::coeffs high]
    set s1 [expr {([dict get $ty dw] - [dict get $lo dw])/([dict get $ty ca] - [dict get $lo ca])}]
    set s2 [expr {([dict get $hi dw] - [dict get $ty dw])/([dict get $hi ca] - [dict get $ty ca])}]
    foreach {ca want} [list \
            1.60 [expr {[dict get $lo dw] + $s1*(1.60 - [dict get $lo ca])}] \
            1.89 [expr {[dict get $lo dw] + $s1*(1.89 - [dict get $lo ca])}] \
            2.115 [expr {[dict get $ty dw] + $s2*(2.115 - [dict get $ty ca])}] \
            2.50 [expr {[dict get $hi dw] + $s2*(2.50 - [dict get $hi ca])}]] {
        set got [capcalc::dw_from_density $ca]
        check {abs($got - $want) < 1e-12} "dw at $ca: $got, expected $want"
    }
    lassign [run_cmd -w 3.4 -l 3.4 -density [dict get $lo ca]] st out
    check {$st == 0 && [regexp {^([0-9.]+) fF$} $out -> v]} "command -density: $out"
    check {abs([rel $v [capcalc::value 3.4 3.4 -corner low]]) < 1e-5} "command -density gives $v"
    format "slopes %.5f (low-typ) and %.5f (typ-high) um per fF/um2; dw(1.60) %.4f, dw(2.50) %.4f; command \"%s\"" \
        $s1 $s2 [capcalc::dw_from_density 1.60] [capcalc::dw_from_density 2.50] $out
}
# A tester that knows only the density and assumes typical dw, against ngspice at the kit
# corner; the expected error comes from the kit's parameter files alone.
foreach corner {low high} {
    case typical_dw_error_$corner [list apply {{corner} {
        set ca [dict get [kit_coeffs $corner] ca]
        set dwt [dict get [kit_coeffs typ] dw]
        set dwc [dict get [kit_coeffs $corner] dw]
        set naive [capcalc::value 3.4 3.4 -ca $ca -cp [expr {$ca*$dwt/2}] -c0 [expr {$ca*$dwt*$dwt}]]
        set sim [dict get [lib_caps $corner] u34]
        set e [rel $naive $sim]
        set want [expr {pow((3.4 + $dwt)/(3.4 + $dwc), 2) - 1}]
        check {abs($e - $want) <= 1e-4} "typical-dw figure off by $e, expected $want"
        set fixed [rel [capcalc::from_density $ca 3.4 3.4] $sim]
        check {abs($fixed) <= 1e-4} "from_density still off by $fixed"
        format "density %.2f, 3.40 um unit: typical dw gives %.4f fF against ngspice %.4f fF: %+.2f %%; from_density %+.1e" \
            $ca $naive $sim [expr {100*$e}] $fixed
    }} $corner]
}

# --- bad input --------------------------------------------------------------------------

foreach {name cmd procs} {
    negative_size {-w -3.4 -l 3.4}                {{capcalc::value -3.4 3.4} {capcalc::from_density 2.0 3.4 -1}}
    zero_size     {-w 3.4 -l 0}                   {{capcalc::value 3.4 0} {capcalc::from_density 2.0 0 3.4}}
    unknown_corner {-w 3.4 -l 3.4 -corner nokit}  {{capcalc::value 3.4 3.4 -corner nokit} {capcalc::coeffs nokit}}
    not_a_number  {-w 3.4um -l 3.4}               {{capcalc::value 3.4um 3.4} {capcalc::value 3.4 3.4 -ca x -cp 0.1}}
    negative_density {-w 3.4 -l 3.4 -density -2.0} {{capcalc::dw_from_density -2.0} {capcalc::from_density -2.0 3.4 3.4}}
} {
    case bad_$name [list apply {{cmd procs} {
        lassign [run_cmd {*}$cmd] st out
        check {$st == 2} "command $cmd exited $st: $out"
        check {[string match "capcalc: *" $out]} "command $cmd printed \"$out\""
        set msgs [list $out]
        foreach p $procs {
            if {![catch $p m]} { error "$p returned $m without an error" }
            lappend msgs $m
        }
        format "exit %d; %s" $st [join $msgs " | "]
    }} $cmd $procs]
}

# ------------------------------------------------------------------------------------------

if {$tmp ne ""} {
    if {$failed == 0} {
        file delete -force $tmp
    } else {
        puts "decks and logs kept in $tmp"
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
