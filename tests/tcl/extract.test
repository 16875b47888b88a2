package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root model extract.tcl]

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance * abs($b)}]
}

# caps log

# groups of 53 fF units, side n of array b with its 2-unit group 1 % large, trim bits of
# 0.18 fF units into an 18 fF total on the n side
proc caps_log {args} {
    set options [dict merge {-drop {} -garble {} -top 40e-15} $args]
    set unit 53e-15
    set lines {}
    foreach code {0 1 2 4 8} {
        if {$code in [dict get $options -drop]} {
            continue
        }
        set p [expr {$code * $unit}]
        set n [expr {(15 - $code) * $unit}]
        set bn [expr {$n + ($code == 2 ? 0 : 2 * 0.01 * $unit)}]
        set line "code $code cs $p $n a $p $n b $p $bn c $p $n"
        if {$code == [dict get $options -garble]} {
            set line "code $code cs $p abc a $p $n b $p $bn c $p $n"
        }
        lappend lines $line
    }
    lappend lines "trim -1 0 18e-15"
    for {set bit 0} {$bit < 7} {incr bit} {
        set weight [expr {(1 << $bit) * 0.18e-15}]
        lappend lines "trim $bit $weight [expr {18e-15 - $weight}]"
    }
    lappend lines "cf 795e-15 796e-15"
    set top [expr {15 * $unit + [dict get $options -top]}]
    lappend lines "top a $top $top b $top [expr {$top + 2 * 0.01 * $unit}] c $top $top"
    return [join $lines \n]
}

test extract-1 {p groups read at their own code, n groups from the total less the code's reading} -body {
    set caps [extract::capacitors [caps_log]]
    list [near [dict get $caps cs_p3] 424e-15 1e-9] [near [dict get $caps cs_n0] 53e-15 1e-9] \
        [near [dict get $caps arr_b_n1] [expr {2 * 1.01 * 53e-15}] 1e-9] \
        [near [dict get $caps arr_b_n2] 212e-15 1e-9] [near [dict get $caps arr_c_p0] 53e-15 1e-9]
} -result {1 1 1 1 1}

test extract-2 {trim bits, the integrating capacitors and the top-plate parasitics} -body {
    set caps [extract::capacitors [caps_log]]
    list [near [dict get $caps trim_p6] [expr {64 * 0.18e-15}] 1e-9] \
        [near [dict get $caps trim_n0] 0.18e-15 1e-9] \
        [near [dict get $caps cf_p] 795e-15 1e-12] [near [dict get $caps cf_n] 796e-15 1e-12] \
        [near [dict get $caps arr_a_top_p] 40e-15 1e-6] [near [dict get $caps arr_b_top_n] 40e-15 1e-6]
} -result {1 1 1 1 1 1}

test extract-3 {a missing code, a garbled reading, a missing section or a top plate below its groups fails} -body {
    list [catch {extract::capacitors [caps_log -drop 4]} one] [string match "*no line for code 4*" $one] \
        [catch {extract::capacitors [caps_log -garble 2]} two] [string match "*abc*" $two] \
        [catch {extract::capacitors [string map {"cf 795e-15" "xx 795e-15"} [caps_log]]} three] \
        [string match {*no "cf" line*} $three] \
        [catch {extract::capacitors [caps_log -top -1e-15]} four] [string match "*less on its top plate*" $four]
} -result {1 1 1 1 1 1 1 1}

test extract-4 {a line with a field too many fails} -body {
    catch {extract::capacitors "[caps_log]\ncf 1e-15 2e-15 3e-15"} message
    string match "*3 fields, 2 expected*" $message
} -result 1

# comparator

proc comparator_log {decisions {step 0.25e-3} {span 8e-3}} {
    set lines {}
    set k 0
    foreach decision $decisions {
        lappend lines [expr {$decision ? "k $k 1.2 0" : "k $k 0 1.2"}]
        incr k
    }
    lappend lines "comparator [llength $decisions] $step $span"
    return [join $lines \n]
}

