# mca_injector layout

if {[catch {

source [file join [file dirname [info script]] paint.tcl]

load mca_injector -silent
units internal

# Two rows: pfets on YP in one n-well, nfets on YN, every device in its own tap ring. A
# column at x has its gate pad facing the gap between the rows, its left strip at x - dx and
# its right strip at x + dx (dx = l/2 + 0.145). Places are in um; the script writes
# mca_injector.gds into the working folder.
set YN 0.0
set YP 6.4
set YPS [expr {$YP + 0.18}]    ;# pfet strips' centre
set YNS [expr {$YN - 0.155}]   ;# nfet strips' centre

# a strip's source tied to its rail
proc ptie {x} { R m1 [expr {$x - 0.115}] $::YPS [expr {$x + 0.115}] [expr {$::YP + 1.0}] }
proc ntie {x} { R m1 [expr {$x - 0.115}] [expr {$::YN - 1.0}] [expr {$x + 0.115}] $::YNS }

# a horizontal m1 link at the strips' height, and a vertical bar across the gap
proc plink {x0 x1} { R m1 [expr {min($x0, $x1) - 0.115}] [expr {$::YPS - 0.115}] [expr {max($x0, $x1) + 0.115}] [expr {$::YPS + 0.115}] }
proc nlink {x0 x1} { R m1 [expr {min($x0, $x1) - 0.115}] [expr {$::YNS - 0.115}] [expr {max($x0, $x1) + 0.115}] [expr {$::YNS + 0.115}] }
proc bar {x} { R m1 [expr {$x - 0.115}] [expr {$::YNS - 0.115}] [expr {$x + 0.115}] [expr {$::YPS + 0.115}] }

# a gate bar from the nfet's pad up to the pfet's pad
proc gatebar {x} { R m1 [expr {$x - 0.145}] [expr {$::YN + 0.33}] [expr {$x + 0.145}] [expr {$::YP - 0.56}] }

# track in the gap: m2 (via1 at each pin) or m3 (via1 and via2 at each pin)
proc track2 {y xs} {
    R m2 [tcl::mathfunc::min {*}$xs] [expr {$y - 0.13}] [tcl::mathfunc::max {*}$xs] [expr {$y + 0.13}]
    foreach x $xs { V via1 $x $y 0.26 0.26 }
}
proc track3 {y xs} {
    R m3 [tcl::mathfunc::min {*}$xs] [expr {$y - 0.2}] [tcl::mathfunc::max {*}$xs] [expr {$y + 0.2}]
    foreach x $xs { stack $x $y 1 3 }
}

# inverter: P 0.84/0.25, N 0.42/0.15; output bar at x + 1.3
proc inv {name x} {
    pdev ${name}P sky130_fd_pr__pfet_01v8 0.84 0.25 $x
    ndev ${name}N sky130_fd_pr__nfet_01v8 0.42 0.15 $x
    ptie [expr {$x - 0.27}]
    ntie [expr {$x - 0.22}]
    plink [expr {$x + 0.27}] [expr {$x + 1.3}]
    nlink [expr {$x + 0.22}] [expr {$x + 1.3}]
    bar [expr {$x + 1.3}]
    gatebar $x
}

# NOR: inputs a at xa, b at xb; series pfets 0.84/0.5 joined by m; output bar at xb + 1.3
proc nor {name xa xb} {
    pdev ${name}PA sky130_fd_pr__pfet_01v8 0.84 0.5 $xa
    pdev ${name}PB sky130_fd_pr__pfet_01v8 0.84 0.5 $xb
    ndev ${name}NA sky130_fd_pr__nfet_01v8 0.42 0.15 $xa
    ndev ${name}NB sky130_fd_pr__nfet_01v8 0.42 0.15 $xb
    ptie [expr {$xa - 0.395}]
    plink [expr {$xa + 0.395}] [expr {$xb - 0.395}]
    plink [expr {$xb + 0.395}] [expr {$xb + 1.3}]
    ntie [expr {$xa - 0.22}]
    ntie [expr {$xb - 0.22}]
    nlink [expr {$xb + 0.22}] [expr {$xb + 1.3}]
    bar [expr {$xb + 1.3}]
    # NA's drain passes over NB on m2
    V via1 [expr {$xa + 0.22}] $::YNS 0.26 0.26
    V via1 [expr {$xb + 1.3}] $::YNS 0.26 0.26
    R m2 [expr {$xa + 0.22}] [expr {$::YNS - 0.13}] [expr {$xb + 1.3}] [expr {$::YNS + 0.13}]
    gatebar $xa
    gatebar $xb
}

# transmission gate: lvt P 1/0.35 and N 1/0.15 between the bars at x - 1.3 and x + 1.3; the
# gate stubs run into the gap to y (pfet) and y (nfet)
proc tg {name x yp yn} {
    pdev ${name}P sky130_fd_pr__pfet_01v8_lvt 1 0.35 $x
    ndev ${name}N sky130_fd_pr__nfet_01v8_lvt 1 0.15 $x
    plink [expr {$x - 1.3}] [expr {$x - 0.32}]
    plink [expr {$x + 0.32}] [expr {$x + 1.3}]
    nlink [expr {$x - 1.3}] [expr {$x - 0.22}]
    nlink [expr {$x + 0.22}] [expr {$x + 1.3}]
    R m1 [expr {$x - 0.155}] $yp [expr {$x + 0.155}] [expr {$::YP - 0.64}]
    R m1 [expr {$x - 0.155}] [expr {$::YN + 0.62}] [expr {$x + 0.155}] $yn
}

# columns
set X {0 2.8 5.6 8.4 11.2 14.0 17.4 20.0 22.8 25.6 28.4 31.2}
lassign $X x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11

# gap tracks: m2 low and high, m3 between
set T2LO [expr {$YN + 1.2}]
set T3A [expr {$YN + 1.9}]
set T3B [expr {$YN + 2.7}]
set T3C [expr {$YN + 3.5}]
set T2HI [expr {$YN + 4.6}]

# strobe buffer, non-overlap NORs, control chains
inv XIB1 $x0
inv XIB2 $x1
nor XNH $x2 $x3
inv XIH1 $x4
inv XIH2 $x5
inv XIL2 $x8
inv XIL1 $x9
nor XNL $x10 $x11

# the two transmission gates, one the mirror of the other about inj
tg XTGH $x6 $T2HI $T3A
tg XTGL $x7 $T2HI $T3B
set XVHI [expr {$x6 - 1.3}]
set XINJ [expr {$x6 + 1.3}]
set XVLO [expr {$x7 + 1.3}]
bar $XVHI
bar $XINJ
bar $XVLO

# control nets
track2 $T2LO [list [expr {$x0 + 1.3}] $x1 $x2]
track2 $T2LO [list [expr {$x3 + 1.3}] $x4]
track2 $T2LO [list $x9 [expr {$x11 + 1.3}]]
track2 $T2HI [list [expr {$x4 + 1.3}] $x5 $x6]
track2 $T2HI [list $x7 $x8 [expr {$x9 + 1.3}]]
track3 $T3A [list [expr {$x5 + 1.3}] $x6 $x11]
track3 $T3B [list $x3 $x7 [expr {$x8 + 1.3}]]
track3 $T3C [list [expr {$x1 + 1.3}] $x10]

# rails and the n-well
set XL -1.3
set XR [expr {$x11 + 1.6}]
R m1 $XL [expr {$YP + 0.96}] $XR [expr {$YP + 1.27}]
R m1 $XL [expr {$YN - 1.245}] $XR [expr {$YN - 0.94}]
R nwell -1.105 [expr {$YP - 1.42}] [expr {$x11 + 1.23}] [expr {$YP + 1.42}]

# ports
lab strobe m1 $x0 [expr {$YN + 3.0}] 0.29 0.3
lab vhi m1 $XVHI [expr {$YN + 3.0}] 0.23 0.3
lab vlo m1 $XVLO [expr {$YN + 3.0}] 0.23 0.3
lab inj m1 $XINJ [expr {$YN + 3.0}] 0.23 0.3
lab vdd m1 0 [expr {$YP + 1.115}] 0.3 0.31
lab vss m1 0 [expr {$YN - 1.09}] 0.3 0.3

select top cell
gds write mca_injector
} err]} {
    puts stderr "mca_injector.tcl: $err"
    exit 1
}
quit -noprompt
