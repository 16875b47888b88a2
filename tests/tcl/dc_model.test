package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set post [file join $root benches dc_post.tcl]
set model_ideal [file join $root tests cases model_ideal.params]
set saved_env [lmap name {SIGNOFF_DIR SIGNOFF_VDIG} {
    expr {[info exists env($name)] ? [list $name $env($name)] : [list $name]}
}]
set replay_scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] dc-model-test-[pid]]
file mkdir $replay_scratch
source [file join $root tests tcl dc_record.tcl]
source $post

# the proposed rows' limits
set k_limit 0.01
set step_limit_mv 6.0

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# the ideal parameter file with every array group scaled by factor, so that the model's
# residue gain k scales with it and its conversions do not change
proc scaled_params {name factor} {
    global model_ideal replay_scratch
    set in [open $model_ideal]
    set path [file join $replay_scratch $name.params]
    set out [open $path w]
    while {[gets $in line] >= 0} {
        if {[regexp {^(arr_[abc]_[pn][0-3]) (\S+)$} $line -> name value]} {
            set line "$name [expr {$value * $factor}]"
        }
        puts $out $line
    }
    close $in
    close $out
    return $path
}

# the transistor figures of folder/dc.txt, then the model from their start on a parameter file
set model_driver [file join $replay_scratch model.tcl]
set f [open $model_driver w]
puts $f [list source $post]
puts $f {if {[catch {dc::model [dc::transistors] $env(SIGNOFF_DIR) [lindex $argv 0]} message]} {
    puts stderr "dc_post: $message"
    exit 1
}}
close $f

proc run_model {folder params} {
    global env model_driver
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_VDIG) 1.2
    set failed [catch {exec [info nameofexecutable] $model_driver $params 2>@1} output]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $failed $figures $output]
}

proc model_folder {name args} {
    global replay_scratch
    set folder [file join $replay_scratch $name]
    file mkdir $folder
    return [list $folder [write_record [file join $folder dc.txt] {*}$args]]
}

proc read_lines {path} {
    set f [open $path]
    set lines [split [string trim [read $f]] \n]
    close $f
    return $lines
}

# start, model record and transistor lists cut from one synthetic loop: window clock n is
# loop conversion n + 1, and the transistor lists begin at loop conversion 0
proc synthetic {loop count} {
    set codes [dict get $loop codes]
    set before [dict get $loop before]
    set after [dict get $loop after]
    set start [dict create w0 [lindex $before 1] rprev [expr {[lindex $before 0] - [level [lindex $codes 0]]}]]
    set record [dict create codes [lrange $codes 1 $count] phase_s [lrange $after 1 $count] \
        phase_i [lrange $before 2 $count+1]]
    return [list $start $record [lrange $before 0 $count] [lrange $after 0 $count]]
}

test dc-model-1 {k error of two gains is their distance, in both orders} -body {
    list [near [dc::k_error 0.95 0.97] 0.02 1e-12] [near [dc::k_error 0.97 0.95] 0.02 1e-12] \
        [near [dc::k_error 0.5 0.97] 0.47 1e-12] [near [dc::k_error -0.97 0.97] 1.94 1e-12]
} -result {1 1 1 1}

test dc-model-2 {k error fails on text and empty values} -body {
    list [catch {dc::k_error abc 0.97}] [catch {dc::k_error 0.97 {}}] [catch {dc::k_error NaN 0.97}]
} -result {1 1 1}

test dc-model-3 {the model's k is read back from its record with the start's held residue} -body {
    lmap k {0.9 1.03} {
        lassign [synthetic [loop_record 40 [dict create -x 0.3 -k $k -hold 0 -hold_code 0 -stuck {}]] 30] \
            start record
        near [dc::model_residue_gain $start $record] $k 1e-9
    }
} -result {1 1}

test dc-model-4 {a held residue of the wrong sign moves the model's k} -body {
    lassign [synthetic [loop_record 12 {-x 0.3 -k 0.9 -hold 0 -hold_code 0 -stuck {}}] 10] start record
    dict set start rprev [expr {-[dict get $start rprev]}]
    expr {abs([dc::model_residue_gain $start $record] - 0.9) > 0.01}
} -result 1

