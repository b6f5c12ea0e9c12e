package require tcltest
namespace import ::tcltest::*

set root [file join [file dirname [file normalize [info script]]] ..]
source [file join $root scripts measure.tcl]
set script [file join $root scripts post.tcl]
set pi [expr {acos(-1)}]

proc frequencies {{from 10} {to 100e6} {perDecade 40}} {
    set decades [expr {log10($to / $from)}]
    set count [expr {round($decades * $perDecade)}]
    set values {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend values [expr {$from * 10 ** ($index / double($perDecade))}]
    }
    return $values
}

proc multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set size [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $size}] [expr {($ai * $br - $ar * $bi) / $size}]
}

proc add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

# gain a0 with poles at p1 and p2
proc two_pole {f a0 p1 p2} {
    divide [list $a0 0.0] [multiply [list 1.0 [expr {$f / $p1}]] [list 1.0 [expr {$f / $p2}]]]
}

# Tv and Ti that a break sees when the driver's impedance is ratio times the load's:
# T = A / (1 + ratio), Tv = A + ratio, Ti = (1 + A) / ratio
proc injections {loop ratio} {
    set gain [multiply $loop [add {1.0 0.0} $ratio]]
    list [add $gain $ratio] [divide [add {1.0 0.0} $gain] $ratio]
}

# crossover at p2: a0 = sqrt(2) |1 + j p2/p1|, margin 135 - atan(p2/p1) = 45.06 deg
proc known_loop {{sign 1.0} {scale 1.0}} {
    set p1 1e3
    set p2 1e6
    set a0 [expr {$sign * $scale * sqrt(2.0) * hypot(1.0, $p2 / $p1)}]
    set loops {}
    foreach f [frequencies] {
        lappend loops [two_pole $f $a0 $p1 $p2]
    }
    return $loops
}

# a capacitive load against a resistive driver: ratio = j f / 2 MHz
proc split_known {loops} {
    set voltageGains {}
    set currentGains {}
    foreach f [frequencies] loop $loops {
        lassign [injections $loop [list 0.0 [expr {$f / 2e6}]]] tv ti
        lappend voltageGains $tv
        lappend currentGains $ti
    }
    list $voltageGains $currentGains
}

proc write_record {path frequencies gains} {
    set handle [open $path w]
    foreach f $frequencies gain $gains {
        puts $handle [format " %.8e %.8e %.8e" $f {*}$gain]
    }
    close $handle
}

proc write_break {folder case loops} {
    lassign [split_known $loops] voltageGains currentGains
    write_record [file join $folder loop_$case.v.txt] [frequencies] $voltageGains
    write_record [file join $folder loop_$case.i.txt] [frequencies] $currentGains
}

proc value_of {text name} {
    if {![regexp "(?n)^$name = (\\S+)$" $text -> value]} {
        error "no $name in: $text"
    }
    return $value
}

proc run_post {folder} {
    global script
    exec tclsh $script loop $folder 2>@1
}

test margin-known {a two-pole loop crossing at its second pole has 45.06 deg at 1 MHz} -body {
    lassign [measure::phase_margin [frequencies] [known_loop]] crossing margin
    list [format %.2f $margin] [format %.3f [expr {$crossing / 1e6}]]
} -result {45.06 1.000}

test margin-gain {twice the gain crosses at 1.54 MHz with 33.0 deg} -body {
    lassign [measure::phase_margin [frequencies] [known_loop 1.0 2.0]] crossing margin
    list [format %.1f $margin] [format %.2f [expr {$crossing / 1e6}]]
} -result {33.0 1.54}

test margin-sign {a loop of positive feedback is refused} -body {
    measure::phase_margin [frequencies] [known_loop -1.0]
} -returnCodes error -match glob -result {*sign is wrong*}

test margin-never {a loop that stays above 0 dB is refused} -body {
    measure::phase_margin {10 100 1000} {{100 0} {50 -20} {20 -15}}
} -returnCodes error -match glob -result {*never falls below 1*}

test margin-low {a loop with no gain at its lowest frequency is refused} -body {
    measure::phase_margin {10 100 1000} {{0.5 0} {0.2 -0.1} {0.1 -0.1}}
} -returnCodes error -match glob -result {*not above 1*}

test double-known {double injection gives the known margin behind a capacitive load, and Tv alone does not} -body {
    lassign [split_known [known_loop]] voltageGains currentGains
    set gains [measure::double_injection $voltageGains $currentGains]
    lassign [measure::phase_margin [frequencies] $gains] crossing margin
    lassign [measure::phase_margin [frequencies] $voltageGains] - probe
    list [format %.2f $margin] [format %.3f [expr {$crossing / 1e6}]] [expr {$probe - $margin > 10}]
} -result {45.06 1.000 1}

