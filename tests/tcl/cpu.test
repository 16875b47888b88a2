package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tcl cpu_watch.tcl]
source [file join $root tcl cpu_report.tcl]

# a stat line of a process named "a (b) c" with utime 1234, stime 56 and start 98765
set stat "4242 (a (b) c) R 1 4242 4242 0 -1 4194304 100 0 0 0 1234 56 0 0 20 0 1 0 98765 1000 10"

test stat-1 {name, user plus system time and start time} -body {
    cpu::parse_stat $stat
} -result {{a (b) c} 1290 98765}

test stat-2 {user and system time are both counted, whichever is larger} -body {
    set swapped [string map {" 1234 56 " " 56 1234 "} $stat]
    list [lindex [cpu::parse_stat $stat] 1] [lindex [cpu::parse_stat $swapped] 1]
} -result {1290 1290}

test stat-3 {a line without a name, a short line and a garbled count fail} -body {
    list [catch {cpu::parse_stat "4242 ngspice R 1"} nameless] $nameless \
        [catch {cpu::parse_stat "4242 (ngspice) R 1 2 3"} short] $short \
        [catch {cpu::parse_stat [string map {" 1234 " " 12x4 "} $stat]} garbled] $garbled
} -result {1 {a stat line without a name in parentheses: "4242 ngspice R 1"} 1 {a stat line with 4 fields after the name, at least 20 expected} 1 {a stat line with a field that is not a count: "12x4"}}

test merge-1 {a later reading of a process replaces the earlier one, and a reused pid is another process} -body {
    set seen [cpu::merge {} {7 {ngspice 100 5 /a}}]
    set seen [cpu::merge $seen {7 {ngspice 250 5 /a}}]
    set seen [cpu::merge $seen {7 {ngspice 30 900 /b}}]
    lsort [dict values $seen]
} -result {{ngspice 250 5 /a} {ngspice 30 900 /b}}

test run-1 {a model run's blocks and model folders count to the run, shown from build on} -body {
    lmap folder {/x/build/signoff/luazero/spec/model/tt_sample_2/blocks /x/build/signoff/luazero/spec/model/tt_sample_2/model
        /x/build/limshim/dc/tt /elsewhere/run} {cpu_report::run_of $folder}
} -result {build/signoff/luazero/spec/model/tt_sample_2 build/signoff/luazero/spec/model/tt_sample_2 build/limshim/dc/tt /elsewhere/run}

test sums-1 {the processes of one run add up, other runs stay apart} -body {
    set sums [cpu_report::sums "12.5\tngspice\t/x/build/r/blocks\n7.5\tvvp\t/x/build/r/model\n3\tngspice\t/x/build/s\n"]
    list [dict get $sums build/r] [dict get $sums build/s]
} -result {20.0 3.0}

test sums-2 {a garbled line, a negative time and an empty table fail} -body {
    list [catch {cpu_report::sums "12.5 ngspice /x"} garbled] $garbled \
        [catch {cpu_report::sums "-1\tngspice\t/x"} negative] $negative \
        [catch {cpu_report::sums "\n"} empty] $empty
} -result {1 {line 1 has 1 fields, 3 expected: "12.5 ngspice /x"} 1 {line 1 is not seconds, a name and a folder: "-1	ngspice	/x"} 1 {the table holds no run}}

cleanupTests
