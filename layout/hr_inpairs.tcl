source [file join [file dirname [info script]] common.tcl]

# DEVICE SIZES
# w is per finger, and units counts the cells placed, two for each pair device.
#            kind  w     l    nf  units
set size(n)  {nmos 6.25  1    2   4}
set size(p)  {pmos 5.75  0.5  4   4}
set size(dn) {nmos 6.25  1    1   2}
set size(dp) {pmos 5.75  0.5  1   2}

set nplan {dn n n n n dn}
set pplan {dp p p p p dp}
check_units [concat $nplan $pplan]

proc plan_sizes {plan} {
    set out {}
    foreach name $plan {lappend out [lrange $::size($name) 0 3]}
    return $out
}

set top hr_inpairs
load $top
box 0 0 0 0

# N PAIR
# ABBA between end dummies; each unit has its drain in the middle and the tail at its ends.
set nunits [plan_sizes $nplan]
set punits [plan_sizes $pplan]
set nrow [row $nunits 0 3.0]
lassign $nrow dn1 na1 nb1 nb2 na2 dn2

# CHANNEL
set ntop [dict get $na1 y2]
set x1 -1.0
set x2 [expr {max([row_width $nunits], [row_width $punits]) + 1.2}]
set ytop [channel {ndp ndm tailn gp gn pdp pdm vdd} $x1 $x2 [expr {$ntop + 1.3}]]

# P PAIR
# Same order as the n pair, in one well at tailp.
set py [expr {$ytop + 1.0}]
set prow [row $punits 0 $py]
lassign $prow dp1 pa1 pb1 pb2 pa2 dp2

# TIES
set pstrip [expr {[dict get $na1 y1] - 1.0}]
set nstrip [expr {[dict get $pa1 y2] + 1.0}]
set rowx2 [dict get $dn2 x2]
set prowx2 [dict get $dp2 x2]
tie_strip ptap 0 $rowx2 $pstrip
tie_strip ntap 0 $prowx2 $nstrip
rect nwell -0.8 [expr {[dict get $pa1 y1] - 0.62}] [expr {$prowx2 + 0.8}] [expr {$nstrip + 0.8}]

# N PAIR WIRING
foreach {dev drain gate} [list $na1 ndp gp $nb1 ndm gn $nb2 ndm gn $na2 ndp gp] {
    sd_to_track $dev 0 tailn
    sd_to_track $dev 1 $drain
    sd_to_track $dev 2 tailn
    gate_to_track $dev $gate
}
dummy_tied $dn1 $pstrip
dummy_tied $dn2 $pstrip

# P PAIR WIRING
# Sources go to the well tie, which is the tail.
foreach {dev drain gate} [list $pa1 pdp gp $pb1 pdm gn $pb2 pdm gn $pa2 pdp gp] {
    foreach i {0 2 4} {sd_to_strip $dev $i $nstrip}
    foreach i {1 3} {sd_to_track $dev $i $drain}
    gate_to_track $dev $gate
}
foreach dev [list $dp1 $dp2] {
    sd_to_strip $dev 0 $nstrip
    sd_to_strip $dev 1 $nstrip
    gate_to_track $dev vdd
}

# PORTS
foreach net {ndp ndm tailn gp gn pdp pdm vdd} {
    port_label $net metal3 [expr {$x1 + 0.2}] [track_y $net]
}
# The tie labels sit on a Metal1 stub, off the strip's contacts.
hline metal1 $nstrip -0.6 0
hline metal1 $pstrip -0.6 0
port_label tailp metal1 -0.5 $nstrip
port_label vss metal1 -0.5 $pstrip

finish $top
quit -noprompt
