package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set post [file join $root benches dc_post.tcl]
set saved_env [lmap name {SIGNOFF_DIR SIGNOFF_VDIG SIGNOFF_HEADER} {
    expr {[info exists env($name)] ? [list $name $env($name)] : [list $name]}
}]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] dc-post-test-[pid]]
file mkdir $scratch

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

source [file join $root tests tcl dc_record.tcl]

# the transistor figures alone: the model's agreement needs block runs, which these synthetic
# records have no circuit for
set driver [file join $scratch transistors.tcl]
set f [open $driver w]
puts $f [list source $post]
puts $f {if {[catch dc::transistors message]} {puts stderr "dc_post: $message"; exit 1}}
close $f

# exit status, printed figures (a dict) and whole output of dc_post.tcl's transistor figures
# on folder/dc.txt
proc run_post {folder vdig} {
    global env driver
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_VDIG) $vdig
    set failed [catch {exec [info nameofexecutable] $driver 2>@1} output]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $failed $figures $output]
}

proc record_folder {name args} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    set loop [write_record [file join $folder dc.txt] {*}$args]
    return [list $folder $loop]
}

set names {startup_clocks window_start_clock error_pct_fs mean_mv error_window_max_pct_fs
    error_window_max_start_clock rotation_errors conversion_ns
    residue_gain residue_min_mv residue_max_mv residue_span_mv state_max_mv out_cm_min_v out_cm_max_v
    out_high_v out_low_v}

lassign [record_folder ideal] ideal_folder ideal_loop
lassign [run_post $ideal_folder 1.2] ideal_failed ideal_figures ideal_output

test post-1 {an ideal record prints every figure, one a line, and passes} -body {
    list $ideal_failed [dict keys $ideal_figures]
} -result [list 0 [list {*}$names]]

test post-2 {start-up, window and accuracy of the ideal loop} -body {
    dict with ideal_figures {}
    list $startup_clocks $window_start_clock [expr {$error_pct_fs < 0.1}] $rotation_errors $conversion_ns
} -result {0 16 1 0 10.5}

test post-3 {residue gain of the ideal loop and its printed digits} -body {
    dict get $ideal_figures residue_gain
} -result 1

test post-4 {residues, state and outputs against the reference loop over the window} -body {
    # conversions 16 to 143 of the loop are those of phase S 15 to 142
    set before [lrange [dict get $ideal_loop before] 16 143]
    set levels [lmap code [lrange [dict get $ideal_loop codes] 16 143] {level $code}]
    set residues [lmap w $before y $levels {expr {($w - $y) * 1e3}}]
    set ends [concat $before [lrange [dict get $ideal_loop after] 16 143]]
    set state [tcl::mathfunc::max {*}[lmap w $before {expr {abs($w) * 1e3}}]]
    set high [expr {0.6 + [tcl::mathfunc::max {*}[lmap w $ends {expr {abs($w)}}]] / 2}]
    dict with ideal_figures {}
    list [near $residue_min_mv [tcl::mathfunc::min {*}$residues] 1e-3] \
        [near $residue_max_mv [tcl::mathfunc::max {*}$residues] 1e-3] \
        [near $residue_span_mv [expr {$residue_max_mv - $residue_min_mv}] 1e-3] \
        [expr {$residue_span_mv <= 88.001}] [near $state_max_mv $state 1e-3] \
        [near $out_cm_min_v 0.6 1e-6] [near $out_cm_max_v 0.6 1e-6] \
        [near $out_high_v $high 1e-6] [near $out_low_v [expr {1.2 - $high}] 1e-6]
} -result {1 1 1 1 1 1 1 1 1}

test post-5 {a known offset reads back in mean_mv} -body {
    lassign [run_post [lindex [record_folder offset -x 0.3018] 0] 1.2] failed figures
    list $failed [near [dict get $figures mean_mv] 301.8 0.2]
} -result {0 1}

test post-6 {residue gains of 0.95 and 1.04 read back within 0.01} -body {
    lmap k {0.95 1.04} {
        lassign [run_post [lindex [record_folder gain$k -k $k] 0] 1.2] failed figures
        list $failed [near [dict get $figures residue_gain] $k 0.01]
    }
} -result {{0 1} {0 1}}

test post-7 {residue gains of 0 and -1 read apart from 1} -body {
    lmap k {0 -1} {
        lassign [run_post [lindex [record_folder gain$k -k $k] 0] 1.2] failed figures
        list $failed [dict get $figures residue_gain]
    }
} -result {{0 0} {0 -1}}

