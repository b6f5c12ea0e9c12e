package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $root scripts layout_rules.tcl]
set cases [file join $root tests cases]
set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# an empty folder for one test
proc fresh {name} {
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# runs a Magic script from inside a folder, where it writes its GDS
proc draw {folder script} {
    exec sh -c "cd '$folder' && magic -dnull -noconsole -rcfile '$::magicrc' '$script' </dev/null >magic.log 2>&1"
}

# rule -> count, for the rules that have markers
proc counts {markers} {
    set result {}
    dict for {rule centres} $markers {
        if {[llength $centres] > 0} {
            lappend result $rule [llength $centres]
        }
    }
    return $result
}

test rules-known {the runset finds the drawn known cases and nothing else} -body {
    set folder [fresh draw_wide_lines]
    draw $folder [file join $cases wide_lines.tcl]
    set markers [layout_rules::read_report \
        [layout_rules::run [file join $folder wide_lines.gds] $folder]]
    list [counts $markers] [lsort [dict get $markers M2.e]]
} -cleanup {
    file delete -force $folder
} -result {{M1.e 1 M2.e 2 M3.e 1 M4.f 1 TM2.bR 1} {{0.562 2.035} {40.562 1.500}}}

# the first marker is at unit (0, 0), a Q1 unit at the origin: between the riser's right edge
# (x - 1.15) and the pad's left edge (x - 0.925), over y - 0.3 to y + 0.77
test rules-npn-riser {the planted wide riser of the npn array gives one M2.e in each unit} -body {
    set folder [fresh draw_npn_array]
    file mkdir [file join $folder layout]
    file copy [file join $root layout npn_array.tcl] [file join $folder layout]
    exec patch -d $folder -p1 -i [file join $root tests faults npn_riser_wide.patch]
    # the patched copy, which writes build/layout/npn_array.gds inside the folder
    draw $folder layout/npn_array.tcl
    set markers [layout_rules::read_report \
        [layout_rules::run [file join $folder build layout npn_array.gds] $folder]]
    list [counts $markers] [lindex [lsort -real -index 0 [lsort -real -index 1 [dict get $markers M2.e]]] 0]
} -cleanup {
    file delete -force $folder
} -result {{M2.e 144} {-1.038 0.235}}

test rules-missing-layout {a missing layout is refused} -body {
    layout_rules::run [file join $cases no_such_cell.gds] [temporaryDirectory]
} -returnCodes error -match glob -result {layout_rules: no layout *}

test rules-missing-section {a report without a rule's section is refused} -body {
    set path [makeFile {<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category>
   <name>M1.e</name>
  </category>
 </categories>
 <cells>
 </cells>
 <items>
 </items>
</report-database>} short.lyrdb]
    layout_rules::read_report $path
} -returnCodes error -result "layout_rules: [file join [temporaryDirectory] short.lyrdb] has no section for M1.f"

cleanupTests
