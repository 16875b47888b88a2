package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set post [file join $root benches quantizer_post.tcl]
source $post

# the levels of benches/quantizer.sp in volts
set deck_levels [lmap mv {-616 -110 374 -462 22 528 -330 176 682 -176 330 -528 -22 462 -374 110
    616 -242 264 -594 -88 418 -440 66 550 -286 198 704 -154 352 -506 0 506 -352 154 638 -198 286
    -550 -66 440 -418 88 594 -264 242} {expr {$mv / 1000.0}}]

proc near {a b} {
    expr {abs($a - $b) < 1e-9}
}

# ideal codes

test ideal-1 {codes at known levels} -body {
    lmap level {-0.9 -0.66 -0.594 -0.550 0.0 0.022 0.066 0.3 0.65 0.66 0.704} {
        quantizer::ideal_code $level
    }
} -result {0 0 0 1 7 7 8 10 14 15 15}

test ideal-2 {a threshold belongs to the code above it} -body {
    list [quantizer::ideal_code 0.04401] [quantizer::ideal_code 0.04399]
} -result {8 7}

test ideal-3 {the deck's levels give every code three times, ends twice} -body {
    set counts [lrepeat 16 0]
    foreach level $deck_levels {
        lset counts [quantizer::ideal_code $level] [expr {[lindex $counts [quantizer::ideal_code $level]] + 1}]
    }
    set counts
} -result {2 3 3 3 3 3 3 3 3 3 3 3 3 3 3 2}

test ideal-4 {a level that is not a number fails} -body {
    quantizer::ideal_code 0.3V
} -returnCodes error -match glob -result {level must be a finite number*}

# band margins

test margin-1 {a quarter LSB inside, one below and three below} -body {
    list [near [quantizer::band_margin 10 0.242] 0.022] \
        [near [quantizer::band_margin 9 0.242] -0.022] \
        [near [quantizer::band_margin 11 0.242] -0.066]
} -result {1 1 1}

test margin-2 {the end codes have one edge each} -body {
    list [near [quantizer::band_margin 0 -0.9] 0.328] [near [quantizer::band_margin 15 0.70] 0.04] \
        [near [quantizer::band_margin 15 0.5] -0.16]
} -result {1 1 1}

test margin-3 {a code beyond 4 bits fails} -body {
    quantizer::band_margin 16 0.1
} -returnCodes error -match glob -result {code "16"*}

# judging

test judge-1 {right codes} -body {
    lassign [quantizer::judge {0.242 -0.066} {10 6}] errors worst
    list $errors [near $worst 0.022]
} -result {0 1}

test judge-2 {one code low, both orders} -body {
    set a [quantizer::judge {0.242 0.242} {9 10}]
    set b [quantizer::judge {0.242 0.242} {10 9}]
    list [lindex $a 0] [near [lindex $a 1] -0.022] [lindex $b 0] [near [lindex $b 1] -0.022]
} -result {1 1 1 1}

test judge-3 {one code high by one and one low by two, both orders} -body {
    set a [quantizer::judge {0.242 0.242 0.242} {11 10 8}]
    set b [quantizer::judge {0.242 0.242 0.242} {8 10 11}]
    list [lindex $a 0] [near [lindex $a 1] -0.11] [lindex $b 0] [near [lindex $b 1] -0.11]
} -result {2 1 2 1}

test judge-4 {levels and codes of different length fail} -body {
    quantizer::judge {0.1 0.2} {8}
} -returnCodes error -result {2 levels but 1 codes}

test judge-5 {a garbled level fails} -body {
    quantizer::judge {0.1 nan} {8 9}
} -returnCodes error -match glob -result {levels*not a finite number*}

# coverage

test coverage-1 {the deck's levels cover every code and threshold} -body {
    quantizer::coverage $deck_levels
} -result {}

test coverage-2 {a missing level above a threshold fails} -body {
    quantizer::coverage [lsearch -all -inline -not -exact $deck_levels 0.066]
} -returnCodes error -result {no level a quarter LSB above the threshold at 44.0 mV}

test coverage-3 {a missing end code fails} -body {
    quantizer::coverage [lsearch -all -inline -not -exact [lsearch -all -inline -not -exact $deck_levels 0.704] 0.682]
} -returnCodes error -result {no level falls in the band of code 15}

# the whole script on a made-up run