test post-8 {output common mode that follows the state, read at both phase ends} -body {
    lassign [record_folder common_mode -cm_slope 0.1] folder loop
    lassign [run_post $folder 1.2] failed figures
    set ends [concat [lrange [dict get $loop before] 16 143] [lrange [dict get $loop after] 16 143]]
    set low [expr {0.6 + 0.1 * [tcl::mathfunc::min {*}$ends]}]
    set high [expr {0.6 + 0.1 * [tcl::mathfunc::max {*}$ends]}]
    list $failed [near [dict get $figures out_cm_min_v] $low 1e-6] [near [dict get $figures out_cm_max_v] $high 1e-6]
} -result {0 1 1}

test post-9 {a start held off for 40 clocks prints start-up near 40, then fails the window} -body {
    lassign [run_post [lindex [record_folder late -hold 40] 0] 1.2] failed figures output
    list $failed [dict keys $figures] [near [dict get $figures startup_clocks] 40 3] \
        [regexp {dc_post: a window from clock (3[7-9]|4[0-3]) leaves 1[12][0-9] clocks, 128 are needed} $output]
} -result {1 startup_clocks 1 1}

test post-10 {a loop stuck on code 11 fails start-up} -body {
    lassign [run_post [lindex [record_folder stuck -stuck 11] 0] 1.2] failed figures
    list $failed $figures
} -result {1 {startup_clocks 161}}

test post-11 {one clock with a bad role state counts once} -body {
    lassign [run_post [lindex [record_folder role -bad_role 40] 0] 1.2] failed figures
    list $failed [dict get $figures rotation_errors]
} -result {0 1}

test post-12 {a phase S of the window without done fails} -body {
    lassign [run_post [lindex [record_folder done -no_done 60] 0] 1.2] failed figures output
    list $failed [string match "*dc_post: S phase * has no rising edge of done before phs falls*" $output] \
        [dict exists $figures conversion_ns]
} -result {1 1 0}

test post-13 {a phase S ahead of the window without done passes} -body {
    lassign [run_post [lindex [record_folder early_done -no_done 5] 0] 1.2] failed figures
    list $failed [dict get $figures conversion_ns]
} -result {0 10.5}

test post-18 {the longest conversion counts from the window's first conversion, phase S 15} -body {
    lmap clock {14 15 90} {
        lassign [run_post [lindex [record_folder slow$clock -slow_done $clock] 0] 1.2] failed figures
        list $failed [dict get $figures conversion_ns]
    }
} -result {{0 10.5} {0 19.25} {0 19.25}}

test post-19 {the largest state is a magnitude, taken from a negative state too} -body {
    lassign [record_folder shifted -w_shift -0.7] folder loop
    lassign [run_post $folder 1.2] failed figures
    set before [lrange [dict get $loop before] 16 143]
    set largest [expr {(0.7 - [tcl::mathfunc::min {*}$before]) * 1e3}]
    list $failed [near [dict get $figures state_max_mv] $largest 1e-3] [dict get $figures residue_gain]
} -result {0 1 1}

test post-20 {phi falling inside the time step in which phs rises counts as ahead of it} -body {
    lassign [record_folder tie -tie_edge 60] folder
    lassign [run_post $folder 1.2] failed figures
    list $failed [dict get $figures error_pct_fs] [dict get $figures residue_gain]
} -result [list 0 [dict get $ideal_figures error_pct_fs] [dict get $ideal_figures residue_gain]]

test post-21 {phi falling a whole time step after phs rises fails} -body {
    lassign [record_folder overlap -overlap_edge 60] folder
    lassign [run_post $folder 1.2] failed figures output
    list $failed [string match "*no phase I ends between phase S 59 and phase S 60*" $output]
} -result {1 1}

# the worst 128-clock window that starts from the first window's clock to clock 32, computed
# from the loop's own codes
proc worst_window {loop first} {
    set worst {}
    for {set start $first} {$start <= max($first, 32)} {incr start} {
        set levels [lmap code [lrange [dict get $loop codes] $start [expr {$start + 127}]] {level $code}]
        set error [expr {abs([tcl::mathop::+ {*}$levels] / 128.0 - 0.3) / 0.6 * 100}]
        if {$worst eq "" || $error > [lindex $worst 1]} {
            set worst [list $start $error]
        }
    }
    return $worst
}

test post-22 {the worst window from clock 16 to 32 of the ideal loop, against its codes} -body {
    lassign [worst_window $ideal_loop 16] start error
    dict with ideal_figures {}
    list [expr {$error_window_max_start_clock == $start}] [near $error_window_max_pct_fs $error 1e-4] \
        [expr {$error_window_max_pct_fs >= $error_pct_fs}] [expr {$start >= 16 && $start <= 32}]
} -result {1 1 1 1}

test post-23 {with an offset of 1.8 mV a later window reads one step more than the first} -body {
    # the windows from clock 16 read 0.302 % FS but for the one from clock 25, 0.417
    lassign [record_folder offset_windows -x 0.3018] folder loop
    lassign [run_post $folder 1.2] failed figures
    lassign [worst_window $loop 16] start error
    list $failed [expr {[dict get $figures error_window_max_start_clock] == $start}] \
        [near [dict get $figures error_window_max_pct_fs] $error 1e-4] \
        [format %.3f [dict get $figures error_pct_fs]] [format %.3f [dict get $figures error_window_max_pct_fs]]
} -result {0 1 1 0.302 0.417}

