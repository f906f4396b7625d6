# mca_range layout

if {[catch {

source [file join [file dirname [info script]] paint.tcl]

load mca_range -silent
units internal

# Two rows as in the injector: pfets on YP in one n-well, nfets on YN, every device in its
# own tap ring, gate pads facing the gap. Places are in um; the script writes mca_range.gds
# into the working folder.
set YN 0.0
set YP 4.0
set YPS [expr {$YP + 0.18}]    ;# pfet strips' centre (w 0.84 and 0.42 alike)
set YNS [expr {$YN - 0.155}]   ;# nfet strips' centre (w 0.42)

# a strip tied to its rail
proc ptie {x y} { R m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$::YP + 0.8}] }
proc ntie {x} { R m1 [expr {$x - 0.115}] [expr {$::YN - 0.8}] [expr {$x + 0.115}] $::YNS }

# horizontal m1 links at a strip's height, a vertical bar, a gate bar from pad to pad
proc link {x0 x1 y} { R m1 [expr {min($x0, $x1) - 0.115}] [expr {$y - 0.115}] [expr {max($x0, $x1) + 0.115}] [expr {$y + 0.115}] }
proc bar {x y0 y1} { R m1 [expr {$x - 0.115}] [expr {$y0 - 0.115}] [expr {$x + 0.115}] [expr {$y1 + 0.115}] }
proc gatebar {x ytop} { R m1 [expr {$x - 0.145}] [expr {$::YN + 0.33}] [expr {$x + 0.145}] $ytop }

# m2 track in the gap, via1 at each pin
proc track2 {y xs} {
    R m2 [tcl::mathfunc::min {*}$xs] [expr {$y - 0.13}] [tcl::mathfunc::max {*}$xs] [expr {$y + 0.13}]
    foreach x $xs { V via1 $x $y 0.26 0.26 }
}

# inverter: P 0.84/0.25, N 0.42/0.15; output bar at x + 1.3
proc inv {name x} {
    pdev ${name}P sky130_fd_pr__pfet_01v8 0.84 0.25 $x
    ndev ${name}N sky130_fd_pr__nfet_01v8 0.42 0.15 $x
    ptie [expr {$x - 0.27}] $::YPS
    ntie [expr {$x - 0.22}]
    link [expr {$x + 0.27}] [expr {$x + 1.3}] $::YPS
    link [expr {$x + 0.22}] [expr {$x + 1.3}] $::YNS
    bar [expr {$x + 1.3}] $::YNS $::YPS
    gatebar $x [expr {$::YP - 0.56}]
}

set X0 0.0
set X1 2.8
set X2 7.0
set TRACK [expr {$YN + 1.6}]

# input buffer: rng -> rngn -> rngp
inv XI1 $X0
inv XI2 $X1

# The two switches, drawn alike: 0.42/2 each, one column with the gate (rngp) shared.
# Their left strips are vgfx; the pfet's right strip is vdd, the nfet's is vgf.
set XGX [expr {$X2 - 2.3}]
set XGF [expr {$X2 + 2.3}]
pdev XMGP sky130_fd_pr__pfet_01v8 0.42 2 $X2
ndev XMGN sky130_fd_pr__nfet_01v8 0.42 2 $X2
link $XGX [expr {$X2 - 1.145}] $YPS
link $XGX [expr {$X2 - 1.145}] $YNS
bar $XGX $YNS $YPS
ptie [expr {$X2 + 1.145}] $YPS
link [expr {$X2 + 1.145}] $XGF $YNS
bar $XGF $YNS $TRACK
gatebar $X2 [expr {$YP - 0.35}]

# rngn to the second inverter, rngp to the switches' gate
track2 $TRACK [list [expr {$X0 + 1.3}] $X1]
track2 $TRACK [list [expr {$X1 + 1.3}] $X2]

# rails and the n-well
set XL -1.3
set XR [expr {$XGF + 0.6}]
R m1 $XL [expr {$YP + 0.75}] $XR [expr {$YP + 1.19}]
R m1 $XL [expr {$YN - 0.955}] $XR [expr {$YN - 0.725}]
R nwell -1.105 [expr {$YP - 1.34}] [expr {$X2 + 1.98}] [expr {$YP + 1.34}]

# ports
lab rng m1 $X0 [expr {$YN + 2.4}] 0.29 0.3
lab rngn m1 [expr {$X0 + 1.3}] [expr {$YN + 2.4}] 0.23 0.3
lab rngp m1 [expr {$X1 + 1.3}] [expr {$YN + 2.4}] 0.23 0.3
lab vgfx m1 $XGX [expr {$YN + 2.4}] 0.23 0.3
lab vgf m1 $XGF [expr {$TRACK - 0.3}] 0.23 0.3
lab vdd m1 0 [expr {$YP + 0.97}] 0.3 0.3
lab vss m1 0 [expr {$YN - 0.84}] 0.3 0.23

select top cell
gds write mca_range
} err]} {
    puts stderr "mca_range.tcl: $err"
    exit 1
}
quit -noprompt
