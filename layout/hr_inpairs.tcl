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
# The row stands on the vss rail at y = 0.
set nunits [plan_sizes $nplan]
set punits [plan_sizes $pplan]
set nrow [row $nunits 0 [expr {1.0 + [lindex $size(n) 1]}]]
lassign $nrow dn1 na1 nb1 nb2 na2 dn2

# CHANNEL
# Mirror-symmetric about tailn, so that each drain and gate sees what its twin sees. The
# outer vdd tracks shield the p drains alike, and only the upper one reaches a device.
set ntop [dict get $na1 y2]
set prowwidth [row_width $punits]
set xleft [expr {-0.8 - $wellmargin}]
set xright [expr {max([row_width $nunits], $prowwidth) + 0.8 + $wellmargin}]
set x2 [expr {$xright - 0.5}]
set ybottom [expr {$ntop + 1.3}]
set ytop [channel {vdd pdp gp ndp tailn ndm gn pdm vdd} [expr {$xleft + 0.15}] $x2 $ybottom]

# P PAIR
# Same order as the n pair, in one well at tailp.
set py [expr {$ytop + 1.0}]
set prow [row $punits 0 $py]
lassign $prow dp1 pa1 pb1 pb2 pa2 dp2

# TIES AND RAILS
set pstrip 0.0
set nstrip [expr {[dict get $pa1 y2] + 1.0}]
set rowx2 [dict get $dn2 x2]
set prowx2 [dict get $dp2 x2]
set welltop [expr {$nstrip + 0.8}]
set vddrail [expr {$welltop + $wellmargin + $railwidth / 2.0}]
tie_strip ptap 0 $rowx2 $pstrip
tie_strip ntap 0 $prowx2 $nstrip
rect nwell -0.8 [expr {[dict get $pa1 y1] - 0.62}] [expr {$prowx2 + 0.8}] $welltop
rail vss $xleft $xright $pstrip
rail vdd $xleft $xright $vddrail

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

# DRAIN STUBS
# The p drains drop on Metal4 and the n drains rise on Metal2, so pdp and ndm would cross more
# tracks than their twins. The shorter ones run on past their track to the same length.
foreach dev [list $na1 $na2] {
    set x [contact_x $dev 1]
    vline metal2 $x [track_y ndp] [track_y ndm]
}
foreach dev [list $pb1 $pb2] {
    foreach i {1 3} {
        set x [contact_x $dev $i]
        vline metal4 $x [track_y pdm] [track_y pdp]
    }
}

# The vdd track climbs to its rail in the left margin, clear of the well.
set vddx [expr {$xleft + 0.4}]
via 3 $vddx $ybottom
via 3 $vddx [track_y vdd]
vline metal4 $vddx $ybottom $vddrail
via 1 $vddx $vddrail 0.2
via 2 $vddx $vddrail 0.2
via 3 $vddx $vddrail

# PORTS
# Gates and drains on the outer edge, the tails on the edge that meets hr_gmeq.
foreach net {pdp gp ndp ndm gn pdm} {
    port_label $net metal3 [expr {$xleft + 0.2}] [track_y $net]
}
if {abs([track_y tailn] - $tailpin(tailn)) > 1e-6 || abs($nstrip - $tailpin(tailp)) > 1e-6} {
    error "tails at [track_y tailn] and $nstrip, pin plan at $tailpin(tailn) and $tailpin(tailp)"
}
edge_pin tailn $x2 [track_y tailn] $xright $tailpin(tailn)
set tapx [expr {$prowx2 + 0.5}]
hline metal1 $nstrip $prowx2 $tapx
via 1 $tapx $nstrip 0.2
via 2 $tapx $nstrip 0.2
edge_pin tailp $tapx $nstrip $xright $tailpin(tailp)

finish $top
quit -noprompt
