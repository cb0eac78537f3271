# Drawing procedures shared by the core cells. Every coordinate is in um.

units microns
set devcache [dict create]
set trackpitch 0.6
set wirewidth 0.3
set unitgap 1.3

# PIN PLAN
# Both cells sit on one vss rail at y = 0 and meet at the edge where hr_inpairs ends and
# hr_gmeq begins. The tails cross that edge on Metal3 at these heights.
set railwidth 0.6
set wellmargin 0.9   ;# half of NW.b1, so that abutted wells keep 1.8 um apart
array set tailpin {tailn 10.95 tailp 21.1}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pad {layer x y {half 0.15}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Metals are painted before the cut, so that the cut is not painted over.
# Pads in a stack are 0.4 um square to meet the 0.144 um2 minimum area of Metal2 and Metal3.
proc via {level x y {half 0.15}} {
    set lower [dict get {1 metal1 2 metal2 3 metal3} $level]
    set upper [dict get {1 metal2 2 metal3 3 metal4} $level]
    pad $lower $x $y $half
    pad $upper $x $y $half
    pad via$level $x $y 0.1
}

proc vline {layer x y1 y2} {
    set h [expr {$::wirewidth / 2.0}]
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect $layer [expr {$x - $h}] [expr {$y1 - $h}] [expr {$x + $h}] [expr {$y2 + $h}]
}

proc hline {layer y x1 x2} {
    set h [expr {$::wirewidth / 2.0}]
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    rect $layer [expr {$x1 - $h}] [expr {$y - $h}] [expr {$x2 + $h}] [expr {$y + $h}]
}

set pins {}

proc port_label {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
    lappend ::pins [list $name $layer $x $y]
}

# DEVICES
# A device is a kit generator cell. The nMOS row keeps its gate contacts on top and the
# pMOS row at the bottom, both facing the wiring channel, and each row is aligned on the
# diffusion edge that faces the channel.
proc measure {kind w l nf} {
    global devcache top
    set key [list $kind $w $l $nf]
    if {![dict exists $devcache $key]} {
        if {$kind eq "nmos"} {
            set gates {topc 1 botc 0}
            set diff hvndiff
        } else {
            set gates {topc 0 botc 1}
            set diff hvpdiff
        }
        set cell [magic::gencell_makecell sg13g2::sg13_hv_$kind w $w l $l nf $nf m 1 \
            guard 0 conn_gates 1 {*}$gates viagate 0]
        load $cell
        set boxes {}
        foreach layer [list $diff polycont metal2] {
            select top cell
            select area $layer
            lappend boxes [select bbox]
        }
        select clear
        load $top
        dict set devcache $key [list $cell {*}$boxes]
    }
    return [dict get $devcache $key]
}

proc geometry {kind w l nf x yedge} {
    lassign [measure $kind $w $l $nf] cell diffbox polybox m2box
    lassign $diffbox dx1 dy1 dx2 dy2
    lassign $polybox px1 py1 px2 py2
    lassign $m2box mx1 my1 mx2 my2
    if {$kind eq "nmos"} {
        set y [expr {$yedge - $dy2}]
    } else {
        set y [expr {$yedge - $dy1}]
    }
    return [dict create kind $kind nf $nf l $l cell $cell x $x y $y \
        x1 [expr {$x + $dx1}] x2 [expr {$x + $dx2}] \
        y1 [expr {$y + $dy1}] y2 [expr {$y + $dy2}] \
        m2y1 [expr {$y + $my1}] m2y2 [expr {$y + $my2}] \
        px1 [expr {$x + $px1}] gy [expr {$y + ($py1 + $py2) / 2.0}] \
        cx0 [expr {$x + $dx1 + 0.15}] pitch [expr {$l + 0.38}] \
        gx [expr {$x + $dx2 + 0.55}]]
}

proc device {kind w l nf x yedge} {
    set dev [geometry $kind $w $l $nf $x $yedge]
    getcell [dict get $dev cell] child 0 0 parent [dict get $dev x] [dict get $dev y]
    select clear
    return $dev
}

# Places a row of devices left to right, each entry {kind w l nf}, with the row's left
# diffusion edge at x0 and its channel-side edge at yedge. Returns the devices in order.
# With draw 0 it only returns where they would go.
proc row {entries x0 yedge {draw 1}} {
    set out {}
    set x $x0
    foreach entry $entries {
        lassign $entry kind w l nf
        set width [expr {$nf * ($l + 0.38) + 0.3}]
        set xc [expr {$x + $width / 2.0}]
        if {$draw} {
            lappend out [device $kind $w $l $nf $xc $yedge]
        } else {
            lappend out [geometry $kind $w $l $nf $xc $yedge]
        }
        set x [expr {$x + $width + $::unitgap}]
    }
    return $out
}

proc row_width {entries} {
    set width [expr {-$::unitgap}]
    foreach entry $entries {
        lassign $entry kind w l nf
        set width [expr {$width + $nf * ($l + 0.38) + 0.3 + $::unitgap}]
    }
    return $width
}

proc contact_x {dev i} {
    return [expr {[dict get $dev cx0] + $i * [dict get $dev pitch]}]
}

# WIRING
# nMOS terminals rise to the channel on Metal2; pMOS terminals drop to it on Metal4, so
# the two rows never meet on one layer. Channel tracks are Metal3.
proc track_y {net} {
    return [dict get $::tracks $net]
}

# A pMOS terminal at (x, y) down to its track at ty, through a via stack onto Metal4.
proc drop_to_track {x y ty} {
    via 2 $x $y 0.2
    via 3 $x $y 0.2
    vline metal4 $x $y $ty
    via 3 $x $ty
}

proc sd_to_track {dev i net} {
    set x [contact_x $dev $i]
    set ty [track_y $net]
    if {[dict get $dev kind] eq "nmos"} {
        vline metal2 $x [expr {[dict get $dev m2y2] - 0.15}] $ty
        via 2 $x $ty
    } else {
        set y [expr {[dict get $dev m2y1] + 0.2}]
        drop_to_track $x $y $ty
    }
}

proc gate_to_track {dev net} {
    set x [dict get $dev gx]
    set y [dict get $dev gy]
    set ty [track_y $net]
    rect metal1 [dict get $dev px1] [expr {$y - 0.08}] $x [expr {$y + 0.08}]
    via 1 $x $y
    if {[dict get $dev kind] eq "nmos"} {
        vline metal2 $x $y $ty
        via 2 $x $ty
    } else {
        drop_to_track $x $y $ty
    }
}

# Source or drain to the tie strip on the far side of the row.
proc sd_to_strip {dev i stripy} {
    set x [contact_x $dev $i]
    if {[dict get $dev kind] eq "nmos"} {
        vline metal2 $x [expr {[dict get $dev m2y1] + 0.15}] $stripy
    } else {
        vline metal2 $x [expr {[dict get $dev m2y2] - 0.15}] $stripy
    }
    via 1 $x $stripy
}

# A tie strip joined to its net's track through the gap at x.
proc strip_to_track {kind x stripy net} {
    set ty [track_y $net]
    via 1 $x $stripy
    if {$kind eq "nmos"} {
        vline metal2 $x $stripy $ty
        via 2 $x $ty
    } else {
        drop_to_track $x $stripy $ty
    }
}

# Gate joined to contact i on Metal1, for dummies.
proc gate_to_contact {dev i} {
    set x [contact_x $dev $i]
    set y [dict get $dev gy]
    rect metal1 [dict get $dev px1] [expr {$y - 0.08}] [expr {$x + 0.15}] [expr {$y + 0.08}]
    if {[dict get $dev kind] eq "nmos"} {
        rect metal1 [expr {$x - 0.15}] [expr {[dict get $dev y2] - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.08}]
    } else {
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.08}] [expr {$x + 0.15}] [expr {[dict get $dev y1] + 0.3}]
    }
}

