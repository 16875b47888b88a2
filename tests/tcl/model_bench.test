package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches model.tcl]

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

test model-bench-1 {an offset is a share of the reach on the side that cancels it, either sign} -body {
    list [near [model::trim_range_pct 2e-3 -19e-3 18e-3] [expr {200.0 / 19}] 1e-9] \
        [near [model::trim_range_pct -2e-3 -19e-3 18e-3] [expr {200.0 / 18}] 1e-9] \
        [near [model::trim_range_pct 38e-3 -19e-3 18e-3] 200.0 1e-9]
} -result {1 1 1}

test model-bench-2 {a trim that does not reach both sides, or a garbled figure, fails} -body {
    list [catch {model::trim_range_pct 1e-3 19e-3 18e-3}] [catch {model::trim_range_pct 1e-3 -19e-3 -1e-3}] \
        [catch {model::trim_range_pct abc -19e-3 18e-3}]
} -result {1 1 1}

test model-bench-3 {the bench fails without its settings} -body {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    set failed [catch {exec [info nameofexecutable] [file join $root benches model.tcl] 2>@1} output]
    array set env $saved
    list $failed [string match "*SIGNOFF_DIR is not set*" $output]
} -result {1 1}

test model-bench-4 {the mean level after the skipped clocks, and too short a record fails} -body {
    list [near [loop::mean_level {15 15 8 7} 2] 0.0 1e-12] [near [loop::mean_level {15 0} 1] -0.66 1e-12] \
        [near [loop::mean_level {12 15 15} 0] [expr {(9.0 + 15 + 15) / 15 * 0.66 / 3}] 1e-12] \
        [catch {loop::mean_level {8 8} 2}]
} -result {1 1 1 1}

test model-bench-5 {the runner returns every code of a run and fails on a bad parameter file} -setup {
    set dir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model-bench-test-[pid]]
    file mkdir $dir
    set bad [file join $dir bad.params]
    set f [open $bad w]
    puts $f "vrefp abc"
    close $f
} -body {
    set image [loop::build $dir]
    set codes [loop::run $image [file join $root tests cases model_ideal.params] [file join $dir codes.txt] \
        mode dc x 0.3 clocks 40]
    list [llength $codes] [lrange $codes 0 3] \
        [catch {loop::run $image $bad [file join $dir codes.txt] mode dc x 0.3 clocks 40} message] \
        [string match "*model:*" $message]
} -cleanup {
    file delete -force $dir
} -result {40 {7 12 11 10} 1 1}

test model-bench-6 {the unfrozen and noiseless parameter files change only their own entries} -setup {
    set dir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model-bench-files-[pid]]
    file mkdir $dir
} -body {
    set params [dict create gain_1 2000 frozen_i_v 1.4e-4 frozen_s_v 2.7e-4 noise_on 1 seed 3]
    set unfrozen [measure::read_text [model::unfrozen $params [file join $dir unfrozen.txt]]]
    set quiet [measure::read_text [model::noiseless $params [file join $dir quiet.txt]]]
    list [string trim $unfrozen] [string trim $quiet]
} -cleanup {
    file delete -force $dir
} -result [list "gain_1 2000\nfrozen_i_v 0\nfrozen_s_v 0\nnoise_on 1\nseed 3" \
    "gain_1 2000\nfrozen_i_v 0.00014\nfrozen_s_v 0.00027\nnoise_on 0\nseed 3"]

cleanupTests
