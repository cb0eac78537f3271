source [file join [file dirname [info script]] common.tcl]

# DEVICE SIZES
# w is per finger, and units counts the cells of that size placed in the plan below. Every
# pair that sets a tail current is drawn from equal fingers about a common centre.
#               kind  w      l     nf  units
set size(i0)   {pmos  7      2     1   6}
set size(ib)   {pmos  7      2     1   2}
set size(cli)  {pmos  1.75   2     1   2}
set size(clo)  {pmos  1.75   2     1   2}
set size(id)   {pmos  1.75   2     1   1}
set size(off)  {pmos  1.75   7.3   1   1}
set size(rd)   {pmos  2      2     1   1}
set size(pd)   {pmos  3.5    1     1   2}
set size(pm)   {pmos  3.5    1     1   2}
set size(mon1) {pmos  3      0.5   2   5}
set size(mon2) {pmos  3      0.5   1   2}
set size(m4)   {pmos  1      2     1   2}
set size(m5)   {pmos  0.75   2     1   2}
set size(sink) {nmos  2      2     1   10}
set size(m3)   {nmos  0.5    4     1   2}
set size(m6)   {nmos  0.5    4     1   2}
set size(nd)   {nmos  1      2     1   2}
set size(nt)   {nmos  1      2     13  2}
set size(sn)   {nmos  2      1     1   1}
set size(cc)   {nmos  5      4     4   1}
set size(sw)   {nmos  1      0.45  1   3}
set size(dsrc) {pmos  7      2     1   3}   ;# end dummies, each the finger beside it
set size(dmon) {pmos  3      0.5   1   2}
set size(dva)  {pmos  1      2     1   2}
set size(dsnk) {nmos  2      2     1   2}
set size(dm3)  {nmos  0.5    4     1   2}
set size(dnt)  {nmos  1      2     1   4}
set size(dpd)  {pmos  3.5    1     1   2}
set size(rr)   {pmos  2      2     1   1}
set size(cr)   {pmos  4      0.5   4   1}
set size(cat)  {pmos  4      0.5   3   1}
set size(q1)   {pmos  3.5    1     2   1}
set size(q2)   {pmos  4      0.5   2   1}
set size(qc)   {pmos  1      3     1   1}
set size(qs)   {nmos  0.5    4     1   1}

set top hr_gmeq
load $top
box 0 0 0 0

# PLACEMENT
# Each entry is a size, then the gate, drain and source nets; a gate of "tie" marks a dummy
# with every terminal on its row's tie. Even contacts are sources and odd ones drains.
set nplan {
    {dsnk tie} {sink nbias vcl vcr} {sink nbias vcr vss} {sink nbias vmon vr} {sink nbias vr vss}
    {sink nbias y yf1} {sink nbias y vss} {sink nbias yf1 yf2} {sink nbias yf2 vss} {sink nbias xc vss}
    {sink nbias lb_a xc} {dsnk tie}
    -
    {dm3 tie} {m3 y dn vss} {m6 g6 g6 vss} {m6 g6 g6 vss} {m3 y dn vss} {dm3 tie} {qs nbias vq vss}
    -
    {sn lb_b va vss} {cc lb_b vss vss} {sw enb_hv lb_a vss} {sw enb_hv va vss} {sw enb_hv y vss}
}
set pplan {
    {dsrc tie} {i0 pbias tailp vdd} {i0 pbias tailp vdd} {cli pbias sn vdd} {clo pbias so vdd}
    {i0 pbias tailp vdd} {id pbias g6 vdd} {off pbias dn vdd} {i0 pbias tailp vdd} {clo pbias so vdd}
    {cli pbias sn vdd} {i0 pbias tailp vdd} {i0 pbias tailp vdd} {dsrc tie} {rd vmon vmon vdd}
    {rr vrep vrep vdd} {cr vcl vcl vrep} {cat vcl vss vmon} {dpd tie} {pd dn dn sn} {pm dn rn so}
    {pm dn rn so} {pd dn dn sn} {q1 q1 q1 vdd} {dpd tie} {q2 vq vq q1} {qc vq vss dn}
    {ib pbias va vdd} {ib pbias va vdd} {dsrc tie}
    |
    {dmon tie} {mon1 vmon vss tailp} {mon1 vmon vss tailp} {mon2 vmon y tailp} {mon1 vmon vss tailp}
    {mon2 vmon y tailp} {mon1 vmon vss tailp} {mon1 vmon vss tailp} {dmon tie}
    |
    {dva tie} {m4 y y va} {m5 g6 lb_a va} {m5 g6 lb_a va} {m4 y y va} {dva tie}
}
set wellnets {vdd tailp va}

