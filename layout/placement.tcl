# sizes and nets come from the leaf's LVS netlist, so a layout script names only its rows and
# their order; terminals rise on metal3 to metal4 tracks above each row, and trunks on the left
# join the tracks

namespace eval place {
    variable pitch 1.2
    variable gap 2.0
    variable devices
    variable order {}
    variable ports {}
    variable pins
    variable cells
    variable rows {}
    variable right 0.0
    variable reach
    variable first {}
}

proc place::rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place::microns {value} {
    if {[regexp {^([0-9.eE+-]+)u$} $value -> number]} {
        return $number
    }
    return [expr {$value * 1e6}]
}

# first: nets whose tracks come first in every channel, in that order, so that supplies can
# sit between switching lines and quiet ones; the rest follow in alphabetical order
proc place::begin {cell {first {}}} {
    variable devices
    set place::first $first
    variable order
    variable ports
    set file [open build/lvs/$cell.spice]
    foreach line [split [read $file] \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set ports [lrange $words 2 end]
        } elseif {[string index $line 0] in {X x}} {
            set params {}
            set nodes {}
            foreach word [lrange $words 1 end] {
                if {[regexp {^(\w+)=(.*)$} $word -> key value]} {
                    dict set params $key $value
                } else {
                    lappend nodes $word
                }
            }
            set model [lindex $nodes end]
            set nodes [lrange $nodes 0 end-1]
            set name [string range [lindex $words 0] 1 end]
            set devices($name) [list $model $nodes [microns [dict get $params w]] [microns [dict get $params l]]]
            lappend order $name
        }
    }
    close $file
    snap internal
    units microns
    cellname create $cell
    load $cell
}

