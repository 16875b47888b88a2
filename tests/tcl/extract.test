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

# an opamp log with the gain at seven output states, falling to half at full scale
proc opamp_log {args} {
    set options [dict merge {-phase {} -drop {} -garble 0} $args]
    set lines [list "offset -1e-3 1.001" "unity 1.2e8"]
    foreach level {-0.73 -0.5 -0.25 0 0.25 0.5 0.73} {
        if {$level in [dict get $options -drop]} {
            continue
        }
        set gain [expr {1000 * (1 - 0.5 * pow($level / 0.73, 2))}]
        set phase [expr {[dict exists [dict get $options -phase] $level] ? [dict get [dict get $options -phase] $level] : -0.02}]
        lappend lines "state $level $gain $phase"
    }
    if {[dict get $options -garble]} {
        lappend lines "state 0.9 abc -0.02"
    }
    lappend lines "noise 2e-8"
    return [join $lines \n]
}

test extract-10 {opamp: gain at mid-scale, Vos from the output over that gain less the input} -body {
    set amplifier [extract::opamp [opamp_log]]
    list [near [dict get $amplifier gain] 1000 1e-12] [near [dict get $amplifier gain_db] 60 1e-12] \
        [near [dict get $amplifier vos] 2.001e-3 1e-9] [near [dict get $amplifier fullscale_pct] 50 1e-9] \
        [near [dict get $amplifier unity_hz] 1.2e8 1e-12] \
        [catch {extract::opamp [string map {"unity 1.2e8" "unity -5"} [opamp_log]]}] \
        [catch {extract::opamp [string map {"noise 2e-8" ""} [opamp_log]]}]
} -result {1 1 1 1 1 1 1}

test extract-13 {the gain table is sorted by state, in either order of the lines} -body {
    set up [extract::gain_states {{-0.5 500 0} {0 1000 0} {0.5 800 0}}]
    set down [extract::gain_states {{0.5 800 0} {0 1000 0} {-0.5 500 0}}]
    list [expr {$up eq $down}] [lmap state $up {expr {round([lindex $state 1])}}]
} -result {1 {500 1000 800}}

test extract-14 {the lower end of the two full-scale states sets the full-scale share, either side} -body {
    set low [extract::opamp [string map {"state -0.73 500.0" "state -0.73 300"} [opamp_log]]]
    set high [extract::opamp [string map {"state 0.73 500.0" "state 0.73 300"} [opamp_log]]]
    list [near [dict get $low fullscale_pct] 30 1e-9] [near [dict get $high fullscale_pct] 30 1e-9]
} -result {1 1}

test extract-15 {a reversed gain at mid-scale or at one state fails, and names it} -body {
    list [catch {extract::opamp [opamp_log -phase {0 -179.96}]} one] \
        [string match "*reversed at 0 V*-179.96 degrees*" $one] \
        [catch {extract::opamp [opamp_log -phase {0.73 179.65}]} two] \
        [string match "*reversed at 0.73 V*" $two] \
        [catch {extract::opamp [opamp_log -phase {0 -89.0}]}]
} -result {1 1 1 1 0}

test extract-16 {a missing mid-scale, a table on one side, a repeated state or a garbled gain fails} -body {
    list [catch {extract::opamp [opamp_log -drop 0]} one] [string match "*mid-scale*" $one] \
        [catch {extract::gain_states {{0 1000 0} {0.25 900 0} {0.5 800 0}}}] \
        [catch {extract::gain_states {{-0.5 500 0} {0 1000 0} {0 900 0} {0.5 800 0}}}] \
        [catch {extract::opamp [opamp_log -garble 1]} two] [string match "*abc*" $two] \
        [catch {extract::gain_states {{-0.5 500 0} {0 0 0} {0.5 800 0}}}]
} -result {1 1 1 1 1 1 1}

# network deck

