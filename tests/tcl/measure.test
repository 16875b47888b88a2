package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tcl measure.tcl]

proc case {name} {
    global root
    return [file join $root tests cases $name]
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure-test-[pid]]
file mkdir $scratch

proc scratch_file {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# reference loop

proc level {code} {
    return [expr {(2.0 * $code - 15) / 15 * 0.66}]
}

# 4-bit SAR: each trial bit stays when w is at or above the threshold below its level
proc sar {w} {
    set code 0
    foreach bit {8 4 2 1} {
        set trial [expr {$code | $bit}]
        if {$w >= ($trial - 8) * 0.088} {
            set code $trial
        }
    }
    return $code
}

# count clocks of w(S end) = w + k (r - r_previous) and w(next) = w(S end) + x - y from w = 0;
# the first hold clocks give hold_code with the integrator held at 0
proc reference_loop {count args} {
    set options [dict merge {-x 0.3 -k 1.0 -hold 0 -hold_code 0 -stuck {}} $args]
    dict with options {}
    set w 0.0
    set previous 0.0
    set levels {}
    set before {}
    set after {}
    for {set i 0} {$i < $count} {incr i} {
        if {$i < ${-hold}} {
            lappend levels [level ${-hold_code}]
            lappend before 0.0
            lappend after 0.0
            continue
        }
        set code [expr {${-stuck} eq "" ? [sar $w] : ${-stuck}}]
        set y [level $code]
        set r [expr {$w - $y}]
        set w_end [expr {$w + ${-k} * ($r - $previous)}]
        lappend levels $y
        lappend before $w
        lappend after $w_end
        set w [expr {$w_end + ${-x} - $y}]
        set previous $r
    }
    return [list levels $levels before $before after $after]
}

# reading wrdata files

test read-1 {a good file: header names, columns in order, a blank line skipped} -body {
    set data [measure::read_wrdata [case wrdata_good.txt]]
    list [dict keys $data] [dict get $data time] [dict get $data v(xdut.outn)]
} -result {{time v(clk) v(xdut.outp) v(xdut.outn)} {0.0 1e-9 2e-9 3e-9 4e-9} {0.6 0.575 0.45 0.45 1.2125}}

test read-2 {values come back as doubles that expr takes} -body {
    set data [measure::read_wrdata [case wrdata_good.txt]]
    expr {[lindex [dict get $data v(xdut.outp)] end] * 1000}
} -result -12.5

test read-3 {a missing file fails} -body {
    measure::read_wrdata [case no_such_file.txt]
} -returnCodes error -match glob -result {cannot read *no_such_file.txt*}

test read-4 {a file without a header fails} -body {
    measure::read_wrdata [case wrdata_no_header.txt]
} -returnCodes error -match glob -result {*no header line*}

test read-5 {a short row fails and names its line} -body {
    measure::read_wrdata [case wrdata_short_row.txt]
} -returnCodes error -match glob -result {*wrdata_short_row.txt:3 has 2 fields, the header has 3}

test read-6 {a non-numeric field fails} -body {
    measure::read_wrdata [case wrdata_text_field.txt]
} -returnCodes error -match glob -result {*wrdata_text_field.txt:3 holds a non-numeric field}

test read-7 {a scale that does not increase fails at its line} -body {
    measure::read_wrdata [case wrdata_not_increasing.txt]
} -returnCodes error -match glob -result {*wrdata_not_increasing.txt:4 scale time does not increase}

test read-8 {a value that is not finite fails} -body {
    measure::read_wrdata [case wrdata_nan.txt]
} -returnCodes error -match glob -result {*wrdata_nan.txt:3 holds a value that is not finite}

test read-9 {an exponent that overflows to Inf fails} -setup {
    set path [scratch_file overflow.txt " time v(a)\n 0 1\n 1e-9 1e999\n"]
} -body {
    measure::read_wrdata $path
} -returnCodes error -match glob -result {*overflow.txt:3 holds a value that is not finite}

test read-10 {an empty file and a file with one data row fail} -setup {
    set empty [scratch_file empty.txt ""]
    set single [scratch_file single.txt " time v(a)\n 0 1\n"]
} -body {
    list [catch {measure::read_wrdata $empty} a] $a [catch {measure::read_wrdata $single} b] $b
} -match glob -result {1 {*empty.txt is empty} 1 {*single.txt has 1 data rows, at least 2 are needed}}

test read-11 {a column written twice fails} -setup {
    set path [scratch_file twice.txt " time v(a) v(a)\n 0 1 2\n 1e-9 1 2\n"]
} -body {
    measure::read_wrdata $path
} -returnCodes error -match glob -result {*column v(a) appears more than once}

# sampling

test sample-1 {linear interpolation between unequal steps} -body {
    measure::sample {0 1 3} {0 10 30} {0.5 2 3 0}
} -result {5.0 20.0 30.0 0.0}

test sample-2 {a time outside the record fails, on either side} -body {
    list [catch {measure::sample {0 1 2} {0 1 2} {2.5}} a] $a [catch {measure::sample {0 1 2} {0 1 2} {-1e-12}} b]
} -match glob -result {1 {time 2.5 s lies outside the record*} 1}

test sample-3 {unequal lengths and a garbled value fail} -body {
    list [catch {measure::sample {0 1 2} {0 1} 1} a] $a [catch {measure::sample {0 1 2} {0 x 2} 1} b] $b
} -result {1 {t has 3 points but v has 2} 1 {v[1] is not a finite number: "x"}}

test sample-4 {a time scale that does not increase fails} -body {
    measure::sample {0 2 1} {0 1 2} 0.5
} -returnCodes error -result {t is not strictly increasing at index 2}

# logic levels and codes

test logic-1 {levels beyond 0.7 and 0.3 vdig} -body {
    measure::logic_level {0 0.35 0.85 1.2 -0.05} 1.2
} -result {0 0 1 1 0}

test logic-2 {a level between 0.3 and 0.7 vdig fails, at either end of the band} -body {
    list [catch {measure::logic_level {0 0.37} 1.2} a] $a [catch {measure::logic_level {1.2 0.83} 1.2} b] $b
} -result {1 {unknown logic level 0.37 V at index 1} 1 {unknown logic level 0.83 V at index 1}}

test logic-3 {a value far outside the rails fails} -body {
    list [catch {measure::logic_level {1200} 1.2} a] $a [catch {measure::logic_level {-0.7} 1.2} b]
} -result {1 {value 1200 V at index 0 is far outside 0..1.2 V} 1}

test logic-4 {vdig must be a positive number} -body {
    list [catch {measure::logic_level {0} 0} a] $a [catch {measure::logic_level {0} abc} b]
} -result {1 {vdig must be positive, got 0.0} 1}

test codes-1 {bits are weighted most significant first} -body {
    measure::codes {{1.2 0 0} {0 1.2 0} {0 0 0} {1.2 1.2 0}} 1.2
} -result {9 5 0}

test codes-2 {bit lists of unequal length fail} -body {
    measure::codes {{1.2 0} {0}} 1.2
} -returnCodes error -result {bit lists differ in length}

test codes-3 {an unknown bit level fails} -body {
    measure::codes {{1.2 0} {0 0.6}} 1.2
} -returnCodes error -match glob -result {unknown logic level 0.6 V*}

test level-1 {code levels at both ends, around mid scale and at code 11} -body {
    lmap y [measure::code_level {0 7 8 11 15}] {format %.4f $y}
} -result {-0.6600 -0.0440 0.0440 0.3080 0.6600}

test level-2 {a code out of range or not an integer fails} -body {
    list [catch {measure::code_level {16}} a] $a [catch {measure::code_level {3.0}} b] \
        [catch {measure::code_level {-1}} c] [catch {measure::code_level {}} d]
} -result {1 {code "16" at index 0 is not an integer from 0 to 15} 1 1 1}

# edges

test edge-1 {rising and falling crossings interpolated} -body {
    list [measure::edge_times {0 1 2 3 4} {0 1 1 0 1} 0.25 1] [measure::edge_times {0 1 2 3 4} {0 1 1 0 1} 0.25 0]
} -result {{0.25 3.25} 2.75}

test edge-2 {a sample exactly at the threshold counts as above} -body {
    list [measure::edge_times {0 1 2} {0 0.5 1} 0.5 1] [measure::edge_times {0 1 2} {1 0.5 0} 0.5 0]
} -result {1.0 1.0}

test edge-3 {rising must be 1 or 0} -body {
    measure::edge_times {0 1} {0 1} 0.5 yes
} -returnCodes error -result {rising must be 1 or 0, got "yes"}

# start-up and accuracy

test startup-1 {an ideal loop from zero converts from its second clock} -body {
    measure::startup_clocks [dict get [reference_loop 144] levels] 0.3 0.015 16
} -result 1

test startup-2 {a loop held on code 0 for its first 30 clocks starts near clock 30} -body {
    set startup [measure::startup_clocks [dict get [reference_loop 144 -hold 30] levels] 0.3 0.015 16]
    list [near $startup 30 3] $startup
} -result {1 31}

test startup-3 {a loop held on a far code at the top starts near clock 30 too} -body {
    set startup [measure::startup_clocks [dict get [reference_loop 144 -hold 30 -hold_code 15] levels] 0.3 0.015 16]
    near $startup 30 3
} -result 1

test startup-4 {a loop stuck on code 11, 8 mV from the input, fails start-up} -body {
    measure::startup_clocks [dict get [reference_loop 144 -stuck 11] levels] 0.3 0.015 16
} -result 145

test startup-5 {one off window late in the record moves start-up behind it} -body {
    set levels [dict get [reference_loop 144] levels]
    lset levels 100 [level 0]
    measure::startup_clocks $levels 0.3 0.015 16
} -result 101

test startup-6 {a window longer than the record fails} -body {
    measure::startup_clocks {0.3 0.3} 0.3 0.015 16
} -returnCodes error -result {window 16 is longer than the record (2 clocks)}

test accuracy-1 {an ideal loop reads under 0.1 % FS from clock 16} -body {
    set window [measure::window [dict get [reference_loop 144] levels] 16 128]
    set error [measure::dc_error_pct_fs $window 0.3]
    list [expr {$error < 0.1}] [format %.4f $error]
} -result {1 0.0417}

test accuracy-2 {the same loop read from its first clock shows the start-up error of finding 17} -body {
    format %.3f [measure::dc_error_pct_fs [measure::window [dict get [reference_loop 144] levels] 0 128] 0.3]
} -result 0.385

test accuracy-3 {offsets of +1.8 mV and -1.0 mV read back within 0.2 mV} -body {
    lassign [lmap x {0.3018 0.299} {
        set window [measure::window [dict get [reference_loop 144 -x $x] levels] 16 128]
        expr {([measure::mean $window] - 0.3) * 1e3}
    }] high low
    list [near $high 1.8 0.2] [near $low -1.0 0.2]
} -result {1 1}

test accuracy-4 {known error in percent of full scale} -body {
    format %.4f [measure::dc_error_pct_fs [measure::code_level {11 10}] 0.3]
} -result 6.0000

test window-1 {a window that runs past the record fails} -body {
    measure::window [lrepeat 144 0.3] 17 128
} -returnCodes error -result {a window from clock 17 leaves 127 clocks, 128 are needed}

test windows-1 {each window's error, in start order, against a known answer} -body {
    # 128 levels at 0.3 V, then one 76.8 mV higher: the window from clock 1 reads 0.6 mV,
    # 0.1 % FS, above the ideal, the one from clock 0 nothing
    set levels [concat [lrepeat 128 0.3] 0.3768]
    lmap pair [measure::window_errors_pct_fs $levels 0.3 0 1 128] {
        list [lindex $pair 0] [format %.4f [lindex $pair 1]]
    }
} -result {{0 0.0000} {1 0.1000}}

test windows-2 {a low level reads as an error of the same size} -body {
    set levels [concat [lrepeat 128 0.3] 0.2232]
    format %.4f [lindex [measure::window_errors_pct_fs $levels 0.3 0 1 128] 1 1]
} -result 0.1000

test windows-3 {one window when the first and last start are the same} -body {
    llength [measure::window_errors_pct_fs [lrepeat 130 0.3] 0.3 2 2 128]
} -result 1

test windows-4 {a last window that runs past the record fails} -body {
    measure::window_errors_pct_fs [lrepeat 144 0.3] 0.3 16 32 128
} -returnCodes error -result {a window from clock 17 leaves 127 clocks, 128 are needed}

test windows-5 {a last start before the first, or a start that is not a count, fails} -body {
    list [catch {measure::window_errors_pct_fs [lrepeat 160 0.3] 0.3 32 16 128} a] $a \
        [catch {measure::window_errors_pct_fs [lrepeat 160 0.3] 0.3 x 16 128} b] $b \
        [catch {measure::window_errors_pct_fs [lrepeat 160 0.3] 0.3 16 -1 128} c] $c
} -result {1 {the last window start 16 lies before the first, 32} 1 {first must be an integer of at least 0, got "x"} 1 {last must be an integer of at least 0, got "-1"}}

test windows-6 {garbled levels fail} -body {
    measure::window_errors_pct_fs {0.3 abc 0.3} 0.3 0 0 3
} -returnCodes error -result {levels[1] is not a finite number: "abc"}

test worst-1 {the largest error is picked, whichever order the windows come in} -body {
    list [measure::worst_window {{16 0.1} {17 0.3} {18 0.2}}] [measure::worst_window {{16 0.3} {17 0.1} {18 0.2}}]
} -result {{17 0.3} {16 0.3}}

test worst-2 {the earliest of equal errors is picked} -body {
    measure::worst_window {{16 0.2} {17 0.3} {18 0.3}}
} -result {17 0.3}

test worst-3 {no windows, a pair that is not two values, or an error that is not a number fail} -body {
    list [catch {measure::worst_window {}} a] $a [catch {measure::worst_window {{16 0.1} {17}}} b] $b \
        [catch {measure::worst_window {{16 0.1} {17 NaN}}} c] $c
} -result {1 {no windows to choose from} 1 {window "17" is not a start and an error} 1 {error of the window at 17 must be a finite number, got "NaN"}}

# residue feedback

test gain-1 {the fit reads k = 0.95 and k = 1.04 back within 0.01} -body {
    lmap k {0.95 1.04} {
        set loop [reference_loop 130 -k $k]
        set fit [measure::residue_gain [dict get $loop before] [dict get $loop after] [dict get $loop levels]]
        near $fit $k 0.01
    }
} -result {1 1}

test gain-2 {k = 0 and k = -1 read apart from k = 1} -body {
    lmap k {1 0 -1} {
        set loop [reference_loop 130 -k $k]
        format %.3f [measure::residue_gain [dict get $loop before] [dict get $loop after] [dict get $loop levels]]
    }
} -result {1.000 0.000 -1.000}

test gain-3 {the first clock only supplies r[-1]} -body {
    # w, w(S end) and y of three clocks: r = 0.1, 0.3, 0.2, so steps 0.2 and -0.1
    format %.6f [measure::residue_gain {0.5 0.7 0.6} {99 0.9 0.5} {0.4 0.4 0.4}]
} -result 1.000000

test gain-4 {residues that do not change fail} -body {
    measure::residue_gain {0.3 0.3 0.3} {0.3 0.3 0.3} {0.308 0.308 0.308}
} -returnCodes error -match glob -result {the residues change by less than 1 uV rms*}

test gain-5 {lists of unequal length fail} -body {
    measure::residue_gain {0.5 0.7 0.6 0.6} {0.5 0.7 0.6} {0.4 0.4 0.4 0.4}
} -returnCodes error -result {before has 4 clocks but after has 3}

test residue-1 {residues of known states, extremes picked in both orders} -body {
    set first [measure::extremes [measure::residues {0.35 0.30 0.25 0.20} {0.308 0.308 0.22 0.22}]]
    set second [measure::extremes [measure::residues {0.20 0.25 0.30 0.35} {0.22 0.22 0.308 0.308}]]
    list [lmap r $first {format %.3f $r}] [lmap r $second {format %.3f $r}]
} -result {{-0.020 0.042} {-0.020 0.042}}

test residue-2 {states and levels of unequal length fail} -body {
    measure::residues {0.3 0.3} {0.308}
} -returnCodes error -result {states has 2 clocks but levels has 1}

# role rotation

test rotation-1 {a right rotation has no errors} -body {
    measure::rotation_errors {1 0 0 1 0 0} {0 1 0 0 1 0} {0 0 1 0 0 1}
} -result 0

test rotation-2 {one clock that is not one-hot counts once} -body {
    measure::rotation_errors {1 0 0 1 0 0} {0 1 1 0 1 0} {0 0 1 0 0 1}
} -result 1

test rotation-3 {a reversed step counts} -body {
    measure::rotation_errors {1 0 0 1} {0 0 1 0} {0 1 0 0}
} -result 3

test rotation-4 {a value other than 0 or 1 fails} -body {
    measure::rotation_errors {1 0} {0 0.5} {0 0}
} -returnCodes error -result {s1 must hold only 0 and 1, got "0.5"}

# conversion time

# phs high for 100 ns from 0, 200 and 400 ns, done rising after conversion ns in each;
# a negative conversion leaves done low in that phase
proc conversion_record {conversions} {
    set t {}
    set phs {}
    set done {}
    set start 0.0
    foreach conversion $conversions {
        set delay [expr {abs($conversion)}]
        set high [expr {$conversion > 0 ? 1.2 : 0}]
        foreach {offset p d} [list 0 0 0 1 1.2 0 [expr {1 + $delay}] 1.2 0 [expr {2 + $delay}] 1.2 $high \
                100 1.2 $high 101 0 0] {
            lappend t [expr {($start + $offset) * 1e-9}]
            lappend phs $p
            lappend done $d
        }
        set start [expr {$start + 200}]
    }
    return [list $t $phs $done]
}

test conversion-1 {delays from phs rising to done rising, the longest in the middle} -body {
    lassign [conversion_record {10 30 20}] t phs done
    lmap delay [measure::conversion_times $t $phs $done 1.2] {format %.1f [expr {$delay * 1e9}]}
} -result {11.0 31.0 21.0}

test conversion-2 {from leaves out the S phases that start before it} -body {
    lassign [conversion_record {40 10 20}] t phs done
    lmap delay [measure::conversion_times $t $phs $done 1.2 150e-9] {format %.1f [expr {$delay * 1e9}]}
} -result {11.0 21.0}

test conversion-3 {an S phase without done fails and names its start} -body {
    lassign [conversion_record {10 -10 20}] t phs done
    measure::conversion_times $t $phs $done 1.2
} -returnCodes error -result {S phase 2 (phs rising at 2.005e-07 s) has no rising edge of done before phs falls}

test conversion-4 {a record without a complete S phase fails} -body {
    measure::conversion_times {0 1e-9 2e-9} {0 1.2 1.2} {0 0 1.2} 1.2
} -returnCodes error -result {no complete S phase in the record}

# trim DAC

# levels and changes of clocks at one code with offset per clock and leak, from w = start
proc held_clocks {offset leak start count} {
    set w $start
    set previous {}
    set changes {}
    for {set i 0} {$i < $count} {incr i} {
        set change [expr {$offset + $leak * $w}]
        lappend previous $w
        lappend changes $change
        set w [expr {$w + $change}]
    }
    return [list $changes $previous]
}

test leak-1 {leaks of -800 ppm and +300 ppm read back} -body {
    lmap leak {-800e-6 300e-6} {
        lassign [held_clocks 2.5e-3 $leak 0.0 4] changes previous
        format %.6f [expr {[measure::integrator_leak $changes $previous] * 1e6}]
    }
} -result {-800.000000 300.000000}

test leak-2 {the leak does not depend on the order of the clocks} -body {
    lassign [held_clocks -4e-3 -500e-6 0.02 5] changes previous
    format %.6f [expr {[measure::integrator_leak [lreverse $changes] [lreverse $previous]] * 1e6}]
} -result -500.000000

test leak-3 {levels that do not spread fail} -body {
    measure::integrator_leak {1e-3 1e-3 1e-3} {0.1 0.1 0.1}
} -returnCodes error -result {the levels do not spread, so the leak cannot be told from the code}

test leak-4 {two clocks, unequal lengths and a garbled level fail} -body {
    list [catch {measure::integrator_leak {1e-3 1e-3} {0 1e-3}} two] $two \
        [catch {measure::integrator_leak {1e-3 1e-3 1e-3 1e-3} {0 1e-3 2e-3}} unequal] $unequal \
        [catch {measure::integrator_leak {1e-3 1e-3 1e-3} {0 1e-3 x}} garbled] $garbled
} -result {1 {changes has 2 values, at least 3 are needed} 1 {changes has 4 clocks but previous has 3} 1 {previous[2] is not a finite number: "x"}}

test offsets-1 {offsets by code with the leak taken out, clocks in any order of codes} -body {
    set leak -1e-3
    set previous {0.2 -0.1 0.05 0.0}
    set codes {2 0 3 1}
    set wanted {1.0e-3 1.3e-3 1.6e-3 1.9e-3}
    set changes [lmap level $previous code $codes {
        expr {[lindex $wanted $code] + $leak * $level}
    }]
    lmap offset [measure::trim_offsets $changes $previous $codes $leak 4] {format %.4f [expr {$offset * 1e3}]}
} -result {1.0000 1.3000 1.6000 1.9000}

test offsets-2 {the leak is taken out with its sign} -body {
    set plus [measure::trim_offsets {0.0 0.0} {0.1 0.1} {0 1} 1e-3 2]
    set minus [measure::trim_offsets {0.0 0.0} {0.1 0.1} {0 1} -1e-3 2]
    list [format %.1e [lindex $plus 0]] [format %.1e [lindex $minus 0]]
} -result {-1.0e-04 1.0e-04}

test offsets-3 {a code missing or given twice fails} -body {
    list [catch {measure::trim_offsets {1 2 3} {0 0 0} {0 1 3} 0 4} missing] $missing \
        [catch {measure::trim_offsets {1 2 3 4} {0 0 0 0} {0 1 1 3} 0 4} twice] $twice
} -result {1 {code 2 has no clock (1 codes missing)} 1 {code 1 has more than one clock}}

test offsets-4 {a code out of range or not an integer fails, and so do unequal lengths} -body {
    list [catch {measure::trim_offsets {1 2} {0 0} {0 2} 0 2} high] $high \
        [catch {measure::trim_offsets {1 2} {0 0} {0 0.5} 0 2} fraction] $fraction \
        [catch {measure::trim_offsets {1 2} {0 0} {0} 0 2} short] $short
} -result {1 {code "2" is not an integer from 0 to 1} 1 {code "0.5" is not an integer from 0 to 1} 1 {changes, previous and codes differ in length}}

test steps-1 {smallest and largest step with their codes, placed in both orders} -body {
    lmap offsets {{0.0 0.3 0.51 0.81 1.2 1.5} {0.0 0.3 0.69 0.99 1.2 1.5}} {
        lassign [measure::trim_steps $offsets] low low_code high high_code
        list [format %.2f $low] $low_code [format %.2f $high] $high_code
    }
} -result {{0.21 1 0.39 3} {0.21 3 0.39 1}}

test steps-2 {a pair that goes down gives a negative smallest step at its lower code} -body {
    set offsets 0
    for {set code 1} {$code < 128} {incr code} {
        set step [expr {$code == 64 ? -10 : ($code == 101 ? 350 : 300)}]
        lappend offsets [expr {[lindex $offsets end] + $step}]
    }
    measure::trim_steps $offsets
} -result {-10 63 350 100}

test steps-3 {a tie goes to the lower code} -body {
    measure::trim_steps {0 1 2 3}
} -result {1 0 1 0}

test steps-4 {one offset or a garbled one fails} -body {
    list [catch {measure::trim_steps {0.5}} one] $one [catch {measure::trim_steps {0.5 NaN}} nan] $nan
} -result {1 {offsets has 1 values, at least 2 are needed} 1 {offsets[1] is not a finite number: "NaN"}}

test text-1 {a file's text, and a missing file fails by name} -body {
    set path [file join $scratch text.txt]
    set f [open $path w]
    puts -nonewline $f "one\ntwo"
    close $f
    list [measure::read_text $path] [catch {measure::read_text [file join $scratch none.txt]} message] \
        [string match "*cannot read*none.txt*" $message]
} -result [list "one\ntwo" 1 1]

test setting-1 {a setting comes from the environment, and an unset or empty one fails} -body {
    global env
    set env(LUAZERO_TEST_SETTING) 1.2
    set value [measure::setting LUAZERO_TEST_SETTING]
    set env(LUAZERO_TEST_SETTING) ""
    set empty [catch {measure::setting LUAZERO_TEST_SETTING} message]
    unset env(LUAZERO_TEST_SETTING)
    list $value $empty [string match "*LUAZERO_TEST_SETTING is not set*" $message] \
        [catch {measure::setting LUAZERO_TEST_SETTING}]
} -result {1.2 1 1 1}

file delete -force $scratch
cleanupTests
