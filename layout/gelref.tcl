# the drawn leaves in two rows facing one channel: the core's matched blocks below it, the
# start-up, filter and output stage above it, turned over so that their port trunks face it

set cell gelref
set ports {vdd vss vddd fast good vref}

# leaf, row, space left of it, and the net of each leaf port in the whole reference; the
# spaces keep the port trunks of the two rows out of each other's columns
set blocks {
    ptat_loop     below 0 {vdd vdd vss vss vd1 vd1 vd2 vd2 pb pb nb nb ibuf ibuf ao pamp ag pamp}
    npn_array     below 12 {vd1 vd1 vd2 vd2 vss vss}
    gain_cells    below 12 {vdd vdd vss vss vd2 vd2 pb pb v1a v1 v1 v1 vbga vbg vbg vbg release release}
    level_shifter above 30 {vdd vdd vss vss vddd vddd fast fast fast_hv fast_hv fast_hvb fast_hvb good_hv good_hv good good}
    startup       above 12 {vdd vdd vss vss pb pb nb nb vbg vbg byp byp good_hv good_hv release release}
    filter        above 12 {vdd vdd vss vss vbg vbg vfilt vfilt byp byp bypb good_hv}
    buffer        above 12 {vdd vdd vss vss vinp vfilt vinn vref vout vref ibias ibuf fast_hv fast_hv fast_hvb fast_hvb}
    c_dec         above 12 {vref vref vss vss}
}

# supplies first and wide, then the quiet nodes away from the switching lines. release runs
# beside vref, which c_dec holds, because a track above vddd crossed the risers of byp
set tracks {vss vdd vd1 vd2 pamp nb pb ibuf v1 vbg vfilt vref release byp good_hv good fast_hvb fast_hv fast vddd}
set wide {vss vdd}
set pitch 1.2
set wide_pitch 5.0

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

gds readonly true
gds rescale false
foreach {leaf row space nets} $blocks {
    gds read build/layout/$leaf.gds
}
snap internal
units microns

# each leaf's outline and port labels, in its own coordinates
foreach {leaf row space nets} $blocks {
    load $leaf
    select top cell
    set outline($leaf) [box values]
    foreach {port net} $nets {
        findlabel $port
        lassign [box values] x1 y1 x2 y2
        set label($leaf,$port) [list [expr {($x1 + $x2) / 2.0}] $y1 $y2]
    }
}

# track heights from the top of the lower row
set below_top 0.0
foreach {leaf row space nets} $blocks {
    if {$row eq "below"} {
        lassign $outline($leaf) x1 y1 x2 y2
        set below_top [expr {max($below_top, $y2 - $y1)}]
    }
}
set y [expr {$below_top + 3.0}]
foreach net $tracks {
    if {$net in $wide} {
        set level($net) [expr {$y + $wide_pitch / 2.0}]
        set y [expr {$y + $wide_pitch}]
    } else {
        set level($net) [expr {$y + $pitch / 2.0}]
        set y [expr {$y + $pitch}]
    }
}
set above_bottom [expr {$y + 3.0}]

cellname create $cell
load $cell

# leaves placed left to right in each row
set cursor(below) 0.0
set cursor(above) 0.0
set risers {}
foreach {leaf row space nets} $blocks {
    lassign $outline($leaf) x1 y1 x2 y2
    set px [expr {$cursor($row) + $space - $x1}]
    if {$row eq "below"} {
        set py [expr {-$y1}]
        box 0 0 0 0
        getcell $leaf child 0 0 parent ${px}um ${py}um
    } else {
        set py [expr {$above_bottom + $y2}]
        box 0 0 0 0
        getcell $leaf v child 0 0 parent ${px}um ${py}um
    }
    set cursor($row) [expr {$px + $x2}]
    foreach {port net} $nets {
        lassign $label($leaf,$port) lx ly1 ly2
        set x [expr {$px + $lx}]
        if {$row eq "below"} {
            lappend risers [list $net $x [expr {$py + $ly1}] $leaf]
        } else {
            lappend risers [list $net $x [expr {$py - $ly1}] $leaf]
        }
    }
}

# two risers of different nets must not share a column where their spans overlap
foreach first $risers {
    lassign $first net x y leaf
    set span [list [expr {min($y, $level($net))}] [expr {max($y, $level($net))}]]
    foreach second $risers {
        lassign $second other ox oy
        if {$other eq $net || abs($ox - $x) >= 1.0} {
            continue
        }
        set low [expr {min($oy, $level($other))}]
        set high [expr {max($oy, $level($other))}]
        if {$low < [lindex $span 1] + 0.5 && $high > [lindex $span 0] - 0.5} {
            error "gelref: risers of $net and $other cross at x = $x"
        }
    }
}

# metal3 risers into the channel; the array's ports sit on metal4 and step down first
set left 0.0
foreach riser $risers {
    lassign $riser net x y leaf
    set end $level($net)
    if {$leaf eq "npn_array"} {
        rect via3 [expr {$x - 0.3}] [expr {$y + 0.2}] [expr {$x + 0.3}] [expr {$y + 0.8}]
        rect metal3 [expr {$x - 0.4}] [expr {min($y, $end) - 0.3}] [expr {$x + 0.4}] [expr {max($y + 1.0, $end) + 0.3}]
    } else {
        rect metal3 [expr {$x - 0.25}] [expr {min($y, $end) - 0.3}] [expr {$x + 0.25}] [expr {max($y, $end) + 0.3}]
    }
    rect via3 [expr {$x - 0.2}] [expr {$end - 0.2}] [expr {$x + 0.2}] [expr {$end + 0.2}]
    lappend reach($net) $x
    set left [expr {min($left, $x)}]
}

# metal4 tracks; the ports run out to the left edge and are labelled there
set left [expr {$left - 4.0}]
foreach net $tracks {
    if {![info exists reach($net)]} {
        error "gelref: no leaf reaches $net"
    }
    set half [expr {$net in $wide ? 1.5 : 0.25}]
    set start [expr {$net in $ports ? $left : [tcl::mathfunc::min {*}$reach($net)] - 0.4}]
    set end [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.4}]
    rect metal4 $start [expr {$level($net) - $half}] $end [expr {$level($net) + $half}]
    if {$net in $ports} {
        box ${left}um [expr {$level($net) - $half}]um [expr {$left + 1.0}]um [expr {$level($net) + $half}]um
        label $net FreeSans 0.4 0 0 0 c metal4
        port make
    }
}

select top cell
file mkdir build/layout
gds write build/layout/$cell.gds
quit -noprompt
