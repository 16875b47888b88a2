set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]
source [file join $root model extract.tcl]
source [file join $root model loop.tcl]

namespace eval dc {
    variable ideal 0.3
    variable settle_clocks 16
    variable window_clocks 128
    # dc_accuracy_windows holds every window that starts from the window start to this many
    # clocks later: the mean of one window can land on a grid point at the limit by chance
    variable window_span 16
    variable code_delay 50e-9
    variable before_end 1e-9
    variable startup_window 16
    # an ideal loop's 16-clock mean stays within 11 mV of any input in full scale once
    # settled (k from 0.93 to 1.05), dc_accuracy allows another 3 mV of offset, and the
    # rest covers a residue span of up to 1.2 LSB; a loop stuck on one code fails on its own
    variable startup_tolerance 0.02
}

proc dc::first_after {times time {before Inf}} {
    foreach candidate $times {
        if {$candidate > $time} {
            if {$candidate < $before} {
                return $candidate
            }
            break
        }
    }
    return {}
}

proc dc::last_before {times time {after -Inf}} {
    set found {}
    foreach candidate $times {
        if {$candidate >= $time} {
            break
        }
        set found $candidate
    }
    if {$found ne "" && $found <= $after} {
        return {}
    }
    return $found
}

# outp, outn and the differential output w at times
proc dc::outputs {data times} {
    set t [measure::column $data time dc.txt]
    set outp [measure::sample $t [measure::column $data v(xdut.outp) dc.txt] $times]
    set outn [measure::sample $t [measure::column $data v(xdut.outn) dc.txt] $times]
    return [list $outp $outn [lmap p $outp n $outn {expr {$p - $n}}]]
}

# end of the record's time step that holds time
proc dc::step_end {t time} {
    set low 0
    set high [expr {[llength $t] - 1}]
    if {$high < 1 || $time < [lindex $t 0] || $time >= [lindex $t end]} {
        measure::fail [format "%.6g s lies outside the record" $time]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $t $middle] > $time} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [lindex $t $high]
}

# start of phase S m, its end and the end of the phase I ahead of it, for each clock edge m
# A phase I end inside the time step that holds the start of phase S counts as ahead of it:
# the simulator took both edges in one step, so the record cannot order them.
proc dc::phases {t phs phi edges release vdig} {
    set half [expr {$vdig / 2}]
    set period [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]
    set starts [lmap time [measure::edge_times $t $phs $half 1] {
        if {$time <= $release} continue
        set time
    }]
    set ends [measure::edge_times $t $phs $half 0]
    set phase_i_ends [measure::edge_times $t $phi $half 0]

    set result {}
    set previous_end $release
    set m 0
    foreach edge $edges {
        set start [lindex $starts $m]
        if {$start eq "" || abs($start - $edge) > $period / 4} {
            measure::fail [format \
                "phase S %d does not start within a quarter period of clock edge %d (%.6g s)" $m $m $edge]
        }
        set next [lindex $starts [expr {$m + 1}]]
        set end [first_after $ends $start [expr {$next eq "" ? Inf : $next}]]
        if {$end eq ""} {
            measure::fail [format "phase S %d (from %.6g s) does not end inside the record" $m $start]
        }
        set phase_i_end [last_before $phase_i_ends [step_end $t $start] $previous_end]
        if {$phase_i_end eq ""} {
            measure::fail [format "no phase I ends between phase S %d and phase S %d (%.6g s)" \
                [expr {$m - 1}] $m $start]
        }
        lappend result [list $start $end $phase_i_end]
        set previous_end $end
        incr m
    }
    return $result
}

