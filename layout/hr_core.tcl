source [file join [file dirname [info script]] common.tcl]

set top hr_core
gds read build/layout/hr_inpairs.gds
gds read build/layout/hr_gmeq.gds
load $top
box 0 0 0 0

# PLACEMENT
# hr_inpairs on the left, hr_gmeq abutted on its right, both on the vss rail at y = 0.
proc extent {cell} {
    load $cell
    select top cell
    set bbox [select bbox]
    select clear
    load $::top
    return $bbox
}
lassign [extent hr_inpairs] pairsx1 pairsy1 pairsx2 pairsy2
lassign [extent hr_gmeq] gmeqx1 gmeqy1 gmeqx2 gmeqy2
set joint $pairsx2
set offset(hr_inpairs) 0.0
set offset(hr_gmeq) [expr {$joint - $gmeqx1}]

getcell hr_inpairs child 0 0 parent 0 0
identify xpairs
select clear
getcell hr_gmeq child 0 0 parent $offset(hr_gmeq) 0
identify xgmeq
select clear

# TAIL WIRES
foreach net {tailn tailp} {
    hline metal3 $tailpin($net) [expr {$joint - 1.0}] [expr {$joint + 1.0}]
}

# The vdd rails stand at each cell's own height and are joined at the abutment.
set pairsvdd [expr {$pairsy2 - $railwidth / 2.0}]
set gmeqvdd [expr {$gmeqy2 - $railwidth / 2.0}]
rect metal1 [expr {$joint - 0.5}] [expr {min($pairsvdd, $gmeqvdd) - 0.3}] \
    [expr {$joint + 0.5}] [expr {max($pairsvdd, $gmeqvdd) + 0.3}]

# PORTS
# Each leaf pin gets a pad and a label in the top cell, where LVS looks for them.
foreach cell {hr_inpairs hr_gmeq} {
    set handle [open build/layout/$cell.pins]
    foreach pin [split [string trim [read $handle]] \n] {
        lassign $pin net layer x y
        set x [expr {$x + $offset($cell)}]
        pad $layer $x $y
        port_label $net $layer $x $y
    }
    close $handle
}

finish $top
quit -noprompt