test post-24 {a start held off for 20 clocks: the windows start from start-up} -body {
    lassign [record_folder late20 -hold 20] folder loop
    lassign [run_post $folder 1.2] failed figures
    set first [dict get $figures window_start_clock]
    lassign [worst_window $loop $first] start error
    list $failed [expr {$first > 16}] [expr {[dict get $figures error_window_max_start_clock] == $start}] \
        [expr {$start >= $first}] [near [dict get $figures error_window_max_pct_fs] $error 1e-4]
} -result {0 1 1 1 1}

test post-14 {a record cut short fails} -body {
    lassign [run_post [lindex [record_folder short -last 120] 0] 1.2] failed figures output
    list $failed [string match "*the record holds 121 clocks after reset release, 160 are needed*" $output]
} -result {1 1}

test post-15 {logic that swings half the supply fails as unknown levels} -body {
    lassign [run_post [lindex [record_folder half_swing -vdig 0.6] 0] 1.2] failed figures output
    list $failed [string match "*unknown logic level*" $output]
} -result {1 1}

test post-16 {a missing dc.txt, a missing or garbled supply fail} -body {
    global env
    set missing [run_post [file join $scratch nothing] 1.2]
    set garbled [run_post $ideal_folder 1.2V]
    set wild [run_post $ideal_folder 1200]
    unset env(SIGNOFF_VDIG)
    set failed [catch {exec [info nameofexecutable] $post 2>@1} unset]
    list [lindex $missing 0] [string match "*cannot read*dc.txt*" [lindex $missing 2]] \
        [lindex $garbled 0] [lindex $wild 0] [string match "*1.08 to 1.32*" [lindex $wild 2]] \
        $failed [string match "*SIGNOFF_VDIG is not set*" $unset]
} -result {1 1 1 1 1 1 1}

test post-17 {a missing column fails} -setup {
    set folder [file join $scratch no_phi]
    file mkdir $folder
    set in [open [file join $ideal_folder dc.txt]]
    set out [open [file join $folder dc.txt] w]
    while {[gets $in line] >= 0} {
        puts $out [join [concat [lrange $line 0 end-3] [lrange $line end-1 end]] " "]
    }
    close $in
    close $out
} -body {
    lassign [run_post $folder 1.2] failed figures output
    list $failed [string match "*dc.txt has no column v(xdut.phi)*" $output]
} -result {1 1}

test post-22 {agreement of two means in percent of full scale, in both orders} -setup {
    source $post
} -body {
    set model {0.3 0.3024}
    set transistors {0.3 0.3}
    list [near [dc::agreement_pct_fs $model $transistors] 0.2 1e-9] \
        [near [dc::agreement_pct_fs $transistors $model] 0.2 1e-9] \
        [near [dc::agreement_pct_fs {-0.1 -0.1} {0.05 0.05}] 25.0 1e-9]
} -result {1 1 1}

test post-23 {agreement fails on unequal lengths, text and empty lists} -body {
    list [catch {dc::agreement_pct_fs {0.3 0.3} {0.3}} one] \
        [catch {dc::agreement_pct_fs {0.3 abc} {0.3 0.3}} two] \
        [catch {dc::agreement_pct_fs {} {}} three] [string match "*2 levels*1*" $one]
} -result {1 1 1 1}

test post-25 {the first clock at which the model's levels part from the transistors'} -body {
    list [dc::first_difference {0.22 0.308 0.396 0.22} {0.22 0.308 0.22 0.22}] \
        [dc::first_difference {0.22 0.308 0.22 0.22} {0.22 0.308 0.396 0.22}] \
        [dc::first_difference {0.22 0.308} {0.22 0.308}] [dc::first_difference {0.132 0.22} {0.22 0.22}] \
        [catch {dc::first_difference {0.22} {0.22 0.308}}] [catch {dc::first_difference {x} {0.22}}]
} -result {2 2 2 0 1 1}

test post-24 {the whole post script fails without the block runs' header once its transistor figures are out} -body {
    global env
    set env(SIGNOFF_DIR) $ideal_folder
    set env(SIGNOFF_VDIG) 1.2
    unset -nocomplain env(SIGNOFF_HEADER)
    set failed [catch {exec [info nameofexecutable] $post 2>@1} output]
    list $failed [string match "*residue_span_mv = *" $output] [string match "*SIGNOFF_HEADER is not set*" $output]
} -result {1 1 1}

file delete -force $scratch
foreach saved $saved_env {
    lassign $saved name value
    if {[llength $saved] == 2} {
        set env($name) $value
    } else {
        unset -nocomplain env($name)
    }
}
cleanupTests