# a wrdata file with one conversion of each level: phs rises at 100.25 ns + j tclk and falls
# 150 ns later, done rises 10 ns after phs except where delays says otherwise; every edge lies
# halfway between two samples, so its interpolated crossing is exact
proc write_run {dir levels codes {delays {}} {vdig 1.2}} {
    set tclk 312.5e-9
    set step 0.5e-9
    set count [llength $levels]
    set stop [expr {100.25e-9 + $count * $tclk}]
    set rows {}
    lappend rows " time v(rst_n) v(phs) v(done) v(y3) v(y2) v(y1) v(y0) v(outp) v(outn)"
    for {set i 0} {$i * $step <= $stop} {incr i} {
        set t [expr {$i * $step}]
        set rst [expr {$t >= 10e-9 ? $vdig : 0.0}]
        set j [expr {int(floor(($t - 100.25e-9 + 150e-9) / $tclk))}]
        set j [expr {max(0, min($count - 1, $j))}]
        set start [expr {100.25e-9 + $j * $tclk}]
        set into [expr {$t - $start}]
        set delay [expr {[llength $delays] ? [lindex $delays $j] : 10e-9}]
        set phs [expr {$into >= 0 && $into < 150e-9 ? $vdig : 0.0}]
        set done [expr {$into >= $delay && $into < 160e-9 ? $vdig : 0.0}]
        set code [expr {$into >= $delay ? [lindex $codes $j] : 8}]
        set bits [lmap k {3 2 1 0} {expr {($code >> $k) & 1 ? $vdig : 0.0}}]
        set w [lindex $levels $j]
        lappend rows [format "%.9e %g %g %g %g %g %g %g %.6f %.6f" $t $rst $phs $done {*}$bits \
            [expr {0.6 + $w / 2}] [expr {0.6 - $w / 2}]]
    }
    set f [open [file join $dir quantizer.txt] w]
    puts $f [join $rows \n]
    close $f
}

proc run_post {dir {vdig 1.2}} {
    global post env
    set saved {}
    foreach name {SIGNOFF_DIR SIGNOFF_VDIG} {
        if {[info exists env($name)]} {
            dict set saved $name $env($name)
        }
    }
    set env(SIGNOFF_DIR) $dir
    set env(SIGNOFF_VDIG) $vdig
    set status [catch {exec tclsh $post 2>@1} output]
    foreach name {SIGNOFF_DIR SIGNOFF_VDIG} {
        if {[dict exists $saved $name]} {
            set env($name) [dict get $saved $name]
        } else {
            unset env($name)
        }
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures $output]
}

set ideal_codes [lmap level $deck_levels {quantizer::ideal_code $level}]
set dir [makeDirectory quantizer_run]

test script-1 {right codes give no errors, a quarter LSB of margin and 10 ns} -body {
    write_run $dir $deck_levels $ideal_codes
    lassign [run_post $dir] status figures
    list $status [dict get $figures conversions] [dict get $figures code_errors] \
        [dict get $figures worst_margin_mv] [dict get $figures conversion_ns]
} -result {0 46 0 22.00 10.000}

test script-2 {two wrong codes and one slow conversion late in the run} -body {
    set codes $ideal_codes
    lset codes 10 [expr {[lindex $codes 10] + 1}]
    lset codes 40 [expr {[lindex $codes 40] - 1}]
    set delays [lrepeat 46 10e-9]
    lset delays 44 25e-9
    write_run $dir $deck_levels $codes $delays
    lassign [run_post $dir] status figures
    list $status [dict get $figures code_errors] [dict get $figures conversion_ns]
} -result {0 2 25.000}

test script-3 {a slow conversion first in the run} -body {
    set delays [lrepeat 46 10e-9]
    lset delays 0 25e-9
    write_run $dir $deck_levels $ideal_codes $delays
    lassign [run_post $dir] status figures
    dict get $figures conversion_ns
} -result {25.000}

test script-4 {a conversion that never ends fails} -body {
    set delays [lrepeat 46 10e-9]
    lset delays 20 200e-9
    write_run $dir $deck_levels $ideal_codes $delays
    lassign [run_post $dir] status figures output
    list $status [string match "*no rising edge of done*" $output]
} -result {1 1}

test script-5 {a run cut short fails on coverage} -body {
    write_run $dir [lrange $deck_levels 0 29] [lrange $ideal_codes 0 29]
    lassign [run_post $dir] status figures output
    list $status [string match "*quantizer_post: no level*" $output]
} -result {1 1}

test script-6 {a garbled row fails} -body {
    write_run $dir $deck_levels $ideal_codes
    set f [open [file join $dir quantizer.txt] a]
    puts $f "1e-3 1.2 0 0 0 0 0 0 0.6 zz"
    close $f
    lassign [run_post $dir] status figures output
    list $status [string match "*non-numeric field*" $output]
} -result {1 1}

test script-7 {a missing file fails} -body {
    file delete [file join $dir quantizer.txt]
    lassign [run_post $dir] status figures output
    list $status [string match "*cannot read*" $output]
} -result {1 1}

test script-8 {a missing logic supply fails} -body {
    write_run $dir $deck_levels $ideal_codes
    lassign [run_post $dir ""] status figures output
    list $status [string match "*SIGNOFF_VDIG is not set*" $output]
} -result {1 1}

test script-9 {a bit at half the supply fails} -body {
    write_run $dir $deck_levels $ideal_codes
    lassign [run_post $dir 2.4] status figures output
    list $status [string match "*unknown logic level*" $output]
} -result {1 1}

removeDirectory quantizer_run
cleanupTests