proc dc::figures {data vdig} {
    variable ideal
    variable settle_clocks
    variable window_clocks
    variable window_span
    variable code_delay
    variable before_end
    variable startup_window
    variable startup_tolerance

    set t [measure::column $data time dc.txt]
    set half [expr {$vdig / 2}]

    # clock edges after reset release
    set releases [measure::edge_times $t [measure::column $data v(rst_n) dc.txt] $half 1]
    if {[llength $releases] != 1} {
        measure::fail "expected one reset release, found [llength $releases]"
    }
    set release [lindex $releases 0]
    set edges [lmap edge [measure::edge_times $t [measure::column $data v(clk) dc.txt] $half 1] {
        if {$edge <= $release} continue
        set edge
    }]
    set needed [expr {$settle_clocks + $window_span + $window_clocks}]
    if {[llength $edges] < $needed || [lindex $edges $needed-1] + $code_delay > [lindex $t end]} {
        measure::fail "the record holds [llength $edges] clocks after reset release, $needed are needed"
    }
    set edges [lrange $edges 0 $needed-1]

    # the code latches hold in phase S, so the code read after edge n is the conversion of
    # phase S n - 1
    set times [lmap edge $edges {expr {$edge + $code_delay}}]
    set bits [lmap bit {3 2 1 0} {measure::sample $t [measure::column $data v(code$bit) dc.txt] $times}]
    set codes [measure::codes $bits $vdig]
    set levels [measure::code_level $codes]

    set startup [measure::startup_clocks $levels $ideal $startup_tolerance $startup_window]
    measure::say startup_clocks $startup %d
    set start [expr {max($settle_clocks, $startup)}]
    set window [measure::window $levels $start $window_clocks]
    measure::say window_start_clock $start %d
    measure::say error_pct_fs [measure::dc_error_pct_fs $window $ideal]
    measure::say mean_mv [expr {[measure::mean $window] * 1e3}]
    set errors [measure::window_errors_pct_fs $levels $ideal $start \
        [expr {max($start, $settle_clocks + $window_span)}] $window_clocks]
    lassign [measure::worst_window $errors] worst_start worst_error
    measure::say error_window_max_pct_fs $worst_error
    measure::say error_window_max_start_clock $worst_start %d

    # role rotation over every clock
    set roles [lmap k {0 1 2} {
        measure::logic_level [measure::sample $t [measure::column $data v(xdut.s$k) dc.txt] $times] $vdig
    }]
    measure::say rotation_errors [measure::rotation_errors {*}$roles] %d

    # the window's codes are the conversions of phase S start - 1 to start + 126, and phase S
    # m converts the state sampled at the end of the phase I ahead of it
    set first [expr {$start - 1}]
    set last [expr {$start + $window_clocks - 2}]
    set phs [measure::column $data v(xdut.phs) dc.txt]
    set phases [phases $t $phs [measure::column $data v(xdut.phi) dc.txt] \
        [lrange $edges 0 $last] $release $vdig]

    set conversion [measure::conversion_times $t $phs [measure::column $data v(xdut.done) dc.txt] \
        $vdig [expr {[lindex $phases $first 0] - $before_end}]]
    measure::say conversion_ns [expr {[tcl::mathfunc::max {*}$conversion] * 1e9}]

    # integrator output at the phase ends, from one clock ahead of the window for r[-1]
    set clocks [lrange $phases $first-1 $last]
    set phase_i_times [lmap phase $clocks {expr {[lindex $phase 2] - $before_end}}]
    set phase_s_times [lmap phase $clocks {expr {[lindex $phase 1] - $before_end}}]
    lassign [outputs $data $phase_i_times] phase_i_outp phase_i_outn phase_i_w
    lassign [outputs $data $phase_s_times] phase_s_outp phase_s_outn phase_s_w
    set converted [lrange $levels $first [expr {$last + 1}]]

    set gain [measure::residue_gain $phase_i_w $phase_s_w $converted]
    measure::say residue_gain $gain %.4g

    # the residue is taken on the state the arrays tracked, because the track switches kick
    # the outputs when they open in the gap ahead of phase S
    set residues [measure::residues [lrange $phase_i_w 1 end] [lrange $converted 1 end]]
    lassign [measure::extremes $residues] low high
    measure::say residue_min_mv [expr {$low * 1e3}]
    measure::say residue_max_mv [expr {$high * 1e3}]
    measure::say residue_span_mv [expr {($high - $low) * 1e3}]

    set states [lmap w [lrange $phase_i_w 1 end] {expr {abs($w)}}]
    measure::say state_max_mv [expr {[tcl::mathfunc::max {*}$states] * 1e3}]

    set outp_ends [concat [lrange $phase_i_outp 1 end] [lrange $phase_s_outp 1 end]]
    set outn_ends [concat [lrange $phase_i_outn 1 end] [lrange $phase_s_outn 1 end]]
    lassign [measure::extremes [lmap a $outp_ends b $outn_ends {expr {($a + $b) / 2}}]] low high
    measure::say out_cm_min_v $low
    measure::say out_cm_max_v $high
    lassign [measure::extremes [concat $outp_ends $outn_ends]] low high
    measure::say out_high_v $high
    measure::say out_low_v $low

    # the model's start: the state that the window's first conversion took, and the residue
    # that the array holding from the clock before still carries
    return [dict create window $window codes [lrange $codes $start [expr {$start + $window_clocks - 1}]] \
        w0 [lindex $phase_i_w 1] rprev [expr {[lindex $phase_i_w 0] - [lindex $converted 0]}] \
        phase_i_w $phase_i_w phase_s_w $phase_s_w converted $converted residue_gain $gain]
}