# A dummy with every terminal on the tie strip.
proc dummy_tied {dev stripy} {
    gate_to_contact $dev 0
    for {set i 0} {$i <= [dict get $dev nf]} {incr i} {
        sd_to_strip $dev $i $stripy
    }
}

# TIES
# A substrate (p+) or well (n+) tie strip on Metal1 from x1 to x2 at y.
proc tie_strip {kind x1 x2 y} {
    if {$kind eq "ptap"} {
        set contact hvpsc
        set diff hvpsd
    } else {
        set contact hvnsc
        set diff hvnsd
    }
    rect $diff [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
    rect metal1 [expr {$x1 - 0.05}] [expr {$y - 0.15}] [expr {$x2 + 0.05}] [expr {$y + 0.15}]
    rect $contact $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
}

# Channel tracks on Metal3 from x1 to x2, the first at y0, in the order given.
proc channel {nets x1 x2 y0} {
    set ::tracks [dict create]
    set y $y0
    foreach net $nets {
        dict set ::tracks $net $y
        hline metal3 $y $x1 $x2
        set y [expr {$y + $::trackpitch}]
    }
    return [expr {$y - $::trackpitch}]
}

# Every size must be placed as many times as its units column says.
proc check_units {keys} {
    foreach name [array names ::size] {
        set placed [llength [lsearch -all -exact $keys $name]]
        set units [lindex $::size($name) 4]
        if {$placed != $units} {
            error "size $name has $units units in the table and $placed in the plan"
        }
    }
}

# A supply rail on Metal1 across the whole cell, labelled at both ends.
proc rail {net x1 x2 y} {
    set h [expr {$::railwidth / 2.0}]
    rect metal1 $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
    port_label $net metal1 [expr {$x1 + 0.2}] $y
    port_label $net metal1 [expr {$x2 - 0.2}] $y
}

# A Metal3 pin from (x, y) to the cell edge at xedge, with a Metal4 jog when y is not the
# pin's height.
proc edge_pin {net x y xedge ypin} {
    if {abs($y - $ypin) > 1e-6} {
        via 3 $x $y
        vline metal4 $x $y $ypin
        via 3 $x $ypin
    }
    set h [expr {$::wirewidth / 2.0}]
    if {$xedge > $x} {
        rect metal3 [expr {$x - $h}] [expr {$ypin - $h}] $xedge [expr {$ypin + $h}]
    } else {
        rect metal3 $xedge [expr {$ypin - $h}] [expr {$x + $h}] [expr {$ypin + $h}]
    }
    set inset [expr {$xedge > $x ? -0.2 : 0.2}]
    port_label $net metal3 [expr {$xedge + $inset}] $ypin
}

proc finish {name} {
    select top cell
    puts "$name bounding box [select bbox]"
    select clear
    file mkdir build/layout
    gds write build/layout/$name.gds

    # The pin list lets the assembly label its ports without reading the cell back.
    set handle [open build/layout/$name.pins w]
    foreach pin $::pins {puts $handle $pin}
    close $handle
}