test double-length {records of unequal length are refused} -body {
    measure::double_injection {{1 0} {2 0}} {{1 0}}
} -returnCodes error -match glob -result {*points*}

test post-loop-deck {on an ngspice deck with a known loop gain, double injection is within 0.3 deg and the probe is off} -setup {
    set folder [makeDirectory deck]
    set deck [file join $root tests cases double_injection.spice]
    exec sh -c "cd '$folder' && ngspice -b '$deck'" >/dev/null 2>@1
} -body {
    # T = gm r1 / (1 + j f / 1 kHz) * zl / (rs + zl), zl = rl || cl
    set low 1e5
    set high 1e7
    for {set step 0} {$step < 100} {incr step} {
        set f [expr {sqrt($low * $high)}]
        set omega [expr {2 * $pi * $f}]
        set load [divide {1e9 0.0} [list 1.0 [expr {$omega * 1e9 * 2e-12}]]]
        set loop [multiply [divide {1000.0 0.0} [list 1.0 [expr {$f / 1e3}]]] \
            [divide $load [add {50e3 0.0} $load]]]
        if {hypot([lindex $loop 0], [lindex $loop 1]) > 1} {
            set low $f
        } else {
            set high $f
        }
    }
    set exact [expr {180 + atan2([lindex $loop 1], [lindex $loop 0]) * 180 / $pi}]
    set text [run_post $folder]
    set margin [value_of $text pm_deg]
    set probe [value_of $text pm_probe_deg]
    list [format %.1f $exact] [expr {abs($margin - $exact) < 0.3}] [expr {$probe - $exact > 5}]
} -result {61.2 1 1}

test post-loop-least-first {the least margin is found when the first break has it} -setup {
    set folder [makeDirectory least_first]
    write_break $folder pm1 [known_loop 1.0 2.0]
    write_break $folder pm2 [known_loop]
} -body {
    set text [run_post $folder]
    list [format %.1f [value_of $text pm1_deg]] [format %.1f [value_of $text pm2_deg]] \
        [format %.1f [value_of $text pm_deg]]
} -result {33.0 45.1 33.0}

test post-loop-least-last {the least margin is found when the last break has it} -setup {
    set folder [makeDirectory least_last]
    write_break $folder pm1 [known_loop]
    write_break $folder pm2 [known_loop 1.0 2.0]
} -body {
    set text [run_post $folder]
    list [format %.1f [value_of $text pm1_deg]] [format %.1f [value_of $text pm2_deg]] \
        [format %.1f [value_of $text pm_deg]]
} -result {45.1 33.0 33.0}

test post-loop-cases {a figure takes the least margin of its cases in either order} -setup {
    set folder [makeDirectory cases]
    write_break $folder pm_fast.a [known_loop]
    write_break $folder pm_fast.b [known_loop 1.0 2.0]
    write_break $folder pm_lp.a [known_loop 1.0 2.0]
    write_break $folder pm_lp.b [known_loop]
} -body {
    set text [run_post $folder]
    list [format %.1f [value_of $text pm_fast_deg]] [format %.1f [value_of $text pm_lp_deg]]
} -result {33.0 33.0}

test post-loop-missing-current {a break without its current run is refused} -setup {
    set folder [makeDirectory missing_current]
    write_break $folder pm1 [known_loop]
    file delete [file join $folder loop_pm1.i.txt]
} -body {
    run_post $folder
} -returnCodes error -match glob -result {*cannot read*}

test post-loop-none {a folder without loop records is refused} -setup {
    set folder [makeDirectory no_records]
} -body {
    run_post $folder
} -returnCodes error -match glob -result {*no loop records*}

test post-loop-garbled {a garbled record is refused} -setup {
    set folder [makeDirectory garbled]
    write_break $folder pm1 [known_loop]
    set handle [open [file join $folder loop_pm1.i.txt] a]
    puts $handle " 1.1e8 nan 0.0"
    close $handle
} -body {
    run_post $folder
} -returnCodes error -match glob -result {*not a number*}

test post-loop-columns {a record of magnitudes alone is refused} -setup {
    set folder [makeDirectory columns]
    write_break $folder pm1 [known_loop]
    set handle [open [file join $folder loop_pm1.v.txt] w]
    puts $handle " 10 1000\n 100 100"
    close $handle
} -body {
    run_post $folder
} -returnCodes error -match glob -result {*columns*}

test post-loop-grid {voltage and current runs on different frequencies are refused} -setup {
    set folder [makeDirectory grid]
    write_break $folder pm1 [known_loop]
    lassign [split_known [known_loop]] - currentGains
    write_record [file join $folder loop_pm1.i.txt] [frequencies 20 200e6] $currentGains
} -body {
    run_post $folder
} -returnCodes error -match glob -result {*different frequencies*}

cleanupTests
