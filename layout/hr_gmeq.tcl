source [file join [file dirname [info script]] common.tcl]

# DEVICE SIZES
# w is per finger, and units counts the cells of that size placed in the plan below.
#               kind  w      l     nf  units
set size(i0)   {pmos  7      2     1   6}
set size(ib)   {pmos  7      2     1   2}
set size(cli)  {pmos  3.5    2     1   1}
set size(clo)  {pmos  3.5    2     1   1}
set size(id)   {pmos  1.75   2     1   1}
set size(off)  {pmos  1.75   7.3   1   1}
set size(rd)   {pmos  2      2     1   1}
set size(pd)   {pmos  7      1     1   1}
set size(pm)   {pmos  7      1     1   1}
set size(mon1) {pmos  3      0.5   2   5}
set size(mon2) {pmos  3      0.5   1   2}
set size(m4)   {pmos  1      2     1   2}
set size(m5)   {pmos  0.75   2     1   2}
set size(sink) {nmos  2      2     1   8}
set size(m3)   {nmos  0.5    4     1   2}
set size(m6)   {nmos  0.5    4     1   2}
set size(nd)   {nmos  2      2     1   1}
set size(nt)   {nmos  13     2     1   2}
set size(sn)   {nmos  2      1     1   1}
set size(cc)   {nmos  5      4     4   1}
set size(sw)   {nmos  1      0.45  1   3}
set size(dsrc) {pmos  7      2     1   2}   ;# end dummies, each the finger beside it
set size(dmon) {pmos  3      0.5   1   2}
set size(dva)  {pmos  1      2     1   2}
set size(dsnk) {nmos  2      2     1   2}
set size(dm3)  {nmos  0.5    4     1   2}
set size(dnt)  {nmos  13     2     1   2}

set top hr_gmeq
load $top
box 0 0 0 0

# PLACEMENT
# Each entry is a size, then the gate, drain and source nets; a gate of "tie" marks a dummy
# with every terminal on its row's tie. Even contacts are sources and odd ones drains.
set nplan {
    {dsnk tie} {sink nbias vmon vr} {sink nbias lb_a xc} {sink nbias y yf1} {sink nbias y vss}
    {sink nbias yf1 yf2} {sink nbias xc vss} {sink nbias yf2 vss} {sink nbias vr vss} {dsnk tie}
    -
    {dm3 tie} {m3 y dn vss} {m6 g6 g6 vss} {m6 g6 g6 vss} {m3 y dn vss} {dm3 tie}
    -
    {dnt tie} {nt rn tailn vss} {nd rn rn vss} {nt rn tailn vss} {dnt tie}
    -
    {sn lb_b va vss} {cc lb_b vss vss} {sw enb_hv lb_a vss} {sw enb_hv va vss} {sw enb_hv y vss}
}
set pplan {
    {dsrc tie} {i0 pbias tailp vdd} {ib pbias va vdd} {i0 pbias tailp vdd} {cli pbias sn vdd}
    {i0 pbias tailp vdd} {id pbias g6 vdd} {off pbias dn vdd} {i0 pbias tailp vdd}
    {clo pbias so vdd} {i0 pbias tailp vdd} {ib pbias va vdd} {i0 pbias tailp vdd} {dsrc tie}
    {rd vmon vmon vdd} {pd dn dn sn} {pm dn rn so}
    |
    {dmon tie} {mon1 vmon vss tailp} {mon1 vmon vss tailp} {mon2 vmon y tailp} {mon1 vmon vss tailp}
    {mon2 vmon y tailp} {mon1 vmon vss tailp} {mon1 vmon vss tailp} {dmon tie}
    |
    {dva tie} {m4 y y va} {m5 g6 lb_a va} {m5 g6 lb_a va} {m4 y y va} {dva tie}
}
set wellnets {vdd tailp va}
set groupgap 2.0
set wellgap 4.0

# Channel tracks, from the nMOS row up.
set nets {vss vr yf1 yf2 xc nbias enb_hv lb_b tailn y g6 lb_a va dn rn vmon tailp pbias sn so en_hv}

# Splits a plan into groups at the separator, each a list of {entry kind w l nf}.
proc groups {plan separator} {
    set out {}
    set group {}
    foreach entry $plan {
        if {$entry eq $separator} {
            lappend out $group
            set group {}
        } else {
            lassign $::size([lindex $entry 0]) kind w l nf
            lappend group [list $entry $kind $w $l $nf]
        }
    }
    lappend out $group
    return $out
}