# The n tail mirror is two rows at the left end of the n row, each a 13-finger half of xmnt
# and one finger of xmnd, crossed so that both centroids fall in the middle of the pair.
set tailupper {{dnt tie} {nt rn tailn vss} {nd rn rn vss} {dnt tie}}
set taillower {{dnt tie} {nd rn rn vss} {nt rn tailn vss} {dnt tie}}
set groupgap 2.0
set wellgap 4.0

set leftpins {tailn tailp}
set rightpins {lb_a lb_b nbias pbias en_hv enb_hv}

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

proc place_groups {groups x0 yedge gap {draw 1}} {
    set placed {}
    set x $x0
    foreach group $groups {
        set entries {}
        foreach item $group {lappend entries [lrange $item 1 end]}
        set devices [row $entries $x $yedge $draw]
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

# Where each net meets the channel, as a list of x, from the device plan.
proc reach {pairs stripnet reachvar} {
    upvar $reachvar reach
    foreach pair $pairs {
        lassign $pair entry dev
        lassign $entry name gate drain source
        if {$gate eq "tie"} continue
        for {set i 0} {$i <= [dict get $dev nf]} {incr i} {
            set net [expr {$i % 2 ? $drain : $source}]
            if {$net ne $stripnet} {dict lappend reach $net [contact_x $dev $i]}
        }
        dict lappend reach $gate [dict get $dev gx]
    }
}

# Packs the nets onto as few tracks as their spans allow, first come first placed from the
# left, and returns the number of tracks. Two nets of the loop never run side by side, since
# coupling between them took 6 degrees off the loop's phase margin.
proc pack {reach y0 apart} {
    set spans {}
    dict for {net xs} $reach {
        lappend spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set slots {}
    set ::tracks [dict create]
    set ::spans [dict create]
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net x1 x2
        set slot 0
        while {![fits $slots $slot $net $x1 $x2 $apart]} {incr slot}
        while {[llength $slots] <= $slot} {lappend slots {}}
        lset slots $slot [concat [lindex $slots $slot] [list [list $net $x1 $x2]]]
        dict set ::tracks $net [expr {$y0 + $slot * $::trackpitch}]
        dict set ::spans $net [list $x1 $x2]
    }
    return [llength $slots]
}

proc fits {slots slot net x1 x2 apart} {
    foreach other [lindex $slots $slot] {
        lassign $other name ox1 ox2
        if {$x1 < $ox2 + 0.9 && $ox1 < $x2 + 0.9} {return 0}
    }
    if {$net ni $apart} {return 1}
    foreach neighbour [list [expr {$slot - 1}] [expr {$slot + 1}]] {
        if {$neighbour < 0} continue
        foreach other [lindex $slots $neighbour] {
            lassign $other name ox1 ox2
            if {$name in $apart && $x1 < $ox2 && $ox1 < $x2} {return 0}
        }
    }
    return 1
}

proc draw_tracks {} {
    dict for {net xs} $::spans {
        lassign $xs x1 x2
        hline metal3 [track_y $net] $x1 $x2
        puts "track $net at [track_y $net] from $x1 to $x2"
    }
}

set keys {}
foreach entry [concat $tailupper $taillower $nplan $pplan] {
    if {$entry ni {- |}} {lappend keys [lindex $entry 0]}
}
check_units $keys

# N ROW
# The row stands on the vss rail at y = 0.
set nheight 0
foreach name [array names size] {
    lassign $size($name) kind w
    if {$kind eq "nmos" && $w > $nheight} {set nheight $w}
}
set nyedge [expr {1.0 + $nheight}]
set upper [lindex [place_groups [groups $tailupper -] 0 $nyedge 0] 0]
set lower [lindex [place_groups [groups $taillower -] 0 [expr {1.0 + [lindex $size(nt) 1]}] 0] 0]
set tailx2 [span $upper x2 max]
set ngroups [place_groups [groups $nplan -] [expr {$tailx2 + $groupgap}] $nyedge $groupgap]
set nall [concat {*}$ngroups]
set nstrip 0.0
set nx2 [span $nall x2 max]

# CHANNEL
# The p row is planned first without drawing, so that every net's span is known.
set pgroups [groups $pplan |]
set pplanned [place_groups $pgroups 0 0 $wellgap 0]
set px2 [span [concat {*}$pplanned] x2 max]
set xleft [expr {-0.8 - $wellmargin}]
set xright [expr {max($nx2, $px2) + 0.8 + $wellmargin}]

set reach [dict create]
reach $nall vss reach
reach $upper none reach
foreach pair $upper {
    lassign $pair entry dev
    if {[lindex $entry 1] eq "tie"} {
        for {set i 0} {$i <= [dict get $dev nf]} {incr i} {dict lappend reach vss [contact_x $dev $i]}
    }
}
foreach pairs $pplanned wellnet $wellnets {reach $pairs $wellnet reach}
set vsstap [expr {[dict get [lindex $nall 0 1] x2] + 0.65}]
dict lappend reach vss $vsstap
foreach pairs [lrange $pplanned 1 end] wellnet [lrange $wellnets 1 end] {
    dict lappend reach $wellnet [expr {[dict get [lindex $pairs 0 1] x2] + 0.65}]
}
set jogx [dict create tailn [expr {$xleft + 0.45}] tailp [expr {$xleft + 1.05}]]
foreach net $leftpins {dict lappend reach $net [dict get $jogx $net]}
set rnriser [dict get [lindex $upper 2 1] gx]

# The kick capacitor's plates come down over the gates of long pMOS, where no pMOS terminal
# drops on Metal4 within 0.6 um.
set pdrops {}
set candidates {}
foreach pairs $pplanned {
    foreach pair $pairs {
        set dev [lindex $pair 1]
        for {set i 0} {$i <= [dict get $dev nf]} {incr i} {lappend pdrops [contact_x $dev $i]}
        lappend pdrops [dict get $dev gx]
        if {[dict get $dev l] >= 2} {
            lappend candidates [expr {[contact_x $dev 0] + [dict get $dev pitch] / 2.0}]
        }
    }
}
set kickside 7.0   ;# xckick, w and l
set plate [expr {$kickside / 2.0 + 0.6}]
proc clear_of {x drops} {
    foreach px $drops {if {abs($px - $x) < 0.6} {return 0}}
    return 1
}
set rnxs [dict get $reach rn]
set kickgoal [expr {([tcl::mathfunc::min {*}$rnxs] + [tcl::mathfunc::max {*}$rnxs]) / 2.0}]
set kickx {}
foreach x [lsort -real $candidates] {
    if {![clear_of $x $pdrops]} continue
    if {$kickx eq {} || abs($x - $kickgoal) < abs($kickx - $kickgoal)} {set kickx $x}
}
set islandx {}
foreach x [lsort -real $candidates] {
    if {$x >= $kickx + $plate + 1.2 && [clear_of $x $pdrops]} {
        set islandx $x
        break
    }
}
dict lappend reach rn $kickx
dict lappend reach tailp $islandx
foreach net $rightpins {dict lappend reach $net [expr {$xright - 0.15}]}
dict lappend reach en_hv [expr {$xright - 2.0}]
set ybottom [expr {$nyedge + 1.3}]
set ntracks [pack $reach $ybottom {lb_a lb_b va y g6 dn rn}]
draw_tracks
set ytop [expr {$ybottom + ($ntracks - 1) * $trackpitch}]

# P ROW
# One well a group: the current sources at vdd, the monitor pair at tailp, M4 and M5 at va.
set pyedge [expr {$ytop + 1.0}]
set pplaced [place_groups $pgroups 0 $pyedge $wellgap]

# TIES, WELLS AND RAILS
tie_strip ptap 0 $nx2 $nstrip
foreach pairs $nall {
    lassign $pairs entry dev
    wire_device $entry $dev vss $nstrip
}
strip_to_track nmos $vsstap $nstrip vss

# TAIL MIRROR
# The upper row reaches the channel for every terminal, vss included. In the lower row the
# sources go to the rail, the gates and the diode's drain join on a Metal1 bar that rises to
# the rn track beside the upper diode's own gate via, and the drains meet on a Metal3 bus that
# climbs to tailn on Metal4 in the left margin.
foreach pair $upper {
    lassign $pair entry dev
    if {[lindex $entry 1] eq "tie"} {
        gate_to_contact $dev 0
        for {set i 0} {$i <= [dict get $dev nf]} {incr i} {sd_to_track $dev $i vss}
    } else {
        wire_device $entry $dev none $nstrip
    }
}
set gatey [dict get [lindex $lower 1 1] gy]
set tailbus [expr {$gatey + 0.7}]
set busx2 0
foreach pair $lower {
    lassign $pair entry dev
    lassign $entry name gate drain
    if {$gate eq "tie"} {
        dummy_tied $dev $nstrip
        continue
    }
    for {set i 0} {$i <= [dict get $dev nf]} {incr i} {
        set x [contact_x $dev $i]
        set columntop [expr {[dict get $dev m2y2] - 0.15}]
        if {$i % 2 == 0} {
            sd_to_strip $dev $i $nstrip
        } elseif {$drain eq "rn"} {
            rect metal1 [expr {$x - 0.15}] [expr {[dict get $dev y2] - 0.3}] [expr {$x + 0.15}] \
                [expr {$gatey + 0.08}]
        } else {
            vline metal2 $x $columntop $tailbus
            via 2 $x $tailbus
            set busx2 [expr {max($busx2, $x)}]
        }
    }
}
rect metal1 [dict get [lindex $lower 1 1] px1] [expr {$gatey - 0.08}] $rnriser [expr {$gatey + 0.08}]
via 1 $rnriser $gatey
vline metal2 $rnriser $gatey [track_y rn]
hline metal3 $tailbus [dict get $jogx tailn] $busx2
via 3 [dict get $jogx tailn] $tailbus
vline metal4 [dict get $jogx tailn] $tailbus [track_y tailn]
via 3 [dict get $jogx tailn] [track_y tailn]

set welltop 0
foreach pairs $pplaced wellnet $wellnets {
    set gx1 [span $pairs x1 min]
    set gx2 [span $pairs x2 max]
    set strip [expr {[span $pairs y2 max] + 1.0}]
    set welltop [expr {max($welltop, $strip + 0.8)}]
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
        set vddx1 $gx1
        set vddx2 $gx2
    }
}
set vddrail [expr {$welltop + $wellmargin + $railwidth / 2.0}]
rail vss $xleft $xright $nstrip
rail vdd $xleft $xright $vddrail

# The vdd well's tie joins the rail above it at both ends of the strip.
foreach x [list $vddx1 $vddx2] {
    rect metal1 [expr {$x - 0.15}] $vddstrip [expr {$x + 0.15}] $vddrail
}

# KICK CAPACITOR
# The MIM's bottom plate (rn) lies over the channel and takes a via stack down to the rn track.
# The top plate (tailp) reaches on TopMetal1 to a Metal5 island beside the plate, which drops
# to the tailp track.
set mim [magic::gencell_makecell sg13g2::cap_cmim w $kickside l $kickside]
load $top
set yrn [track_y rn]
set ytp [track_y tailp]
set kicky [expr {$yrn + $plate - 0.6}]
getcell $mim child 0 0 parent $kickx $kicky
select clear
via 3 $kickx $yrn 0.2
pad via4 $kickx $yrn 0.1
via 3 $islandx $ytp 0.2
rect metal6 $kickx [expr {$kicky - 0.82}] [expr {$islandx + 0.82}] [expr {$kicky + 0.82}]
rect metal6 [expr {$islandx - 0.82}] [expr {min($ytp, $kicky) - 0.82}] [expr {$islandx + 0.82}] \
    [expr {max($ytp, $kicky) + 0.82}]
pad metal5 $islandx $ytp 0.5
pad via4 $islandx $ytp 0.1
pad via5 $islandx $ytp 0.31

# PORTS
# The tails face hr_inpairs on the left edge at the heights of the pin plan, the rest leave
# on the right edge.
foreach net $leftpins {
    edge_pin $net [dict get $jogx $net] [track_y $net] $xleft $tailpin($net)
}
foreach net $rightpins {
    port_label $net metal3 [expr {$xright - 0.2}] [track_y $net]
}

finish $top
quit -noprompt
