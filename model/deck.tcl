# ngspice decks for the model bench, assembled as signoff assembles a plain deck: the title line,
# the corner's header, the cells, the parameters and the deck with its includes written out

namespace eval deck {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc deck::read_file {path} {
    if {![file readable $path]} {
        error "deck: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# .include lines written out, with $ROOT as the project's root and other paths taken from the
# including file's folder
proc deck::expand {path} {
    variable root
    set lines {}
    foreach line [split [read_file $path] \n] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> name]} {
            set name [string map [list {$ROOT} $root] [string trim $name {"'}]]
            if {[file pathtype $name] ne "absolute"} {
                set name [file join [file dirname $path] $name]
            }
            lappend lines "* $line" [expand [file normalize $name]]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# one subcircuit from a library file, by name
proc deck::subcircuit {path name} {
    set found {}
    set inside 0
    foreach line [split [read_file $path] \n] {
        if {!$inside && [regexp -nocase "^\\.subckt\\s+$name\\s" $line]} {
            set inside 1
        }
        if {$inside} {
            lappend found $line
            if {[regexp -nocase {^\.ends} $line]} {
                return [join $found \n]
            }
        }
    }
    error "deck: no subcircuit $name in $path"
}

# names of the subcircuits that a file defines
proc deck::defined {path} {
    set names {}
    foreach line [split [read_file $path] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            lappend names [string tolower $name]
        }
    }
    return $names
}

# the deck's own copies of the cells that the sign-off's netlist holds are left out, as signoff
# does for a plain deck, so that the drawn and extracted ones are simulated
proc deck::without {text names} {
    set lines {}
    set skipping 0
    foreach line [split $text \n] {
        if {!$skipping && [regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name] && [string tolower $name] in $names} {
            set skipping 1
        }
        if {$skipping} {
            if {[regexp -nocase {^\s*\.ends} $line]} {
                set skipping 0
            }
            continue
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# parameters is a dict of .param names and values
proc deck::assemble {source target header netlist {parameters {}}} {
    variable root
    set body [expand [file join $root $source]]
    set title [lindex [split $body \n] 0]
    set cells [defined $netlist]
    set rest [without [join [lrange [split $body \n] 1 end] \n] $cells]

    set text [list $title [read_file $header] ".include $netlist"]
    if {"sg13g2_buf_1" ni $cells && [regexp -nocase {\msg13g2_buf_1\M} $rest]} {
        global env
        set kit [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
        lappend text [subcircuit [file join $kit ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice] sg13g2_buf_1]
    }
    dict for {name value} $parameters {
        lappend text ".param $name=$value"
    }
    lappend text $rest

    set handle [open $target w]
    puts $handle [join $text \n]
    close $handle
}

# the kit's compact models, which ngspice loads from .spiceinit in the run's folder
proc deck::spiceinit {folder} {
    global env
    set kit [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1"
    puts $handle "set ng_nomodcheck"
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        puts $handle "osdi [file join $kit ihp-sg13g2 libs.tech ngspice osdi $model.osdi]"
    }
    close $handle
}

# ngspice in batch; a non-zero exit or an error line voids the run
proc deck::run {folder name} {
    set log [file join $folder $name.log]
    set status [catch {exec -ignorestderr sh -c "cd '$folder' && ngspice -b $name.sp > $name.log 2>&1"} message]
    if {$status} {
        error "deck: ngspice stopped on $name ($message), see $log"
    }
    foreach line [split [read_file $log] \n] {
        if {[regexp {^\s*(Error|ERROR)\M} $line]} {
            error "deck: $name: $line"
        }
    }
}