# the model's and the transistors' levels over one window
proc dc::paired {model transistors} {
    measure::vector $model model
    measure::vector $transistors transistors
    if {[llength $model] != [llength $transistors]} {
        measure::fail "the model gives [llength $model] levels, the transistors [llength $transistors]"
    }
}

# difference of two means in percent of full scale
proc dc::agreement_pct_fs {model transistors} {
    paired $model $transistors
    return [expr {abs([measure::mean $model] - [measure::mean $transistors]) / $measure::full_scale * 100}]
}

# first clock at which two level sequences differ, or their length where none does
proc dc::first_difference {model transistors} {
    paired $model $transistors
    set clock 0
    foreach a $model b $transistors {
        if {abs($a - $b) > 1e-9} {
            break
        }
        incr clock
    }
    return $clock
}

# k fitted to the model's own record, with the clock ahead of the window entering as the
# start's held residue alone, as it does in the transistors' fit
proc dc::model_residue_gain {start record} {
    set w0 [dict get $start w0]
    set rprev [dict get $start rprev]
    set before [list $rprev $w0 {*}[lrange [dict get $record phase_i] 0 end-1]]
    set after [list $rprev {*}[dict get $record phase_s]]
    set levels [list 0.0 {*}[measure::code_level [dict get $record codes]]]
    return [measure::residue_gain $before $after $levels]
}

proc dc::k_error {model transistors} {
    return [expr {abs([measure::number $model "model k"] - [measure::number $transistors "transistor k"])}]
}

# largest difference of the model's integrator from the transistors' at the phase ends
# Model clock n takes window code n, the conversion of phase S start - 1 + n. Both transistor
# lists begin one clock ahead of the window (phase S start - 2), so that clock's phase S end is
# phase_s_w(n + 1) and its phase I end, the state that clock n + 1 converts, is
# phase_i_w(n + 2). The phase I end of the window's last clock was not sampled, so that clock
# is compared at its phase S end alone.
proc dc::replay_difference {record phase_i_w phase_s_w} {
    set model_s [measure::vector [dict get $record phase_s] "model phase S ends"]
    set model_i [measure::vector [dict get $record phase_i] "model phase I ends"]
    measure::vector $phase_i_w "transistor phase I ends"
    measure::vector $phase_s_w "transistor phase S ends"
    set count [llength $model_s]
    if {[llength $model_i] != $count || [llength $phase_i_w] != $count + 1
            || [llength $phase_s_w] != $count + 1} {
        measure::fail "the model's record holds [llength $model_s] and [llength $model_i] phase ends,\
            the transistors' [llength $phase_s_w] and [llength $phase_i_w]; one more clock is needed from the\
            transistors than the model runs"
    }
    set largest 0.0
    foreach model $model_s transistors [lrange $phase_s_w 1 end] {
        set largest [expr {max($largest, abs($model - $transistors))}]
    }
    foreach model [lrange $model_i 0 end-1] transistors [lrange $phase_i_w 2 end] {
        set largest [expr {max($largest, abs($model - $transistors))}]
    }
    return $largest
}

# the transistors' state at each window clock n: the integrator output that it converts,
# phase_i_w(n + 1), and the residue that the array holding from the clock before carries,
# phase_i_w(n) against the level converted from it
proc dc::restart_states {phase_i_w converted} {
    measure::vector $phase_i_w "transistor phase I ends" 2
    measure::vector $converted "converted levels" 2
    if {[llength $phase_i_w] != [llength $converted]} {
        measure::fail "[llength $phase_i_w] phase I ends against [llength $converted] converted levels"
    }
    return [lmap w [lrange $phase_i_w 0 end-1] w0 [lrange $phase_i_w 1 end] y [lrange $converted 0 end-1] {
        list $w0 [expr {$w - $y}]
    }]
}

