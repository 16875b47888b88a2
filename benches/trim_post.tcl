#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

namespace eval trim {
    variable codes_file [file join $::root benches trim_codes.inc]
    variable code_count 128
    variable bits 7
    variable before_edge 3e-9
    variable clock 312.5e-9
}

# code and reset sources

# pwl points of every source in trim_codes.inc, as a dict from source name to a flat list of
# time and level, the level 1 for {vdig} and 0 for 0
proc trim::read_sources {path} {
    set text [measure::read_text $path]

    set sources {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*" || [string match -nocase ".param *" $line]} {
            continue
        }
        if {![regexp -nocase {^(v\S+)\s+\S+\s+0\s+pwl\s*\(([^()]*)\)$} $line -> name text]} {
            measure::fail "$path:$number is not a pwl source"
        }
        set tokens [regexp -all -inline {\S+} $text]
        if {[llength $tokens] == 0} {
            measure::fail "$path:$number has no pwl points"
        }
        if {[llength $tokens] % 2} {
            measure::fail "$path:$number has an odd number of pwl values"
        }
        set points {}
        set previous -Inf
        foreach {time level} $tokens {
            if {![measure::finite $time] || $time < $previous} {
                measure::fail "$path:$number has a pwl time \"$time\" that is not a number or goes back"
            }
            switch -exact -- $level {
                0 {lappend points $time 0}
                "{vdig}" {lappend points $time 1}
                default {measure::fail "$path:$number has the level \"$level\", only 0 and {vdig} are expected"}
            }
            set previous $time
        }
        set name [string tolower $name]
        if {[dict exists $sources $name]} {
            measure::fail "$path:$number defines $name a second time"
        }
        dict set sources $name $points
    }

    variable bits
    set needed vrst
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend needed vt$bit
    }
    foreach name $needed {
        if {![dict exists $sources $name]} {
            measure::fail "$path has no source $name"
        }
    }
    return $sources
}

# level of a pwl source at time, which must not fall on one of its edges
proc trim::level {points time name} {
    set t0 [lindex $points 0]
    set level [lindex $points 1]
    foreach {t1 l1} [lrange $points 2 end] {
        if {$t1 >= $time} {
            if {$t1 > $t0 && $time > $t0} {
                set level [expr {$level + ($l1 - $level) * ($time - $t0) / ($t1 - $t0)}]
            }
            break
        }
        set t0 $t1
        set level $l1
    }
    if {$level != 0 && $level != 1} {
        measure::fail [format "%s is switching at %.6g s" $name $time]
    }
    return [expr {int($level)}]
}

proc trim::code {sources time} {
    variable bits
    set code 0
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set code [expr {2 * $code + [level [dict get $sources vt$bit] $time vt$bit]}]
    }
    return $code
}

# middle of every edge of a pwl source from one level to the other
proc trim::edges {points from to} {
    set result {}
    foreach {t0 l0} [lrange $points 0 end-2] {t1 l1} [lrange $points 2 end] {
        if {$l0 == $from && $l1 == $to} {
            lappend result [expr {($t0 + $t1) / 2}]
        }
    }
    return $result
}

proc trim::falls {points} {
    return [edges $points 1 0]
}

proc trim::rises {points} {
    return [edges $points 0 1]
}

# number of code clocks of each group: the group runs from a reset release to the next reset,
# one settling clock and then one clock a code
proc trim::group_lengths {sources} {
    variable clock
    set reset [dict get $sources vrst]
    set lengths {}
    foreach release [falls $reset] {
        set next {}
        foreach rise [rises $reset] {
            if {$rise > $release} {
                set next $rise
                break
            }
        }
        if {$next eq ""} {
            measure::fail [format "the group released at %.6g s has no reset after it" $release]
        }
        set clocks [expr {round(($next - $release) / $clock) - 1}]
        if {$clocks < 1 || abs(($next - $release) / $clock - 1 - $clocks) > 0.01} {
            measure::fail [format "the group released at %.6g s holds no whole number of code clocks" $release]
        }
        lappend lengths $clocks
    }
    return $lengths
}

# figures