# a kit device with its lower left corner at x y; its labels give the terminal positions
proc place::generate {parent type args} {
    variable cells
    set key [list $type {*}$args]
    if {![info exists cells($key)]} {
        set name [magic::gencell_makecell sg13g2::$type {*}$args]
        load $name
        set found {}
        foreach terminal {D G S B} {
            if {![catch {findlabel $terminal}]} {
                lassign [box values] x1 y1 x2 y2
                lappend found $terminal [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
            }
        }
        select top cell
        set cells($key) [list $name $found [box values]]
        load $parent
    }
    return $cells($key)
}

# one row from height y: instance names, NAME/K for one of K equal parallel pieces, or
# dummy:TYPE:W:L:NET; the channel above it takes a track for each net that the row uses
proc place::row {parent y items} {
    variable devices
    variable pins
    variable rows
    variable right
    set x 0.0
    set top $y
    set members {}
    set used {}
    foreach item $items {
        if {[string match dummy:* $item]} {
            lassign [split $item :] - type w l net
            set nodes [list $net $net $net $net]
            set name dummy[incr ::place::dummies]
        } else {
            lassign [split $item /] name pieces
            lassign $devices($name) type nodes w l
            if {$pieces ne ""} {
                set w [expr {double($w) / $pieces}]
                set name ${name}_[incr ::place::piece($name)]
            }
        }
        if {$type eq "cap_cmim"} {
            lassign [generate $parent cap_cmim w $w l $l] cell found bounds
            set tail 3.0
            set head 4.0
        } else {
            lassign [generate $parent $type w $w l $l nf 1 m 1 guard 1] cell found bounds
            set tail 0.0
            set head 0.0
        }
        lassign $bounds x1 y1 x2 y2
        set cx [expr {$x - $x1}]
        set cy [expr {$y - $y1 + 1.0}]
        box ${cx}um ${cy}um ${cx}um ${cy}um
        getcell $cell child 0 0 parent ${cx}um ${cy}um
        foreach {terminal position} $found {
            lassign $position px py
            set pins($name,$terminal) [list [expr {$cx + $px}] [expr {$cy + $py}]]
        }
        set pins($name,w) $w
        set pins($name,l) $l
        set pins($name,box) [list [expr {$cx + $x1}] [expr {$cy + $y1}] [expr {$cx + $x2}] [expr {$cy + $y2}]]
        lappend members [list $name $type $nodes]
        foreach net $nodes {
            if {$net ni $used} {
                lappend used $net
            }
        }
        set x [expr {$cx + $x2 + $tail + $place::gap}]
        set top [expr {max($top, $cy + $y2 + $head)}]
    }
    set right [expr {max($right, $x)}]
    set channel [expr {$top + 2.0}]
    set ordered {}
    foreach net [concat $place::first [lsort $used]] {
        if {$net in $used && $net ni $ordered} {
            lappend ordered $net
        }
    }
    lappend rows [list $channel $ordered $members]
    return [expr {$channel + [llength $used] * $place::pitch + 2.0}]
}

proc place::track {channel net} {
    variable rows
    foreach row $rows {
        lassign $row start used
        if {$start == $channel} {
            set index [lsearch -exact $used $net]
            if {$index < 0} {
                error "place: no track for $net in the channel at $channel"
            }
            return [expr {$channel + 0.5 + $index * $place::pitch}]
        }
    }
    error "place: no channel at $channel"
}

# metal3 from x y to the net's track, with a via at the track
proc place::riser {x y channel net} {
    variable reach
    set end [track $channel $net]
    if {![info exists reach($channel,$net)] || $reach($channel,$net) < $x} {
        set reach($channel,$net) $x
    }
    rect metal3 [expr {$x - 0.2}] [expr {min($y, $end) - 0.25}] [expr {$x + 0.2}] [expr {max($y, $end) + 0.25}]
    rect via3 [expr {$x - 0.2}] [expr {$end - 0.2}] [expr {$x + 0.2}] [expr {$end + 0.2}]
}

# from a Metal5 patch at x y to the net's track, through stacked vias
proc place::drop {x y channel net} {
    rect via4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal4 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect via3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    riser $x $y $channel $net
}

# gates under 1 um leave too little room between the gate riser and the drain and source
# risers, so those move outward and the body riser with them
proc place::short {inst} {
    variable pins
    return [expr {$pins($inst,l) < 1.0}]
}

# drain or source: the strap is widened outward, away from the gate bars
proc place::side {inst terminal channel net} {
    variable pins
    lassign $pins($inst,$terminal) x y
    set half [expr {min(0.3, $pins($inst,w) / 2.0 - 0.03)}]
    set out [expr {$terminal eq "D" ? -1 : 1}]
    set shift [expr {[short $inst] ? 0.3 : 0.125}]
    set inner [expr {$x - $out * 0.1}]
    set outer [expr {$x + $out * ($shift + 0.225)}]
    rect metal2 [expr {min($inner, $outer)}] [expr {$y - $half}] [expr {max($inner, $outer)}] [expr {$y + $half}]
    set middle [expr {$x + $out * $shift}]
    rect via2 [expr {$middle - 0.15}] [expr {$y - 0.15}] [expr {$middle + 0.15}] [expr {$y + 0.15}]
    riser $middle $y $channel $net
}

# a short gate's bars are too narrow for a full patch beside the drain and source bars: the
# upper patch sits above its bar, and the lower bar gets one below it for the Metal2 area (M2.d)
proc place::gate {inst channel net} {
    variable pins
    lassign $pins($inst,G) x y
    if {[short $inst]} {
        lassign $pins($inst,D) - centre
        set lower [expr {2.0 * $centre - $y}]
        rect metal2 [expr {$x - 0.25}] [expr {$lower - 0.5}] [expr {$x + 0.25}] $lower
        rect metal2 [expr {$x - 0.25}] $y [expr {$x + 0.25}] [expr {$y + 0.6}]
        set y [expr {$y + 0.15}]
    } else {
        rect metal2 [expr {$x - 0.25}] [expr {$y - 0.145}] [expr {$x + 0.25}] [expr {$y + 0.45}]
    }
    rect via2 [expr {$x - 0.15}] [expr {$y}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    riser $x [expr {$y + 0.15}] $channel $net
}

# the guard ring, taken out below its lower left corner
proc place::body {inst channel net} {
    variable pins
    lassign $pins($inst,B) bx by
    lassign $pins($inst,D) dx dy
    set x [expr {$dx - ([short $inst] ? 1.0 : 0.85)}]
    rect metal1 [expr {$x - 0.25}] [expr {$by - 0.75}] [expr {$dx - 0.3}] [expr {$by + 0.08}]
    rect via1 [expr {$x - 0.2}] [expr {$by - 0.7}] [expr {$x + 0.2}] [expr {$by - 0.3}]
    rect metal2 [expr {$x - 0.25}] [expr {$by - 0.75}] [expr {$x + 0.25}] [expr {$by - 0.25}]
    rect via2 [expr {$x - 0.2}] [expr {$by - 0.7}] [expr {$x + 0.2}] [expr {$by - 0.3}]
    riser $x [expr {$by - 0.5}] $channel $net
}

# a cap_cmim: a TopMetal1 tab from the top plate, a Metal5 tab from the bottom plate
proc place::capacitor {inst channel top bottom} {
    variable pins
    lassign $pins($inst,box) x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    rect metal6 [expr {$x - 0.82}] [expr {$y2 - 1.0}] [expr {$x + 0.82}] [expr {$y2 + 1.5}]
    rect metal6 [expr {$x - 1.25}] [expr {$y2 + 1.0}] [expr {$x + 1.25}] [expr {$y2 + 3.5}]
    rect metal5 [expr {$x - 0.9}] [expr {$y2 + 1.4}] [expr {$x + 0.9}] [expr {$y2 + 3.1}]
    rect via5 [expr {$x - 0.65}] [expr {$y2 + 1.6}] [expr {$x + 0.65}] [expr {$y2 + 2.9}]
    drop $x [expr {$y2 + 2.25}] $channel $top
    set y [expr {($y1 + $y2) / 2.0}]
    rect metal5 $x2 [expr {$y - 1.0}] [expr {$x2 + 2.0}] [expr {$y + 1.0}]
    drop [expr {$x2 + 1.2}] $y $channel $bottom
}

# every terminal of every row to its track; trunks left of the rows, a label on each port
proc place::finish {} {
    variable rows
    variable reach
    variable ports
    variable right
    foreach row $rows {
        lassign $row channel used members
        foreach member $members {
            lassign $member name type nodes
            if {$type eq "cap_cmim"} {
                capacitor $name $channel {*}$nodes
            } else {
                lassign $nodes drain gate source body
                side $name D $channel $drain
                gate $name $channel $gate
                side $name S $channel $source
                body $name $channel $body
            }
        }
    }
    set nets {}
    foreach row $rows {
        foreach net [lindex $row 1] {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    foreach port $ports {
        if {$port ni $nets} {
            lappend nets $port
        }
    }
    set bottom -1.0
    set top [expr {[lindex $rows end 0] + [llength [lindex $rows end 1]] * $place::pitch + 1.0}]
    set index 0
    foreach net $nets {
        set trunk [expr {-2.0 - $index * $place::pitch}]
        rect metal3 [expr {$trunk - 0.25}] $bottom [expr {$trunk + 0.25}] $top
        foreach row $rows {
            lassign $row channel used
            if {$net in $used} {
                set y [track $channel $net]
                rect metal4 [expr {$trunk - 0.25}] [expr {$y - 0.25}] [expr {$reach($channel,$net) + 0.3}] [expr {$y + 0.25}]
                rect via3 [expr {$trunk - 0.2}] [expr {$y - 0.2}] [expr {$trunk + 0.2}] [expr {$y + 0.2}]
            }
        }
        if {$net in $ports} {
            box [expr {$trunk - 0.25}]um [expr {$top - 1.0}]um [expr {$trunk + 0.25}]um ${top}um
            label $net FreeSans 0.4 0 0 0 c metal3
            port make
        }
        incr index
    }
}

proc place::write {cell} {
    select top cell
    file mkdir build/layout
    gds write build/layout/$cell.gds
    quit -noprompt
}
