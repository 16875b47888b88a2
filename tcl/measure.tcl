namespace eval measure {
    variable full_scale 0.6
    variable level_span 0.66
    variable code_max 15
}

# error with the MEASURE error code, raised by every check below
proc measure::fail {message} {
    return -code error -level 2 -errorcode MEASURE $message
}

# one figure line as signoff reads it
proc measure::say {name value {format %.6g}} {
    puts "$name = [format $format $value]"
    flush stdout
}

# one column of a read_wrdata dict, failing by name when it is missing
proc measure::column {data name {file record}} {
    if {![dict exists $data $name]} {
        fail "$file has no column $name"
    }
    return [dict get $data $name]
}

# input checks

proc measure::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    # NaN makes the comparison itself fail
    if {[catch {expr {abs($value) < Inf}} inside]} {
        return 0
    }
    return $inside
}

proc measure::number {value name} {
    if {![finite $value]} {
        fail "$name must be a finite number, got \"$value\""
    }
    return [expr {double($value)}]
}

proc measure::positive {value name} {
    set value [number $value $name]
    if {$value <= 0} {
        fail "$name must be positive, got $value"
    }
    return $value
}

proc measure::vector {values name {min_length 1}} {
    if {[catch {llength $values} length]} {
        fail "$name is not a list"
    }
    if {$length < $min_length} {
        fail "$name has $length values, at least $min_length are needed"
    }
    # one sum checks the whole list; the element scan only runs to name the culprit
    if {![catch {tcl::mathop::+ 0.0 {*}$values} sum] && [finite $sum]} {
        return $values
    }
    set index 0
    foreach value $values {
        if {![finite $value]} {
            fail "$name\[$index\] is not a finite number: \"$value\""
        }
        incr index
    }
    return $values
}

# index of the first value that does not exceed the one before it, or -1
proc measure::first_not_increasing {values} {
    set previous [lindex $values 0]
    set index 0
    foreach value [lrange $values 1 end] {
        incr index
        if {$value <= $previous} {
            return $index
        }
        set previous $value
    }
    return -1
}

proc measure::increasing {values name} {
    set index [first_not_increasing $values]
    if {$index >= 0} {
        fail "$name is not strictly increasing at index $index"
    }
}

proc measure::waveform {t v name} {
    vector $t t 2
    vector $v $name 2
    if {[llength $t] != [llength $v]} {
        fail "t has [llength $t] points but $name has [llength $v]"
    }
    increasing $t t
}

proc measure::bits {values name} {
    if {[catch {llength $values} length] || $length == 0} {
        fail "$name must be a non-empty list of 0 and 1"
    }
    foreach value $values {
        if {$value ne "0" && $value ne "1"} {
            fail "$name must hold only 0 and 1, got \"$value\""
        }
    }
    return $values
}

# ngspice files

# columns of a wrdata file (wr_singlescale, wr_vecnames) as a dict from name to list of doubles
proc measure::read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

# a setting that the run's environment must give
proc measure::setting {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
    return $env($name)
}