test dc-model-5 {a garbled or short model record fails the k fit} -body {
    lassign [synthetic [loop_record 12 {-x 0.3 -k 0.9 -hold 0 -hold_code 0 -stuck {}}] 10] start record
    set garbled $record
    dict set garbled phase_s [lreplace [dict get $record phase_s] 4 4 x]
    set short [dict create codes {3} phase_s {0.1} phase_i {0.2}]
    list [catch {dc::model_residue_gain $start $garbled}] [catch {dc::model_residue_gain $start $short}]
} -result {1 1}

test dc-model-6 {a replay that follows the transistors differs by nothing} -body {
    lassign [synthetic [loop_record 40 {-x 0.3 -k 0.97 -hold 0 -hold_code 0 -stuck {}}] 30] \
        start record phase_i_w phase_s_w
    dc::replay_difference $record $phase_i_w $phase_s_w
} -result 0.0

test dc-model-7 {the largest difference is taken at either phase end with either sign} -body {
    lassign [synthetic [loop_record 40 {-x 0.3 -k 0.97 -hold 0 -hold_code 0 -stuck {}}] 30] \
        start record phase_i_w phase_s_w
    set results {}
    foreach {list index step} {phase_s 3 0.004 phase_s 29 -0.004 phase_i 0 0.006 phase_i 28 -0.002} {
        set moved $record
        dict set moved $list [lreplace [dict get $record $list] $index $index \
            [expr {[lindex [dict get $record $list] $index] + $step}]]
        lappend results [near [dc::replay_difference $moved $phase_i_w $phase_s_w] [expr {abs($step)}] 1e-12]
    }
    set moved $record
    dict set moved phase_s [lreplace [dict get $record phase_s] 3 4 \
        [expr {[lindex [dict get $record phase_s] 3] + 0.002}] [expr {[lindex [dict get $record phase_s] 4] - 0.005}]]
    lappend results [near [dc::replay_difference $moved $phase_i_w $phase_s_w] 0.005 1e-12]
} -result {1 1 1 1 1}

test dc-model-8 {the window's last phase I end and the transistors' start are not compared} -body {
    lassign [synthetic [loop_record 40 {-x 0.3 -k 0.97 -hold 0 -hold_code 0 -stuck {}}] 30] \
        start record phase_i_w phase_s_w
    set moved $record
    dict set moved phase_i [lreplace [dict get $record phase_i] end end 9.0]
    set first [dc::replay_difference $moved $phase_i_w $phase_s_w]
    set second [dc::replay_difference $record [lreplace $phase_i_w 0 1 9.0 9.0] [lreplace $phase_s_w 0 0 9.0]]
    set third [dc::replay_difference $record [lreplace $phase_i_w 2 2 9.0] $phase_s_w]
    list $first $second [expr {$third > 8}]
} -result {0.0 0.0 1}

test dc-model-9 {a record one clock off its transistors differs by tens of mV} -body {
    lassign [synthetic [loop_record 41 {-x 0.3 -k 0.97 -hold 0 -hold_code 0 -stuck {}}] 31] \
        start record phase_i_w phase_s_w
    set early [dict create codes [lrange [dict get $record codes] 0 end-1] \
        phase_s [lrange [dict get $record phase_s] 0 end-1] phase_i [lrange [dict get $record phase_i] 0 end-1]]
    set late [dict create codes [lrange [dict get $record codes] 1 end] \
        phase_s [lrange [dict get $record phase_s] 1 end] phase_i [lrange [dict get $record phase_i] 1 end]]
    list [expr {[dc::replay_difference $early [lrange $phase_i_w 1 end] [lrange $phase_s_w 1 end]] > 0.02}] \
        [expr {[dc::replay_difference $late [lrange $phase_i_w 0 end-1] [lrange $phase_s_w 0 end-1]] > 0.02}]
} -result {1 1}