# two generators of each of two opamp devices and one of a switch; each device's own total is
# garbage, as ngspice writes it for the kit's OSDI models
proc network_log {args} {
    set options [dict merge {-phases {i s} -garble 0} $args]
    set lines {}
    foreach phase [dict get $options -phases] scale {1 2} {
        lappend lines "transfer $phase 0.999 [expr {0.999 / (0.5 / $scale)}]" "network $phase"
        lappend lines "inoise_total = 1e-3" "onoise_total = 9e-4"
        lappend lines "onoise_total_n.xop.x1.nsg13_lv_nmos = 5e-3"
        lappend lines "onoise_total_n.xop.x1.nsg13_lv_nmos_idid = [expr {$scale * 3e-5}]"
        lappend lines "onoise_total_n.xop.x1.nsg13_lv_nmos_flicker = 1e-3"
        lappend lines "onoise_total_n.xop.x2.nsg13_lv_pmos = 7e-3"
        lappend lines "onoise_total_n.xop.x2.nsg13_lv_pmos_igig = [expr {$scale * 4e-5}]"
        lappend lines "onoise_total_r.xop.x3.r1 = 1e-3"
        lappend lines "onoise_total_r.xop.x3.r1_1overf = 1e-3"
        lappend lines "onoise_total_n.xsamp.xmtsp.nsg13_lv_nmos = 9e-3"
        lappend lines "onoise_total_n.xsamp.xmtsp.nsg13_lv_nmos_idid = 6e-4"
        if {[dict get $options -garble]} {
            lappend lines "onoise_total_n.xop.x4.nsg13_lv_nmos = 1e-5" "onoise_total_n.xop.x4.nsg13_lv_nmos_idid = nan"
        }
        lappend lines "end $phase"
    }
    return [join $lines \n]
}

test extract-17 {frozen noise: the opamp's own generators in quadrature, flicker and other blocks left out} -body {
    set log [network_log]
    list [near [extract::network_noise $log i] 5e-5 1e-9] [near [extract::network_noise $log s] 1e-4 1e-9]
} -result {1 1}

test extract-18 {feedback factor of each phase from its transfer line} -body {
    set log [network_log]
    list [near [extract::network_beta $log i] 0.5 1e-9] [near [extract::network_beta $log s] 0.25 1e-9]
} -result {1 1}

test extract-19 {a missing section, a log without opamp generators or a garbled total fails} -body {
    list [catch {extract::network_noise [network_log -phases i] s} one] [string match "*phase s*" $one] \
        [catch {extract::network_noise [string map {xop. xamp.} [network_log]] i} two] \
        [string match "*no generator*" $two] \
        [catch {extract::network_noise [network_log -garble 1] i}] \
        [catch {extract::network_beta [network_log -phases i] s}]
} -result {1 1 1 1 1 1}

# comparator side and residue gain

test extract-20 {comparator side per side, idle and evaluating, in either order of the lines} -body {
    set one [extract::comparator_side "cin 0 30e-15 31e-15\ncin 1 86e-15 87e-15"]
    set two [extract::comparator_side "cin 1 86e-15 87e-15\ncin 0 30e-15 31e-15"]
    list [expr {[lsort -stride 2 $one] eq [lsort -stride 2 $two]}] [near [dict get $one idle_n] 31e-15 1e-12] \
        [near [dict get $one eval_p] 86e-15 1e-12]
} -result {1 1 1}

test extract-21 {a missing state, a third state or a garbled reading of the comparator side fails} -body {
    list [catch {extract::comparator_side "cin 0 30e-15 31e-15"}] \
        [catch {extract::comparator_side "cin 0 30e-15 31e-15\ncin 1 86e-15 87e-15\ncin 2 1e-15 1e-15"}] \
        [catch {extract::comparator_side "cin 0 30e-15 x\ncin 1 86e-15 87e-15"}]
} -result {1 1 1}

test extract-22 {residue gain: the pair's plates against the comparator side} -body {
    list [near [extract::residue_gain 800e-15 800e-15 0 0] 1 1e-12] \
        [near [extract::residue_gain 800e-15 800e-15 40e-15 168e-15] [expr {1680.0 / 1848}] 1e-12] \
        [near [extract::residue_gain 800e-15 400e-15 0 0] 0.5 1e-12]
} -result {1 1 1}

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
