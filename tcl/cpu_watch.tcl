#!/usr/bin/env tclsh
# CPU of every simulator process while a run goes on, by the folder it ran in. The kernel keeps
# a process's CPU time only while it lives, so the folders are polled and a process's last
# reading stands for it: up to one poll of its CPU is lost.

namespace eval cpu {
    variable tools {ngspice vvp iverilog klayout magic netgen}
    variable tick 100.0
    variable poll_ms 2000
}

proc cpu::fail {message} {
    return -code error $message
}

# comm, utime + stime in ticks and start time in ticks from the text of /proc/PID/stat; the
# name sits in parentheses and may hold spaces or parentheses itself
proc cpu::parse_stat {text} {
    set open [string first ( $text]
    set close [string last ) $text]
    if {$open < 0 || $close < $open} {
        fail "a stat line without a name in parentheses: \"$text\""
    }
    set name [string range $text $open+1 $close-1]
    set fields [regexp -all -inline {\S+} [string range $text $close+1 end]]
    if {[llength $fields] < 20} {
        fail "a stat line with [llength $fields] fields after the name, at least 20 expected"
    }
    # fields after the name start at the state (field 3), so utime (14) is index 11
    lassign [lrange $fields 11 12] user system
    set start [lindex $fields 19]
    foreach value [list $user $system $start] {
        if {![string is wideinteger -strict $value] || $value < 0} {
            fail "a stat line with a field that is not a count: \"$value\""
        }
    }
    return [list $name [expr {$user + $system}] $start]
}

# one poll: pid -> {name ticks start folder} for the watched tools
proc cpu::poll {} {
    variable tools
    set found {}
    foreach path [glob -nocomplain -directory /proc -types d {[0-9]*}] {
        set pid [file tail $path]
        if {[catch {
            set channel [open $path/stat]
            set text [read $channel]
            close $channel
            set folder [file readlink $path/cwd]
        }]} {
            continue
        }
        lassign [parse_stat $text] name ticks start
        if {$name in $tools} {
            dict set found $pid [list $name $ticks $start $folder]
        }
    }
    return $found
}

# the readings of the last poll replace older ones of the same process
proc cpu::merge {seen found} {
    dict for {pid reading} $found {
        set key "$pid [lindex $reading 2]"
        dict set seen $key $reading
    }
    return $seen
}

proc cpu::write {seen path} {
    variable tick
    set channel [open $path.part w]
    dict for {key reading} $seen {
        lassign $reading name ticks start folder
        puts $channel [format "%.2f\t%s\t%s" [expr {$ticks / $tick}] $name $folder]
    }
    close $channel
    file rename -force $path.part $path
}

# polls until the stop file appears, writing the table after every poll
proc cpu::watch {out stop} {
    variable poll_ms
    set seen {}
    while {1} {
        set seen [merge $seen [poll]]
        write $seen $out
        if {[file exists $stop]} {
            return
        }
        after $poll_ms
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: cpu_watch.tcl TABLE STOP_FILE"
        exit 2
    }
    if {[catch {cpu::watch {*}$argv} message]} {
        puts stderr "cpu_watch: $message"
        exit 1
    }
}