# integrator output at the end of the settling clock and of each code clock of the group
# released at release, and the code that the code file sets in the phase I of each code clock
proc trim::group {t w edges release sources codes_per_group} {
    variable before_edge
    set following {}
    foreach edge $edges {
        if {$edge > $release} {
            lappend following $edge
            if {[llength $following] > $codes_per_group} {
                break
            }
        }
    }
    if {[llength $following] <= $codes_per_group} {
        measure::fail [format "the group released at %.6g s is cut off by the record" $release]
    }
    set levels [measure::sample $t $w [lmap edge $following {expr {$edge - $before_edge}}]]

    # the code changes in the middle of phase S, so a quarter period ahead of the next
    # rising edge lies half a period away from any change
    set codes {}
    foreach start [lrange $following 0 end-1] end [lrange $following 1 end] {
        lappend codes [code $sources [expr {$end - ($end - $start) / 4}]]
    }
    return [list $levels $codes]
}

proc trim::figures {data vdig sources every} {
    variable code_count

    set t [measure::column $data time trim.txt]
    set outp [measure::column $data v(outp) trim.txt]
    set outn [measure::column $data v(outn) trim.txt]
    set w [lmap p $outp n $outn {expr {$p - $n}}]
    set half [expr {$vdig / 2}]
    set releases [measure::edge_times $t [measure::column $data v(rst0) trim.txt] $half 0]
    set edges [measure::edge_times $t [measure::column $data v(clk) trim.txt] $half 1]

    # the record against the code file
    set planned [falls [dict get $sources vrst]]
    set lengths [group_lengths $sources]
    set groups [llength $planned]
    if {$groups < 2} {
        measure::fail "the code file releases reset $groups times, a leak group and a code group are needed"
    }
    if {[llength $releases] != $groups} {
        measure::fail "expected $groups reset releases, found [llength $releases]"
    }
    if {[llength $edges] < 2} {
        measure::fail "trim.txt holds [llength $edges] rising clock edges"
    }
    set period [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]
    set index 0
    foreach release $releases plan $planned {
        if {abs($release - $plan) > $period / 4} {
            measure::fail [format "reset release %d lies at %.6g s in trim.txt but at %.6g s in\
                the code file" $index $release $plan]
        }
        incr index
    }

    # leak
    lassign [group $t $w $edges [lindex $releases 0] $sources [lindex $lengths 0]] held codes
    if {[llength [lsort -unique $codes]] != 1} {
        measure::fail "the leak group must hold one code, the code file gives [join $codes {, }]"
    }
    set leak [measure::integrator_leak \
        [lmap a [lrange $held 0 end-1] b [lrange $held 1 end] {expr {$b - $a}}] [lrange $held 0 end-1]]

    # offsets by code
    set changes {}
    set previous {}
    set codes {}
    foreach release [lrange $releases 1 end] length [lrange $lengths 1 end] {
        lassign [group $t $w $edges $release $sources $length] levels group_codes
        foreach a [lrange $levels 0 end-1] b [lrange $levels 1 end] {
            lappend changes [expr {$b - $a}]
            lappend previous $a
        }
        lappend codes {*}$group_codes
    }
    set offsets [measure::trim_offsets $changes $previous $codes $leak $code_count $every]

    lassign [measure::trim_steps [lmap offset $offsets {
        expr {$offset eq "" ? "" : $offset * 1e3}
    }]] low low_code high high_code
    measure::say step_min_mv $low
    measure::say step_max_mv $high
    measure::say leak_ppm [expr {$leak * 1e6}]
    measure::say step_min_code $low_code %d
    measure::say step_max_code $high_code %d
}

# the code file in benches/ and whether it must hold every code
proc trim::main {arguments} {
    global env
    variable codes_file
    if {[llength $arguments] > 2} {
        measure::fail "usage: trim_post.tcl ?CODE_FILE? ?every|some?"
    }
    lassign $arguments name coverage
    if {$name ne ""} {
        set codes_file [file join $::root benches $name]
    }
    switch -exact -- $coverage {
        "" - every {set every 1}
        some {set every 0}
        default {measure::fail "the coverage must be every or some, got \"$coverage\""}
    }
    foreach variable {SIGNOFF_DIR SIGNOFF_VDIG} {
        if {![info exists env($variable)] || $env($variable) eq ""} {
            measure::fail "$variable is not set"
        }
    }
    set vdig [measure::number $env(SIGNOFF_VDIG) SIGNOFF_VDIG]
    if {$vdig < 1.08 - 1e-9 || $vdig > 1.32 + 1e-9} {
        measure::fail "SIGNOFF_VDIG is $vdig V, the logic supply lies from 1.08 to 1.32 V"
    }
    set sources [read_sources $codes_file]
    figures [measure::read_wrdata [file join $env(SIGNOFF_DIR) trim.txt]] $vdig $sources $every
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {trim::main $argv} message]} {
        puts stderr "trim_post: $message"
        exit 1
    }
}