proc measure::read_wrdata {path} {
    set text [read_text $path]

    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] ne ""} {
            lappend lines $number $line
        }
    }
    if {[llength $lines] == 0} {
        fail "$path is empty"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 1]]
    set numeric 1
    foreach name $names {
        if {![string is double -strict $name]} {
            set numeric 0
        }
    }
    if {$numeric} {
        fail "$path has no header line (write it with set wr_vecnames)"
    }
    if {[llength $names] < 2} {
        fail "$path has a scale but no data column"
    }
    set scale [lindex $names 0]
    set seen {}
    foreach name $names {
        if {[dict exists $seen $name]} {
            if {$name eq $scale} {
                fail "$path: scale $name written more than once (set wr_singlescale)"
            }
            fail "$path: column $name appears more than once"
        }
        dict set seen $name 1
    }

    # rows
    set width [llength $names]
    set decimal {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set row_pattern "^\\s*${decimal}(?:\\s+${decimal})*\\s*\$"
    set rows {}
    set numbers {}
    foreach {number line} [lrange $lines 2 end] {
        if {![regexp $row_pattern $line] || [llength $line] != $width} {
            row_fault $path $number $line $width
        }
        # an exponent of three digits can overflow to Inf
        if {[regexp {[eE][-+]?0*[0-9]{3}} $line]} {
            foreach field $line {
                if {![finite $field]} {
                    fail "$path:$number holds a value that is not finite"
                }
            }
        }
        lappend rows $line
        lappend numbers $number
    }
    if {[llength $rows] < 2} {
        fail "$path has [llength $rows] data rows, at least 2 are needed"
    }

    # columns
    set result {}
    set column 0
    foreach name $names {
        dict set result $name [lmap row $rows {expr {double([lindex $row $column])}}]
        incr column
    }

    set index [first_not_increasing [dict get $result $scale]]
    if {$index >= 0} {
        fail "$path:[lindex $numbers $index] scale $scale does not increase"
    }
    return $result
}

proc measure::row_fault {path number line width} {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != $width} {
        fail "$path:$number has [llength $fields] fields, the header has $width"
    }
    foreach field $fields {
        if {[string is double -strict $field] && ![finite $field]} {
            fail "$path:$number holds a value that is not finite"
        }
    }
    fail "$path:$number holds a non-numeric field"
}

# sampling and logic

