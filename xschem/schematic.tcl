# Procedures that type out a leaf schematic: devices in rows, every terminal on a labelled pin.
# A cell script sources this file, calls schematic::begin, lists its devices and calls schematic::end.

namespace eval schematic {
    variable lines {}
    variable pin 0
    variable x 0
    variable y 0
    variable name ""
    variable pitch 280
}

proc schematic::label {px py flip net} {
    variable lines
    variable pin
    incr pin
    lappend lines "C {devices/lab_pin.sym} $px $py 0 $flip {name=l$pin sig_type=std_logic lab=$net}"
}

proc schematic::text {tx ty words {size 0.2}} {
    variable lines
    lappend lines "T {$words} $tx $ty 0 0 $size $size {}"
}

proc schematic::begin {cell ports {note ""}} {
    variable lines
    variable name
    variable pin
    variable x
    variable y
    set name $cell
    set lines [list "v {xschem version=3.4.7 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"]
    text 0 -320 "typed out by xschem/$cell.tcl, edit that file" 0.3
    if {$note ne ""} {
        text 0 -280 $note 0.25
    }
    set pin 0
    set py -200
    foreach port $ports {
        incr pin
        lappend lines "C {devices/iopin.sym} -300 $py 0 0 {name=p$pin lab=$port}"
        incr py 20
    }
    set x 0
    set y -100
}

# a new row of devices, with its title above it
proc schematic::group {title} {
    variable x
    variable y
    incr y 240
    set x 0
    text 0 [expr {$y - 90}] $title 0.3
}

proc schematic::advance {} {
    variable x
    variable pitch
    set here $x
    incr x $pitch
    return $here
}

proc schematic::mos {kind device drain gate source bulk w l {ng 1} {note ""}} {
    variable lines
    variable y
    set dx [advance]
    lappend lines "C {sg13g2_pr/sg13_hv_$kind.sym} $dx $y 0 0 {name=$device l=$l w=$w ng=$ng m=1 model=sg13_hv_$kind spiceprefix=X}"
    if {$kind eq "pmos"} {
        label [expr {$dx + 20}] [expr {$y - 30}] 1 $source
        label [expr {$dx + 20}] [expr {$y + 30}] 1 $drain
    } else {
        label [expr {$dx + 20}] [expr {$y - 30}] 1 $drain
        label [expr {$dx + 20}] [expr {$y + 30}] 1 $source
    }
    label [expr {$dx - 20}] $y 0 $gate
    label [expr {$dx + 20}] $y 1 $bulk
    if {$note ne ""} {
        text [expr {$dx - 20}] [expr {$y + 45}] $note 0.15
    }
}

proc schematic::nmos {args} { mos nmos {*}$args }
proc schematic::pmos {args} { mos pmos {*}$args }

# a diode-connected npn13G2; selft=0 because at tens of nanoamps per emitter the self-heating is
# negligible and it stalls the solver at zero current
proc schematic::diode {device anode cathode nx {note ""}} {
    variable lines
    variable y
    set dx [advance]
    lappend lines "C {sg13g2_pr/npn13G2.sym} $dx $y 0 0 {name=$device model=npn13G2 spiceprefix=X Nx=$nx format=\"@spiceprefix@name @pinlist @model Nx=@Nx selft=0\"}"
    label [expr {$dx + 20}] [expr {$y - 30}] 1 $anode
    label [expr {$dx - 20}] $y 0 $anode
    label [expr {$dx + 20}] [expr {$y + 30}] 1 $cathode
    label [expr {$dx + 20}] $y 1 $cathode
    if {$note ne ""} {
        text [expr {$dx - 20}] [expr {$y + 45}] $note 0.15
    }
}

proc schematic::mim {device top bottom w l {note ""}} {
    variable lines
    variable y
    set dx [advance]
    lappend lines "C {sg13g2_pr/cap_cmim.sym} $dx $y 0 0 {name=$device model=cap_cmim w=$w l=$l m=1 spiceprefix=X}"
    label $dx [expr {$y - 30}] 0 $top
    label $dx [expr {$y + 30}] 0 $bottom
    if {$note ne ""} {
        text [expr {$dx - 20}] [expr {$y + 45}] $note 0.15
    }
}

# an estimated wire load, left out of the LVS netlist
proc schematic::wire_load {device net value} {
    variable lines
    variable y
    set dx [advance]
    lappend lines "C {devices/capa.sym} $dx $y 0 0 {name=$device m=1 value=$value lvs_ignore=open}"
    label $dx [expr {$y - 30}] 0 $net
    label $dx [expr {$y + 30}] 0 vss
}

proc schematic::end {} {
    variable lines
    variable name
    set path [file join [file dirname [info script]] $name.sch]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

namespace eval schematic {
    namespace export group nmos pmos diode mim wire_load
}
