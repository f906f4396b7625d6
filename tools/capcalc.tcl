#!/usr/bin/env tclsh
# capcalc: value of a MIM plate (sky130_fd_pr__cap_mim_m3_1) from its area and perimeter.
#
#   C = ca*A + cp*P + c0        (fF; sizes in um, ca in fF/um2, cp in fF/um, c0 in fF)
#
# The kit's model (libs.tech/combined) is C = ca*(w+dw)*(l+dw)
#   = ca*w*l + (ca*dw/2)*2*(w+l) + ca*dw^2,   so cp = ca*dw/2 and c0 = ca*dw^2.
# Per cap corner (continuous/parameters_cap_{nom,low,high}.spice: sw_cap_mim_ca, sw_cap_mim_dw):
#   typ  (tt, cap nom):        ca 2.00 fF/um2, dw 0.150 um
#   low  (ff_* corners, ll):   ca 1.78 fF/um2, dw 0.055 um
#   high (ss_* corners, hh):   ca 2.23 fF/um2, dw 0.245 um
# A production tester measures one density figure (the wafer's process-control capacitor);
# from_density takes dw from that density, piecewise-linear between the three kit corners,
# because assuming typical dw is +5.6 % off at low density and -5.1 % at high on a 3.40 um unit.
#
# Library:  source tools/capcalc.tcl
#   capcalc::coeffs CORNER                         -> dict ca cp c0 dw   (typ|low|high)
#   capcalc::value W L ?-corner C? ?-ca X -cp Y ?-c0 Z??   -> fF
#   capcalc::dw_from_density CA                    -> um
#   capcalc::from_density CA W L                   -> fF
# Command:  tclsh tools/capcalc.tcl -w W -l L ?-corner C? ?-ca X -cp Y -c0 Z? ?-density CA? ?-n N?
#   prints the value in fF (with -n N: each plate and the total); bad input: "capcalc: ..."
#   on stderr, exit 2.

namespace eval capcalc {
    # The kit's sky130_fd_pr__cap_mim_m3_1 coefficients: corner -> {ca fF/um2, dw um}.
    # tests/capcalc_test.tcl checks these against the kit's parameter files.
    variable kit {
        low  {ca 1.78 dw 0.055}
        typ  {ca 2.00 dw 0.150}
        high {ca 2.23 dw 0.245}
    }
    namespace export coeffs value dw_from_density from_density
}

# A finite number, or an error naming what it is for.
proc capcalc::Num {what x} {
    if {![string is double -strict $x]} {
        error "$what must be a number, got \"$x\""
    }
    if {$x != $x || abs($x) == Inf} {
        error "$what must be a finite number, got \"$x\""
    }
    return [expr {double($x)}]
}

proc capcalc::Positive {what x} {
    set v [Num $what $x]
    if {$v <= 0} {
        error "$what must be positive, got $x"
    }
    return $v
}

# coeffs CORNER -> dict {ca .. cp .. c0 .. dw ..}
proc capcalc::coeffs {corner} {
    variable kit
    if {![dict exists $kit $corner]} {
        error "unknown corner \"$corner\": use typ, low or high"
    }
    set ca [dict get $kit $corner ca]
    set dw [dict get $kit $corner dw]
    return [dict create ca $ca cp [expr {$ca*$dw/2.0}] c0 [expr {$ca*$dw*$dw}] dw $dw]
}

# value W L ?-corner typ|low|high? ?-ca X -cp Y ?-c0 Z?? -> fF
# Given -ca and -cp override the corner; -c0 defaults to 0 with them.
proc capcalc::value {w l args} {
    set w [Positive "width" $w]
    set l [Positive "length" $l]
    if {[llength $args] % 2} {
        error "options come in pairs: -corner C, -ca X, -cp Y, -c0 Z"
    }
    set corner typ
    set given {}
    foreach {opt arg} $args {
        switch -exact -- $opt {
            -corner { set corner $arg }
            -ca     { dict set given ca [Positive "ca" $arg] }
            -cp     { dict set given cp [Num "cp" $arg] }
            -c0     { dict set given c0 [Num "c0" $arg] }
            default { error "unknown option \"$opt\": use -corner, -ca, -cp, -c0" }
        }
    }
    set k [coeffs $corner]
    if {[dict size $given]} {
        if {![dict exists $given ca] || ![dict exists $given cp]} {
            error "-ca and -cp go together (and -c0 only with them)"
        }
        set k [dict merge {c0 0.0} $given]
    }
    dict with k {}
    return [expr {$ca*$w*$l + $cp*2.0*($w + $l) + $c0}]
}

# dw_from_density CA -> dw (um), piecewise-linear in ca through the kit's low, typ and high
# corners; beyond them the nearer segment is extended.
proc capcalc::dw_from_density {ca} {
    set ca [Positive "density" $ca]
    set lo [coeffs low]; set ty [coeffs typ]; set hi [coeffs high]
    if {$ca <= [dict get $ty ca]} {
        set a $lo; set b $ty
    } else {
        set a $ty; set b $hi
    }
    set ca0 [dict get $a ca]; set dw0 [dict get $a dw]
    set ca1 [dict get $b ca]; set dw1 [dict get $b dw]
    return [expr {$dw0 + ($dw1 - $dw0)*($ca - $ca0)/($ca1 - $ca0)}]
}

# from_density CA W L -> fF: the tester's value from the one density it measures.
proc capcalc::from_density {ca w l} {
    set dw [dw_from_density $ca]
    set w [Positive "width" $w]
    set l [Positive "length" $l]
    if {$w + $dw <= 0 || $l + $dw <= 0} {
        error "density $ca gives dw $dw um, which leaves no plate of $w x $l um"
    }
    return [value $w $l -ca $ca -cp [expr {$ca*$dw/2.0}] -c0 [expr {$ca*$dw*$dw}]]
}

# The command form.
proc capcalc::main {argv} {
    if {[llength $argv] % 2} {
        error "usage: capcalc.tcl -w W -l L ?-corner typ|low|high? ?-ca X -cp Y -c0 Z? ?-density CA? ?-n N?"
    }
    set opts {}
    foreach {opt arg} $argv {
        if {$opt ni {-w -l -corner -ca -cp -c0 -density -n}} {
            error "unknown option \"$opt\": use -w -l -corner -ca -cp -c0 -density -n"
        }
        dict set opts $opt $arg
    }
    foreach need {-w -l} {
        if {![dict exists $opts $need]} {
            error "$need is required (sizes in um)"
        }
    }
    set n 1
    if {[dict exists $opts -n]} {
        set n [dict get $opts -n]
        if {![string is integer -strict $n] || $n < 1} {
            error "-n must be a positive whole number, got \"$n\""
        }
    }
    set w [dict get $opts -w]
    set l [dict get $opts -l]
    if {[dict exists $opts -density]} {
        foreach o {-corner -ca -cp -c0} {
            if {[dict exists $opts $o]} {
                error "-density sets the coefficients itself: drop $o"
            }
        }
        set c [from_density [dict get $opts -density] $w $l]
    } else {
        set pass {}
        foreach o {-corner -ca -cp -c0} {
            if {[dict exists $opts $o]} { lappend pass $o [dict get $opts $o] }
        }
        set c [value $w $l {*}$pass]
    }
    if {$n == 1} {
        puts [format "%.4f fF" $c]
    } else {
        puts [format "%.4f fF each, %d plates, %.4f fF total" $c $n [expr {$c*$n}]]
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {capcalc::main $::argv} msg]} {
        puts stderr "capcalc: $msg"
        exit 2
    }
}