# values of v linearly interpolated at times, each of which must lie inside t
proc measure::sample {t v times} {
    waveform $t $v v
    vector $times times
    set first [lindex $t 0]
    set last [lindex $t end]
    set top [expr {[llength $t] - 1}]
    set result {}
    foreach time $times {
        if {$time < $first || $time > $last} {
            fail [format "time %.6g s lies outside the record \[%.6g, %.6g\] s" $time $first $last]
        }
        # bisect for t(low) <= time <= t(low + 1)
        set low 0
        set high $top
        while {$high - $low > 1} {
            set middle [expr {($low + $high) / 2}]
            if {[lindex $t $middle] <= $time} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set t0 [lindex $t $low]
        set t1 [lindex $t $high]
        set v0 [lindex $v $low]
        set v1 [lindex $v $high]
        lappend result [expr {$v0 + ($v1 - $v0) * double($time - $t0) / ($t1 - $t0)}]
    }
    return $result
}

# 1 above 0.7 vdig and 0 below 0.3 vdig; a value in between, or far outside the rails, fails
proc measure::logic_level {values vdig} {
    set vdig [positive $vdig vdig]
    vector $values values
    set result {}
    set index 0
    foreach value $values {
        # half a supply beyond a rail points to a unit mix-up, not a logic level
        if {$value < -0.5 * $vdig || $value > 1.5 * $vdig} {
            fail [format "value %.6g V at index %d is far outside 0..%g V" $value $index $vdig]
        }
        if {$value > 0.7 * $vdig} {
            lappend result 1
        } elseif {$value < 0.3 * $vdig} {
            lappend result 0
        } else {
            fail [format "unknown logic level %.6g V at index %d" $value $index]
        }
        incr index
    }
    return $result
}

# integer codes from a list of sampled bit voltage lists, most significant bit first
proc measure::codes {bits vdig} {
    if {[catch {llength $bits} count] || $count == 0} {
        fail "bits must be a non-empty list of bit lists"
    }
    set levels {}
    set index 0
    foreach bit $bits {
        lappend levels [logic_level [vector $bit "bit $index"] $vdig]
        incr index
    }
    set length [llength [lindex $levels 0]]
    foreach level $levels {
        if {[llength $level] != $length} {
            fail "bit lists differ in length"
        }
    }
    set result [lrepeat $length 0]
    foreach level $levels {
        set result [lmap code $result bit $level {expr {2 * $code + $bit}}]
    }
    return $result
}

# levels (2 c - 15) / 15 * 0.66 V of 4-bit codes
proc measure::code_level {codes} {
    variable level_span
    variable code_max
    if {[catch {llength $codes} length] || $length == 0} {
        fail "codes must be a non-empty list"
    }
    set index 0
    set result {}
    foreach code $codes {
        if {![string is entier -strict $code] || $code < 0 || $code > $code_max} {
            fail "code \"$code\" at index $index is not an integer from 0 to $code_max"
        }
        lappend result [expr {(2.0 * $code - $code_max) / $code_max * $level_span}]
        incr index
    }
    return $result
}

# times where v crosses threshold, rising (1) or falling (0), interpolated between samples
proc measure::edge_times {t v threshold rising} {
    waveform $t $v v
    set threshold [number $threshold threshold]
    if {$rising ne "1" && $rising ne "0"} {
        fail "rising must be 1 or 0, got \"$rising\""
    }
    # a sample exactly at the threshold counts as above it
    set result {}
    set t0 [lindex $t 0]
    set v0 [lindex $v 0]
    set above [expr {$v0 >= $threshold}]
    foreach t1 [lrange $t 1 end] v1 [lrange $v 1 end] {
        set now [expr {$v1 >= $threshold}]
        if {$now != $above && $now == $rising} {
            lappend result [expr {$t0 + ($threshold - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
        }
        set above $now
        set t0 $t1
        set v0 $v1
    }
    return $result
}

# list statistics

proc measure::mean {values} {
    vector $values values
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# smallest and largest value
proc measure::extremes {values} {
    vector $values values
    return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

# the length values that start at index start, which must fit in the list
proc measure::window {values start length} {
    if {![string is entier -strict $start] || $start < 0} {
        fail "start must be an integer of at least 0, got \"$start\""
    }
    if {![string is entier -strict $length] || $length < 1} {
        fail "length must be a positive integer, got \"$length\""
    }
    set available [llength $values]
    if {$start + $length > $available} {
        set left [expr {max(0, $available - $start)}]
        fail "a window from clock $start leaves $left clocks, $length are needed"
    }
    return [lrange $values $start [expr {$start + $length - 1}]]
}

# modulator accuracy

# |mean(levels) - ideal| in percent of full scale
proc measure::dc_error_pct_fs {levels ideal} {
    variable full_scale
    variable level_span
    vector $levels levels
    foreach level $levels {
        if {abs($level) > $level_span * (1 + 1e-9)} {
            fail "level $level lies beyond the +-$level_span V code levels"
        }
    }
    set ideal [number $ideal ideal]
    if {abs($ideal) > $full_scale} {
        fail "ideal input $ideal V is beyond full scale $full_scale V"
    }
    return [expr {abs([mean $levels] - $ideal) / $full_scale * 100}]
}

# dc error of each window of length clocks that starts at a clock from first to last, as a
# list of {start error} pairs in start order
proc measure::window_errors_pct_fs {levels ideal first last length} {
    vector $levels levels
    foreach {name value} [list first $first last $last] {
        if {![string is entier -strict $value] || $value < 0} {
            fail "$name must be an integer of at least 0, got \"$value\""
        }
    }
    if {$last < $first} {
        fail "the last window start $last lies before the first, $first"
    }
    set result {}
    for {set start $first} {$start <= $last} {incr start} {
        lappend result [list $start [dc_error_pct_fs [window $levels $start $length] $ideal]]
    }
    return $result
}

# the {start error} pair with the largest error; the earliest start among equal errors
proc measure::worst_window {pairs} {
    if {[catch {llength $pairs} count] || $count == 0} {
        fail "no windows to choose from"
    }
    set worst {}
    foreach pair $pairs {
        if {[catch {llength $pair} length] || $length != 2} {
            fail "window \"$pair\" is not a start and an error"
        }
        lassign $pair start error
        number $error "error of the window at $start"
        if {$worst eq "" || $error > [lindex $worst 1]} {
            set worst $pair
        }
    }
    return $worst
}

# first clock from which every window of window clocks has its mean within tolerance of
# target and holds two different levels; the number of clocks + 1 when the last one does not
proc measure::startup_clocks {levels target tolerance window} {
    vector $levels levels
    set target [number $target target]
    set tolerance [positive $tolerance tolerance]
    if {![string is entier -strict $window] || $window < 2} {
        fail "window must be an integer of at least 2, got \"$window\""
    }
    set count [llength $levels]
    if {$window > $count} {
        fail "window $window is longer than the record ($count clocks)"
    }

    set start 0
    for {set first 0} {$first + $window <= $count} {incr first} {
        set part [lrange $levels $first [expr {$first + $window - 1}]]
        set off [expr {abs([mean $part] - $target) > $tolerance}]
        if {[llength [lsort -real -unique $part]] < 2} {
            set off 1
        }
        if {$off} {
            set start [expr {$first + 1}]
        }
    }
    if {$start == $count - $window + 1} {
        return [expr {$count + 1}]
    }
    return $start
}

# clocks whose role state is not one-hot, plus steps between one-hot clocks that are not
# s0 -> s1 -> s2 -> s0
proc measure::rotation_errors {s0 s1 s2} {
    set states [list [bits $s0 s0] [bits $s1 s1] [bits $s2 s2]]
    set length [llength $s0]
    if {[llength $s1] != $length || [llength $s2] != $length} {
        fail "role state lists differ in length"
    }
    if {$length < 2} {
        fail "role state needs at least 2 clocks"
    }
    set errors 0
    set previous -1
    foreach a $s0 b $s1 c $s2 {
        if {$a + $b + $c != 1} {
            incr errors
            set role -1
        } else {
            set role [expr {$b ? 1 : ($c ? 2 : 0)}]
            if {$previous >= 0 && $role != ($previous + 1) % 3} {
                incr errors
            }
        }
        set previous $role
    }
    return $errors
}

# delay from each rising edge of phs at or after time from to the first rising edge of done
# in that S phase; S phases that do not end inside the record are left out
proc measure::conversion_times {t phs done vdig {from -Inf}} {
    set vdig [positive $vdig vdig]
    waveform $t $phs phs
    waveform $t $done done
    set threshold [expr {$vdig / 2}]
    set phs_rise [edge_times $t $phs $threshold 1]
    set phs_fall [edge_times $t $phs $threshold 0]
    set done_rise [edge_times $t $done $threshold 1]

    set delays {}
    set phase 0
    foreach start $phs_rise {
        incr phase
        if {$start < $from} {
            continue
        }
        set end {}
        foreach fall $phs_fall {
            if {$fall > $start} {
                set end $fall
                break
            }
        }
        if {$end eq ""} {
            break
        }
        set delay {}
        foreach rise $done_rise {
            if {$rise > $start && $rise < $end} {
                set delay [expr {$rise - $start}]
                break
            }
        }
        if {$delay eq ""} {
            fail [format "S phase %d (phs rising at %.6g s) has no rising edge of done before phs falls" \
                $phase $start]
        }
        lappend delays $delay
    }
    if {[llength $delays] == 0} {
        fail "no complete S phase in the record"
    }
    return $delays
}

# residue feedback

# residues w - y of states w and the levels y their conversions gave
proc measure::residues {states levels} {
    vector $states states
    vector $levels levels
    if {[llength $states] != [llength $levels]} {
        fail "states has [llength $states] clocks but levels has [llength $levels]"
    }
    return [lmap w $states y $levels {expr {$w - $y}}]
}

# least-squares k of w_end - w = k (r - r_previous), r = w - y, over clocks 1 to N-1; before
# is w at the end of the phase I ahead of each conversion, after w at the end of its phase S
proc measure::residue_gain {before after levels} {
    vector $before before 3
    vector $after after 3
    if {[llength $after] != [llength $before]} {
        fail "before has [llength $before] clocks but after has [llength $after]"
    }
    set residue [residues $before $levels]
    set product 0.0
    set square 0.0
    set previous [lindex $residue 0]
    foreach w [lrange $before 1 end] w_end [lrange $after 1 end] r [lrange $residue 1 end] {
        set step [expr {$r - $previous}]
        set product [expr {$product + ($w_end - $w) * $step}]
        set square [expr {$square + $step * $step}]
        set previous $r
    }
    if {$square < 1e-12 * ([llength $residue] - 1)} {
        fail "the residues change by less than 1 uV rms, so the residue gain cannot be fitted"
    }
    return [expr {$product / $square}]
}

# trim DAC

# least-squares slope of the change over a clock against the level before it, at one held
# code; the slope is the integrator's leak per clock
proc measure::integrator_leak {changes previous} {
    vector $changes changes 3
    vector $previous previous 3
    if {[llength $changes] != [llength $previous]} {
        fail "changes has [llength $changes] clocks but previous has [llength $previous]"
    }
    lassign [extremes $previous] low high
    if {$high - $low <= 1e-6 * max(1.0, abs($low), abs($high))} {
        fail "the levels do not spread, so the leak cannot be told from the code"
    }
    set x_mean [mean $previous]
    set y_mean [mean $changes]
    set product 0.0
    set square 0.0
    foreach x $previous y $changes {
        set product [expr {$product + ($x - $x_mean) * ($y - $y_mean)}]
        set square [expr {$square + ($x - $x_mean) ** 2}]
    }
    return [expr {$product / $square}]
}

# change over the clock of each trim code with the leak taken out, as a list indexed by code;
# no code may have two clocks, and with every set each code from 0 to code_count - 1 must have
# one, while a bench of some codes alone leaves the others empty
proc measure::trim_offsets {changes previous codes leak {code_count 128} {every 1}} {
    vector $changes changes
    vector $previous previous
    set leak [number $leak leak]
    if {![string is entier -strict $code_count] || $code_count < 2} {
        fail "code_count must be an integer of at least 2, got \"$code_count\""
    }
    if {[catch {llength $codes} length] || $length != [llength $changes]
            || [llength $previous] != [llength $changes]} {
        fail "changes, previous and codes differ in length"
    }
    set offsets [lrepeat $code_count {}]
    foreach change $changes level $previous code $codes {
        if {![string is entier -strict $code] || $code < 0 || $code >= $code_count} {
            fail "code \"$code\" is not an integer from 0 to [expr {$code_count - 1}]"
        }
        if {[lindex $offsets $code] ne ""} {
            fail "code $code has more than one clock"
        }
        lset offsets $code [expr {$change - $leak * $level}]
    }
    set missing [lsearch -exact -all $offsets {}]
    if {$every && [llength $missing] > 0} {
        fail "code [lindex $missing 0] has no clock ([llength $missing] codes missing)"
    }
    return $offsets
}

# smallest step between adjacent codes, the lower code c of its pair (c, c + 1), then the
# largest step and its code; a tie goes to the lower code, a pair with an empty offset is
# passed over, and a negative smallest step means the DAC is not monotonic
proc measure::trim_steps {offsets} {
    if {[catch {llength $offsets} length] || $length < 2} {
        fail "offsets has [expr {[string is list $offsets] ? [llength $offsets] : 0}] values, at least 2 are needed"
    }
    set index 0
    foreach offset $offsets {
        if {$offset ne "" && ![finite $offset]} {
            fail "offsets\[$index\] is not a finite number: \"$offset\""
        }
        incr index
    }
    set low Inf
    set high -Inf
    for {set code 0} {$code < $length - 1} {incr code} {
        set lower [lindex $offsets $code]
        set upper [lindex $offsets $code+1]
        if {$lower eq "" || $upper eq ""} {
            continue
        }
        set step [expr {$upper - $lower}]
        if {$step < $low} {
            set low $step
            set low_code $code
        }
        if {$step > $high} {
            set high $step
            set high_code $code
        }
    }
    if {$low == Inf} {
        fail "no two adjacent codes have an offset"
    }
    return [list $low $low_code $high $high_code]
}
