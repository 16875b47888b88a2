#!/usr/bin/env tclsh
# Sums the table of cpu_watch.tcl by run: a run is the folder a simulator ran in, less the
# blocks/ and model/ folders of a model run, shown from the project's build/ or the copy's
# top folder on.

namespace eval cpu_report {}

proc cpu_report::fail {message} {
    return -code error $message
}

proc cpu_report::run_of {folder} {
    set parts [file split $folder]
    while {[llength $parts] > 1 && [lindex $parts end] in {blocks model}} {
        set parts [lrange $parts 0 end-1]
    }
    set build [lsearch -exact $parts build]
    if {$build >= 0} {
        set parts [lrange $parts $build end]
    }
    return [file join {*}$parts]
}

# run -> seconds, from the lines of the table
proc cpu_report::sums {text} {
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [split $line \t]
        if {[llength $fields] != 3} {
            fail "line $number has [llength $fields] fields, 3 expected: \"$line\""
        }
        lassign $fields seconds name folder
        if {![string is double -strict $seconds] || $seconds < 0 || $folder eq ""} {
            fail "line $number is not seconds, a name and a folder: \"$line\""
        }
        set run [run_of $folder]
        set before [expr {[dict exists $result $run] ? [dict get $result $run] : 0.0}]
        dict set result $run [expr {$before + $seconds}]
    }
    if {[dict size $result] == 0} {
        fail "the table holds no run"
    }
    return $result
}

proc cpu_report::print {sums} {
    set total 0.0
    foreach run [lsort [dict keys $sums]] {
        set seconds [dict get $sums $run]
        puts [format "%9.1f  %s" $seconds $run]
        set total [expr {$total + $seconds}]
    }
    puts [format "%9.1f  total CPU-s" $total]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: cpu_report.tcl TABLE"
        exit 2
    }
    if {[catch {
        set channel [open [lindex $argv 0]]
        set text [read $channel]
        close $channel
        cpu_report::print [cpu_report::sums $text]
    } message]} {
        puts stderr "cpu_report: $message"
        exit 1
    }
}