test extract-5 {the offset is the middle of the step where outp turns high} -body {
    set clean [concat [lrepeat 40 0] [lrepeat 25 1]]
    set early [concat [lrepeat 10 0] [lrepeat 55 1]]
    list [near [extract::comparator [comparator_log $clean]] [expr {-8e-3 + 39.5 * 0.25e-3}] 1e-9] \
        [near [extract::comparator [comparator_log $early]] [expr {-8e-3 + 9.5 * 0.25e-3}] 1e-9]
} -result {1 1}

test extract-6 {decisions out of order near the turn take the middle of first high and last low} -body {
    set noisy [concat [lrepeat 30 0] {1 1 0 0 0 0} [lrepeat 29 1]]
    near [extract::comparator [comparator_log $noisy]] [expr {-8e-3 + 32.5 * 0.25e-3}] 1e-9
} -result 1

test extract-7 {no turn, a reversed comparator, a count that disagrees and garbled lines fail} -body {
    list [catch {extract::comparator [comparator_log [lrepeat 65 0]]}] \
        [catch {extract::comparator [comparator_log [concat [lrepeat 30 1] [lrepeat 35 0]]]}] \
        [catch {extract::comparator [string map {"comparator 65" "comparator 64"} \
            [comparator_log [concat [lrepeat 30 0] [lrepeat 35 1]]]]}] \
        [catch {extract::comparator [string map {"k 3 0 1.2" "k 3 x 1.2"} \
            [comparator_log [concat [lrepeat 30 0] [lrepeat 35 1]]]]}]
} -result {1 1 1 1}

# offset, noise and the opamp log

test extract-8 {input offset: the opamp offset carried by Cs and the two dumping arrays} -body {
    list [near [extract::input_offset 1e-3 800e-15 800e-15] 3e-3 1e-12] \
        [near [extract::input_offset -1e-3 800e-15 400e-15] -2e-3 1e-12] \
        [near [extract::input_offset 1e-3 400e-15 800e-15] 5e-3 1e-12]
} -result {1 1 1}

test extract-9 {sampled opamp noise: density times sqrt(pi f / 2 beta)} -body {
    list [near [extract::sampled_noise 20e-9 100e6 0.5] [expr {20e-9 * sqrt(acos(-1) * 1e8)}] 1e-12] \
        [near [extract::sampled_noise 20e-9 100e6 0.25] [expr {20e-9 * sqrt(2 * acos(-1) * 1e8)}] 1e-12]
} -result {1 1}

test extract-10 {opamp: gain from dB, Vos from the output over the gain less the input} -body {
    set amplifier [extract::opamp "offset -1e-3 1.001\ngain 60 1.2e8\nnoise 2e-8"]
    list [near [dict get $amplifier gain] 1000 1e-12] [near [dict get $amplifier vos] 2.001e-3 1e-9] \
        [catch {extract::opamp "offset -1e-3 1.001\ngain 60 -5\nnoise 2e-8"}] \
        [catch {extract::opamp "offset -1e-3 1.001\ngain 60 1.2e8"}]
} -result {1 1 1 1}

# ngspice logs

test extract-11 {a stopped or failed run is found in its log} -body {
    list [extract::log_failure "doAnalyses: TRAN:  Timestep too small; trouble with node x"] \
        [extract::log_failure "Error: no such vector v(a)"] [extract::log_failure "code 0 cs 1 2\nall fine"]
} -result {{doAnalyses: TRAN:  Timestep too small; trouble with node x} {Error: no such vector v(a)} {}}

test extract-12 {a deck body gets the header and the cells after its title} -setup {
    set dir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] extract-test-[pid]]
    file mkdir $dir
    set f [open [file join $dir body.sp] w]
    puts -nonewline $f "title line\nv1 a 0 1\n.end\n"
    close $f
} -body {
    extract::write_deck [file join $dir body.sp] /h/header.spice /n/cells.spice [file join $dir out.sp]
    set text [measure::read_text [file join $dir out.sp]]
    list $text [catch {measure::read_text [file join $dir missing.sp]}]
} -cleanup {
    file delete -force $dir
} -result [list "title line\n.include /h/header.spice\n.include /n/cells.spice\nv1 a 0 1\n.end\n" 1]

cleanupTests
