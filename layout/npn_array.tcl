set size 12
set pitch_x 6.7
set pitch_y 7.11

gds readonly true
gds rescale false
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load npn_array
snap internal

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Q2 every third unit from the second, in both directions, so both centroids sit at the middle
proc unit_kind {row column size} {
    if {$row < 0 || $column < 0 || $row >= $size || $column >= $size} {
        return dummy
    }
    if {$row % 3 == 1 && $column % 3 == 1} {
        return q2
    }
    return q1
}

# bus heights in a row, against the unit's origin
set bus(q1) 2.3
set bus(q2) -2.3
set bus(vss) 0.0

for {set row -1} {$row <= $size} {incr row} {
    set y [expr {$row * $pitch_y}]
    for {set column -1} {$column <= $size} {incr column} {
        set x [expr {$column * $pitch_x}]
        set kind [unit_kind $row $column $size]
        box ${x}um ${y}um ${x}um ${y}um
        getcell npn13G2 child 0 0 parent ${x}um ${y}um

        # base tied to collector on the left
        rect metal1 [expr {$x - 1.6}] [expr {$y - 1.26}] [expr {$x - 1.1}] [expr {$y + 1.25}]
        rect metal1 [expr {$x - 1.6}] [expr {$y - 1.26}] [expr {$x - 0.5}] [expr {$y - 1.02}]
        rect metal1 [expr {$x - 1.6}] [expr {$y + 1.01}] [expr {$x - 0.5}] [expr {$y + 1.25}]

        # emitter to the vss bus
        rect via2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]

        # anode up or down to its bus; the riser is 0.35 um wide so that it keeps
        # 0.325 um from the unit's 1.85 um wide Metal2 emitter pad, whose left
        # edge is at x - 0.925 (0.24 um beside a line wider than 0.39 um)
        if {$kind eq "dummy"} {
            set target $bus(vss)
        } else {
            set target $bus($kind)
        }
        rect via1 [expr {$x - 1.6}] [expr {$y - 0.2}] [expr {$x - 1.25}] [expr {$y + 0.2}]
        set low [expr {min(-0.3, $target - 0.35)}]
        set high [expr {max(0.3, $target + 0.35)}]
        rect metal2 [expr {$x - 1.6}] [expr {$y + $low}] [expr {$x - 1.25}] [expr {$y + $high}]
        rect via2 [expr {$x - 1.6}] [expr {$y + $target - 0.25}] [expr {$x - 1.25}] [expr {$y + $target + 0.25}]
    }
}

# row buses on metal3 and the trunks on metal4: vss and vd1 on the left, vd2 on the right
set left [expr {-1 * $pitch_x - 3.35}]
set right [expr {$size * $pitch_x + 3.35}]
set bottom [expr {-1 * $pitch_y - 3.4}]
set top [expr {$size * $pitch_y + 3.8}]
set vss_trunk [expr {$left - 5.0}]
set vd1_trunk [expr {$left - 2.5}]
set vd2_trunk [expr {$right + 1.5}]
for {set row -1} {$row <= $size} {incr row} {
    set y [expr {$row * $pitch_y}]
    rect metal3 [expr {$vss_trunk - 0.5}] [expr {$y - 0.4}] [expr {$right - 2.0}] [expr {$y + 0.4}]
    rect via3 [expr {$vss_trunk - 0.4}] [expr {$y - 0.3}] [expr {$vss_trunk + 0.4}] [expr {$y + 0.3}]
    if {$row >= 0 && $row < $size} {
        rect metal3 [expr {$vd1_trunk - 0.5}] [expr {$y + $bus(q1) - 0.35}] [expr {$right - 2.0}] [expr {$y + $bus(q1) + 0.35}]
        rect via3 [expr {$vd1_trunk - 0.4}] [expr {$y + $bus(q1) - 0.25}] [expr {$vd1_trunk + 0.4}] [expr {$y + $bus(q1) + 0.25}]
        rect metal3 [expr {$left + 2.0}] [expr {$y + $bus(q2) - 0.35}] [expr {$vd2_trunk + 0.5}] [expr {$y + $bus(q2) + 0.35}]
        rect via3 [expr {$vd2_trunk - 0.4}] [expr {$y + $bus(q2) - 0.25}] [expr {$vd2_trunk + 0.4}] [expr {$y + $bus(q2) + 0.25}]
    }
}
foreach trunk [list $vss_trunk $vd1_trunk $vd2_trunk] {
    rect metal4 [expr {$trunk - 0.5}] $bottom [expr {$trunk + 0.5}] $top
}

# substrate ties around the array, on the vss trunk
set ring_left [expr {$vss_trunk - 3.0}]
set ring_right [expr {$vd2_trunk + 3.0}]
set ring_bottom [expr {$bottom - 2.0}]
set ring_top [expr {$top + 2.0}]
foreach {x1 y1 x2 y2} [list \
        $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 1.0}] \
        $ring_left [expr {$ring_top - 1.0}] $ring_right $ring_top \
        $ring_left $ring_bottom [expr {$ring_left + 1.0}] $ring_top \
        [expr {$ring_right - 1.0}] $ring_bottom $ring_right $ring_top] {
    rect ptap $x1 $y1 $x2 $y2
    rect ptapc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect metal1 $x1 $y1 $x2 $y2
}
rect metal1 $ring_left [expr {$ring_bottom}] [expr {$vss_trunk + 0.5}] [expr {$ring_bottom + 1.0}]
rect via1 [expr {$vss_trunk - 0.4}] [expr {$ring_bottom + 0.2}] [expr {$vss_trunk + 0.4}] [expr {$ring_bottom + 0.8}]
rect metal2 [expr {$vss_trunk - 0.5}] [expr {$ring_bottom}] [expr {$vss_trunk + 0.5}] [expr {$bottom + 1.0}]
rect via2 [expr {$vss_trunk - 0.4}] [expr {$bottom + 0.2}] [expr {$vss_trunk + 0.4}] [expr {$bottom + 0.8}]
rect metal3 [expr {$vss_trunk - 0.5}] [expr {$ring_bottom}] [expr {$vss_trunk + 0.5}] [expr {$bottom + 1.0}]
rect via3 [expr {$vss_trunk - 0.4}] [expr {$bottom + 0.2}] [expr {$vss_trunk + 0.4}] [expr {$bottom + 0.8}]

# ports
foreach {name x} [list vss $vss_trunk vd1 $vd1_trunk vd2 $vd2_trunk] {
    box [expr {$x - 0.5}]um [expr {$top - 1.0}]um [expr {$x + 0.5}]um ${top}um
    label $name FreeSans 0.5 0 0 0 c metal4
    port make
}

select top cell
file mkdir build/layout
gds write build/layout/npn_array.gds
quit -noprompt