test dc-model-10 {the replay fails on lists of the wrong length and on text} -body {
    lassign [synthetic [loop_record 40 {-x 0.3 -k 0.97 -hold 0 -hold_code 0 -stuck {}}] 30] \
        start record phase_i_w phase_s_w
    set garbled $record
    dict set garbled phase_i [lreplace [dict get $record phase_i] 2 2 abc]
    list [catch {dc::replay_difference $record [lrange $phase_i_w 1 end] $phase_s_w} message] \
        [string match "*one more clock*" $message] \
        [catch {dc::replay_difference $record $phase_i_w [lrange $phase_s_w 0 end-1]}] \
        [catch {dc::replay_difference $garbled $phase_i_w $phase_s_w}] \
        [catch {dc::replay_difference [dict create codes {} phase_s {} phase_i {}] {} {}}]
} -result {1 1 1 1 1}

test dc-model-11 {restart states pair each converted state with the residue held from the clock before} -body {
    set states [dc::restart_states {0.10 0.25 -0.05 0.30} {0.044 0.22 -0.132 0.308}]
    lmap state $states {lmap value $state {format %.6f $value}}
} -result {{0.250000 0.056000} {-0.050000 0.030000} {0.300000 0.082000}}

test dc-model-12 {restart states fail on unequal lengths, one clock and text} -body {
    list [catch {dc::restart_states {0.1 0.2 0.3} {0.0 0.1}}] [catch {dc::restart_states {0.1} {0.0}}] \
        [catch {dc::restart_states {0.1 x} {0.0 0.1}}]
} -result {1 1 1}

test dc-model-13 {states are written one pair a line at full precision and garbled pairs are refused} -body {
    set path [file join $replay_scratch states.txt]
    loop::write_states $path {{0.1 -0.02} {0.30000000000000004 0.044}}
    list [read_lines $path] [catch {loop::write_states $path {{0.1}}}] [catch {loop::write_states $path {{0.1 nan}}}] \
        [catch {loop::write_states $path {}}]
} -result {{{0.10000000000000001 -0.02} {0.30000000000000004 0.043999999999999997}} 1 1 1}

test dc-model-14 {codes are written one a line and a code out of range is refused} -body {
    set path [file join $replay_scratch codes.txt]
    loop::write_codes $path {0 15 7}
    list [read_lines $path] [catch {loop::write_codes $path {3 16}}] [catch {loop::write_codes $path {3 x}}] \
        [catch {loop::write_codes $path {}}]
} -result {{0 15 7} 1 1 1}

test dc-model-15 {a model record is read by column and fails when short, missing or garbled} -body {
    set path [file join $replay_scratch record.txt]
    set f [open $path w]
    puts $f "3 1.5e-01 2.0e-01\n12 -4.0e-02 1.0e-01"
    close $f
    set record [loop::read_record $path 2]
    set f [open [file join $replay_scratch garbled.txt] w]
    puts $f "3 1.5e-01 2.0e-01\n12 nan 1.0e-01"
    close $f
    set f [open [file join $replay_scratch wide.txt] w]
    puts $f "3 1.5e-01 2.0e-01 1\n12 -4.0e-02 1.0e-01"
    close $f
    list [dict get $record codes] [dict get $record phase_s] [dict get $record phase_i] \
        [catch {loop::read_record $path 3}] [catch {loop::read_record [file join $replay_scratch none.txt] 2}] \
        [catch {loop::read_record [file join $replay_scratch garbled.txt] 2}] \
        [catch {loop::read_record [file join $replay_scratch wide.txt] 2}]
} -result {{3 12} {0.15 -0.04} {0.2 0.1} 1 1 1 1}

# whole runs: synthetic transistor records through dc::transistors, the model on a parameter file

lassign [model_folder correct] correct_folder correct_loop
lassign [run_model $correct_folder $model_ideal] correct_failed correct_figures correct_output

test dc-model-16 {a correct model passes every new figure against a correct loop} -body {
    dict with correct_figures {}
    list $correct_failed $residue_gain $model_residue_gain [expr {$model_k_error <= $k_limit}] \
        [expr {$replay_max_mv < 1e-3}] [expr {$replay_step_max_mv < 1e-3}] \
        [expr {$replay_step_max_mv <= $step_limit_mv}]
} -result {0 1 1 1 1 1 1}