proc place_groups {groups x0 yedge gap} {
    set placed {}
    set x $x0
    foreach group $groups {
        set entries {}
        foreach item $group {lappend entries [lrange $item 1 end]}
        set devices [row $entries $x $yedge]
        set pairs {}
        foreach item $group dev $devices {lappend pairs [list [lindex $item 0] $dev]}
        lappend placed $pairs
        set x [expr {$x + [row_width $entries] + $gap}]
    }
    return $placed
}

proc wire_device {entry dev stripnet stripy} {
    lassign $entry name gate drain source
    set nf [dict get $dev nf]
    if {$gate eq "tie"} {
        dummy_tied $dev $stripy
        return
    }
    for {set i 0} {$i <= $nf} {incr i} {
        set net [expr {$i % 2 ? $drain : $source}]
        if {$net eq $stripnet} {
            sd_to_strip $dev $i $stripy
        } else {
            sd_to_track $dev $i $net
        }
    }
    gate_to_track $dev $gate
}

proc span {devices key op} {
    set values {}
    foreach pair $devices {lappend values [dict get [lindex $pair 1] $key]}
    return [tcl::mathfunc::$op {*}$values]
}

set keys {}
foreach entry [concat $nplan $pplan] {
    if {$entry ni {- |}} {lappend keys [lindex $entry 0]}
}
check_units $keys

# N ROW
set ngroups [place_groups [groups $nplan -] 0 3.0 $groupgap]
set nall [concat {*}$ngroups]
set nstrip [expr {[span $nall y1 min] - 1.0}]
set nx2 [span $nall x2 max]

# CHANNEL
set pgroups [groups $pplan |]
set pwidth [expr {-$wellgap}]
foreach group $pgroups {
    set entries {}
    foreach item $group {lappend entries [lrange $item 1 end]}
    set pwidth [expr {$pwidth + [row_width $entries] + $wellgap}]
}
set x1 -1.0
set x2 [expr {max($nx2, $pwidth) + 1.2}]
set ytop [channel $nets $x1 $x2 [expr {3.0 + 1.3}]]

# en_hv is a port with no device in this cell, so its track is cut back to a stub.
set enhv [track_y en_hv]
box values [expr {$x1 + 2.0}]um [expr {$enhv - 0.15}]um [expr {$x2 + 0.15}]um [expr {$enhv + 0.15}]um
erase metal3

# P ROW
# One well a group: the current sources at vdd, the monitor pair at tailp, M4 and M5 at va.
set pyedge [expr {$ytop + 1.0}]
set pplaced [place_groups $pgroups 0 $pyedge $wellgap]

# TIES AND WELLS
tie_strip ptap 0 $nx2 $nstrip

foreach pairs $nall {
    lassign $pairs entry dev
    wire_device $entry $dev vss $nstrip
}
# The vss tie reaches the channel beside the first dummy.
set first [lindex $nall 0 1]
strip_to_track nmos [expr {[dict get $first x2] + 0.65}] $nstrip vss

foreach pairs $pplaced wellnet $wellnets {
    set gx1 [span $pairs x1 min]
    set gx2 [span $pairs x2 max]
    set strip [expr {[span $pairs y2 max] + 1.0}]
    tie_strip ntap $gx1 $gx2 $strip
    rect nwell [expr {$gx1 - 0.8}] [expr {$pyedge - 0.62}] [expr {$gx2 + 0.8}] [expr {$strip + 0.8}]
    foreach pair $pairs {
        lassign $pair entry dev
        wire_device $entry $dev $wellnet $strip
    }
    if {$wellnet ne "vdd"} {
        set first [lindex $pairs 0 1]
        strip_to_track pmos [expr {[dict get $first x2] + 0.65}] $strip $wellnet
    } else {
        set vddstrip $strip
        set vddx $gx1
    }
}

# PORTS
foreach net {tailp tailn lb_a lb_b nbias pbias en_hv enb_hv} {
    port_label $net metal3 [expr {$x1 + 0.2}] [track_y $net]
}
# The tie labels sit on a Metal1 stub, off the strip's contacts.
hline metal1 $vddstrip [expr {$vddx - 0.6}] $vddx
hline metal1 $nstrip -0.6 0
port_label vdd metal1 [expr {$vddx - 0.5}] $vddstrip
port_label vss metal1 -0.5 $nstrip

finish $top
quit -noprompt
