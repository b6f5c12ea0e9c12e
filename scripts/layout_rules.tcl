# Wide-line spacings of the drawn layout, measured by the project's own runset
# (scripts/wide_lines.drc) beside the kit's DRC that signoff runs.
#
#   tclsh scripts/layout_rules.tcl FOLDER CELL.gds ...
#
# Each cell's report goes to FOLDER/CELL.lyrdb. For each cell it prints the count of each
# rule's markers with the centre of the first three, and it exits 1 when any rule has a
# marker, when KLayout fails, or when a report is missing, lacks a rule or cannot be read.

namespace eval layout_rules {
    variable runset [file join [file dirname [file normalize [info script]]] wide_lines.drc]
    variable rules {M1.e M1.f M2.e M2.f M3.e M3.f M4.e M4.f M5.e M5.f TM2.bR}

    # runs the runset on one GDS and returns the path of its report
    proc run {gds folder} {
        variable runset
        if {![file exists $gds]} {
            error "layout_rules: no layout $gds"
        }
        file mkdir $folder
        set report [file join $folder [file rootname [file tail $gds]].lyrdb]
        file delete -force $report
        if {[catch {exec klayout -b -r $runset -rd input=[file normalize $gds] \
                -rd report=[file normalize $report] 2>@1} output]} {
            error "layout_rules: klayout failed on $gds: [string range $output end-400 end]"
        }
        return $report
    }

    # reads a report into a dict: rule -> list of marker centres {x y}, one entry per rule
    proc read_report {path} {
        variable rules
        set handle [open $path]
        set text [read $handle]
        close $handle
        if {![regexp {<categories>(.*?)</categories>\s*<cells>} $text -> declared]} {
            error "layout_rules: $path has no list of rules"
        }
        set markers {}
        foreach rule $rules {
            if {![regexp "<name>[string map {. \\.} $rule]</name>" $declared]} {
                error "layout_rules: $path has no section for $rule"
            }
            dict set markers $rule {}
        }
        if {![regexp {<items>(.*)</items>} $text -> items] && ![regexp {<items/>} $text]} {
            error "layout_rules: $path has no list of markers"
        }
        foreach {item body} [regexp -all -inline {<item>(.*?)</item>} $text] {
            if {![regexp {<category>'?([^<']+)'?</category>} $body -> rule] || ![dict exists $markers $rule]} {
                error "layout_rules: $path has a marker of no known rule: $body"
            }
            if {![regexp {<value>polygon: \(([^)]*)\)</value>} $body -> points]} {
                error "layout_rules: $path has a $rule marker that is no polygon: $body"
            }
            set xs {}
            set ys {}
            foreach point [split $points ";"] {
                lassign [split $point ,] x y
                if {![string is double -strict $x] || ![string is double -strict $y]} {
                    error "layout_rules: $path has a $rule marker with a garbled point: $point"
                }
                lappend xs $x
                lappend ys $y
            }
            set xs [lsort -real $xs]
            set ys [lsort -real $ys]
            set centre [list [format %.3f [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]] \
                [format %.3f [expr {([lindex $ys 0] + [lindex $ys end]) / 2.0}]]]
            dict lappend markers $rule $centre
        }
        return $markers
    }

    # one line for each rule with markers, or one line saying there are none
    proc summary {cell markers} {
        set lines {}
        dict for {rule centres} $markers {
            if {[llength $centres] == 0} {
                continue
            }
            set shown {}
            foreach centre [lrange $centres 0 2] {
                lappend shown "([join $centre {, }])"
            }
            set more [expr {[llength $centres] - 3}]
            lappend lines "$cell $rule: [llength $centres] at [join $shown {, }][expr {$more > 0 ? " and $more more" : ""}]"
        }
        if {[llength $lines] == 0} {
            lappend lines "$cell: no marker of [dict size $markers] wide-line spacing rules"
        }
        return $lines
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh scripts/layout_rules.tcl FOLDER CELL.gds ..."
        exit 2
    }
    set folder [lindex $argv 0]
    set failed 0
    foreach gds [lrange $argv 1 end] {
        if {[catch {
            set markers [layout_rules::read_report [layout_rules::run $gds $folder]]
        } message]} {
            puts $message
            set failed 1
            continue
        }
        foreach line [layout_rules::summary [file rootname [file tail $gds]] $markers] {
            puts $line
        }
        dict for {rule centres} $markers {
            if {[llength $centres] > 0} {
                set failed 1
            }
        }
    }
    exit $failed
}