# the model from the transistor run's state over the same window: on its own decisions for
# the agreement and k, then on the transistors' codes for the replay
proc dc::model {start dir params} {
    variable ideal
    set window [dict get $start window]
    set clocks [llength $window]
    set image [loop::build [file join $dir model]]
    set settings [list mode dc x $ideal clocks $clocks w0 [dict get $start w0] rprev [dict get $start rprev] \
        trim 64 cal_short 0]

    set path [file join $dir model_record.txt]
    set codes [loop::run $image $params [file join $dir model_codes.txt] {*}$settings record $path]
    set record [loop::read_record $path $clocks]
    if {[dict get $record codes] ne $codes} {
        measure::fail "the model's record and its codes differ"
    }
    set levels [measure::code_level $codes]
    measure::say model_mean_mv [expr {[measure::mean $levels] * 1e3}]
    measure::say model_same_clocks [first_difference $levels $window] %d
    measure::say agree_pct_fs [agreement_pct_fs $levels $window]

    set gain [model_residue_gain $start $record]
    measure::say model_residue_gain $gain %.4g
    measure::say model_k_error [k_error $gain [dict get $start residue_gain]] %.4g

    set replay [file join $dir replay_codes.txt]
    loop::write_codes $replay [dict get $start codes]
    set path [file join $dir replay_record.txt]
    set replayed [loop::run $image $params [file join $dir replay_out.txt] {*}$settings replay $replay record $path]
    if {$replayed ne [dict get $start codes]} {
        measure::fail "the model did not take the replayed codes"
    }
    set record [loop::read_record $path $clocks]
    set difference [replay_difference $record [dict get $start phase_i_w] [dict get $start phase_s_w]]
    measure::say replay_max_mv [expr {$difference * 1e3}]

    # The replay above runs the loop open, so differences pile up by about 1/(1 - k): a
    # constant input error of 0.1 mV reads about 0.3 V by the window's end at k = 0.97, and a
    # model with less residue feedback piles up less. This replay starts every clock afresh
    # from the transistors' state, so that it holds one clock's error alone.
    set states [file join $dir restart_states.txt]
    loop::write_states $states [restart_states [dict get $start phase_i_w] [dict get $start converted]]
    set path [file join $dir restart_record.txt]
    set replayed [loop::run $image $params [file join $dir restart_out.txt] {*}$settings \
        replay $replay restarts $states record $path]
    if {$replayed ne [dict get $start codes]} {
        measure::fail "the model did not take the replayed codes at its restarts"
    }
    set record [loop::read_record $path $clocks]
    set difference [replay_difference $record [dict get $start phase_i_w] [dict get $start phase_s_w]]
    measure::say replay_step_max_mv [expr {$difference * 1e3}]
}

# the model's parameters from block runs at this corner, noise off
proc dc::agreement {start dir header netlist temp} {
    lassign [extract::parameters [file join $dir blocks] $header $netlist $temp 1] params
    dict set params noise_on 0
    set path [file join $dir params_noiseless.txt]
    extract::write_params $params $path
    model $start $dir $path
}

proc dc::transistors {} {
    global env
    measure::setting SIGNOFF_DIR
    set vdig [measure::number [measure::setting SIGNOFF_VDIG] SIGNOFF_VDIG]
    if {$vdig < 1.08 - 1e-9 || $vdig > 1.32 + 1e-9} {
        measure::fail "SIGNOFF_VDIG is $vdig V, the logic supply lies from 1.08 to 1.32 V"
    }
    return [figures [measure::read_wrdata [file join $env(SIGNOFF_DIR) dc.txt]] $vdig]
}

proc dc::main {} {
    set start [transistors]
    agreement $start [measure::setting SIGNOFF_DIR] [measure::setting SIGNOFF_HEADER] \
        [measure::setting SIGNOFF_NETLIST] [measure::number [measure::setting SIGNOFF_TEMP] SIGNOFF_TEMP]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch dc::main message]} {
        puts stderr "dc_post: $message"
        exit 1
    }
}