test dc-model-17 {the replayed codes are the loop's conversions 16 to 143, phase S 15 to 142} -body {
    list [read_lines [file join $correct_folder replay_codes.txt]] \
        [lmap line [read_lines [file join $correct_folder replay_record.txt]] {lindex $line 0}]
} -result [lrepeat 2 [lrange [dict get $correct_loop codes] 16 143]]

test dc-model-18 {the model's own k and its replay follow a loop at k = 0.97} -body {
    lassign [model_folder low_k -k 0.97] folder
    lassign [run_model $folder [scaled_params low_k 0.97]] failed figures
    dict with figures {}
    list $failed $residue_gain $model_residue_gain [expr {$model_k_error <= $k_limit}] \
        [expr {$replay_max_mv < 1e-3}] [expr {$replay_step_max_mv < 1e-3}]
} -result {0 0.97 0.97 1 1 1}

# The whole-window replay has no limit here: on the transistor record at tt it read less for
# these two models than for a correct one, because less feedback piles up less.
test dc-model-19 {residue feedback halved or all but removed fails the k error and the one-clock replay} -body {
    lmap {name factor} {halved 0.5 removed 0.02} {
        lassign [run_model $correct_folder [scaled_params $name $factor]] failed figures
        dict with figures {}
        list $failed [near $model_residue_gain $factor 1e-3] [expr {$model_k_error > $k_limit}] \
            [expr {$replay_step_max_mv > $step_limit_mv}] [expr {$replay_step_max_mv > 30}]
    }
} -result {{0 1 1 1 1} {0 1 1 1 1}}

test dc-model-20 {an input offset of 0.1 mV reads 0.1 mV a clock, and the whole-window replay integrates it} -body {
    set path [file join $replay_scratch offset.params]
    set f [open $path w]
    puts $f [string map {"offset_v 0\n" "offset_v 1e-4\n"} [join [read_lines $model_ideal] \n]]
    close $f
    lassign [run_model $correct_folder $path] failed figures
    dict with figures {}
    list $failed [near $replay_step_max_mv 0.1 1e-4] [expr {$replay_max_mv > 100}] [expr {$model_k_error < 1e-6}]
} -result {0 1 1 1}

test dc-model-21 {garbled or short replay and restart files fail the testbench} -body {
    set image [loop::build [file join $replay_scratch build]]
    set out [file join $replay_scratch out.txt]
    set good [file join $replay_scratch good_codes.txt]
    loop::write_codes $good {3 4 5}
    set files {}
    foreach {name text} {short_codes "3\n4" bad_codes "3\n4x\n5" wide_codes "3\n4 4\n5" high_codes "3\n16\n5"
            bad_states "0.1 0.0\n0.2\n0.3 0.0" short_states "0.1 0.0\n0.2 0.0"} {
        set path [file join $replay_scratch $name.txt]
        set f [open $path w]
        puts $f $text
        close $f
        dict set files $name $path
    }
    set settings {mode dc x 0.3 clocks 3}
    set results [lmap name {short_codes bad_codes wide_codes high_codes} {
        catch {loop::run $image $model_ideal $out {*}$settings replay [dict get $files $name]}
    }]
    foreach name {bad_states short_states} {
        lappend results [catch {loop::run $image $model_ideal $out {*}$settings replay $good \
            restarts [dict get $files $name]}]
    }
    lappend results [loop::run $image $model_ideal $out {*}$settings replay $good]
} -result {1 1 1 1 1 1 {3 4 5}}

test dc-model-22 {k within the limit of the transistors' passes, and a step beyond it fails} -body {
    lmap factor {0.995 0.98} {
        lassign [run_model $correct_folder [scaled_params k$factor $factor]] failed figures
        expr {[dict get $figures model_k_error] <= $k_limit}
    }
} -result {1 0}

test dc-model-23 {a missing parameter file fails the run after the transistor figures} -body {
    lassign [run_model $correct_folder [file join $replay_scratch none.params]] failed figures output
    list $failed [dict exists $figures residue_gain] [dict exists $figures model_k_error] \
        [string match "*cannot open parameter file*" $output]
} -result {1 1 0 1}

file delete -force $replay_scratch
foreach saved $saved_env {
    lassign $saved name value
    if {[llength $saved] == 2} {
        set env($name) $value
    } else {
        unset -nocomplain env($name)
    }
}
cleanupTests
