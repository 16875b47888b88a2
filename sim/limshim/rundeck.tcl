#!/usr/bin/env tclsh
# Runs one bench deck at one corner outside signoff, through the Newton-limiting shim
# (build/limshim/limshim.osdi), prints the bench's figures with the shim's counts and holds
# them to the [[spec]] rows. A simulator aid, not part of the IP and not a sign-off: see
# README, "Simulator aid".
#
#   tclsh sim/limshim/rundeck.tcl BENCH CORNER
#   tclsh sim/limshim/rundeck.tcl --crossed       names of the crossed corners
#   tclsh sim/limshim/rundeck.tcl --extracted     extracted netlists that a run needs
#
# CORNER is a locked corner of signoff/luazero.limits.toml or, failing that, one of
# sim/crossed_corners.toml. Exits 1 when the simulation stops early or fails, when the post
# script fails, when the shim's report is missing or garbled, when an accepted time point's
# last evaluation was clamped, or when a row is missed and not excused by signoff/pending.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $here deck.tcl]

proc fail {message} {
    puts stderr "limshim: $message"
    exit 1
}

proc read_toml {path} {
    if {[catch {deck::toml_sections [deck::read_file $path]} sections]} {
        fail "$path: $sections"
    }
    return $sections
}

set crossed_file [file join $root sim crossed_corners.toml]
set config_file [file join $root signoff luazero.toml]
if {$argv eq "--crossed"} {
    foreach corner [deck::entries [read_toml $crossed_file] corner] {
        puts [dict get $corner name]
    }
    exit 0
}

# the extracted netlists, for make to build ahead of a run
if {$argv eq "--extracted"} {
    set config [read_toml $config_file]
    if {[catch {
        set paths {}
        foreach cell [deck::cells $config] {
            if {[deck::cell_value $config $cell layout] ne ""} {
                lappend paths [deck::extracted_path $cell]
            }
        }
    } message]} {
        fail "$config_file: $message"
    }
    foreach path $paths {
        puts $path
    }
    exit 0
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh sim/limshim/rundeck.tcl BENCH CORNER | --crossed | --extracted"
    exit 2
}
lassign $argv bench_name corner_name
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
set limits_file [file join $root signoff luazero.limits.toml]
set pending_file [file join $root signoff pending]
set config [read_toml $config_file]
set limits [read_toml $limits_file]
set crossed_corners [read_toml $crossed_file]
set kit [dict get [lindex [deck::entries $limits ""] 0] kit]
if {$kit ne "ihp-sg13g2"} {
    fail "the shim wraps the PSP103 of ihp-sg13g2, not $kit"
}
set top [lindex [deck::entries $config ""] 0]
set config_name [expr {[dict exists $top name] ? [dict get $top name] : "luazero"}]
if {[catch {
    set rows [deck::spec_rows [concat $limits $config]]
    set pending [deck::pending_lines [deck::read_file $pending_file]]
} message]} {
    fail "rows: $message"
}
if {[catch {deck::named $config bench $bench_name} bench]} {
    fail "no bench '$bench_name' in $config_file: $bench"
}
if {[catch {deck::find_corner $limits $crossed_corners $corner_name} found]} {
    fail $found
}
lassign $found corner crossed
set spice [lindex [deck::entries $config spice] 0]
set options [expr {[dict exists $spice options] ? [dict get $spice options] : ""}]

# each listed block's schematic, or its extracted netlist once it has a layout, as in signoff
if {[catch {
    set netlists {}
    set extracted {}
    foreach cell [deck::cells $config] {
        lassign [deck::cell_netlist $config $cell $root] path flag
        lappend netlists $path
        if {$flag} {
            lappend extracted $cell
        }
    }
} message]} {
    fail "cells: $message"
}

set kitdir [file join $env(PDK_ROOT) ihp-sg13g2]
set models [file join $kitdir libs.tech ngspice models]
set osdi [file join $kitdir libs.tech ngspice osdi]
set stdcells [file join $kitdir libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set shim [file join $root build limshim limshim.osdi]
foreach path [list $models $osdi $stdcells $shim] {
    if {![file exists $path]} {
        fail "missing $path"
    }
}

set dir [file join $root build limshim $bench_name $corner_name]
file delete -force $dir
file mkdir $dir

# cells: the kit's standard cells, then the blocks
set cells [list ".include $stdcells"]
foreach path $netlists {
    lappend cells ".include $path"
}
set f [open [file join $dir cells.spice] w]
puts $f [join $cells \n]
close $f

if {[catch {deck::header $corner $models $options 1} header]} {
    fail "corner $corner_name: $header"
}
set f [open [file join $dir header.spice] w]
puts $f [join $header \n]
close $f
lappend header ".include cells.spice"
set f [open [file join $dir run.sp] w]
puts $f [join $header \n]
# the deck's first line is its title; the header's first line takes its place
set text [deck::read_file [file join $root [dict get $bench deck]]]
puts -nonewline $f [string range $text [expr {[string first \n $text] + 1}] end]
close $f

set f [open [file join $dir .spiceinit] w]
puts $f [join [deck::spiceinit $osdi $shim $root] \n]
close $f

# a post script's own block runs take the kit's models as signoff loads them, not the shim
file mkdir [file join $dir kit]
set f [open [file join $dir kit .spiceinit] w]
puts $f [join [deck::spiceinit $osdi "" $root] \n]
close $f

set env(LIMSHIM_REPORT) [file join $dir limshim.txt]
set env(LIMSHIM_PROGRESS) 1e-5
set started [clock milliseconds]
set status [catch {
    exec sh -c {cd "$1" && exec ngspice -b run.sp > run.log 2>&1} sh $dir
} message]
set wall [expr {([clock milliseconds] - $started) / 1000.0}]
set log [deck::read_file [file join $dir run.log]]
if {$status} {
    fail "ngspice failed in $dir: $message"
}
set problem [deck::log_failure $log]
if {$problem ne ""} {
    fail "$bench_name at $corner_name: $problem (see $dir/run.log)"
}
if {![file exists $env(LIMSHIM_REPORT)]} {
    fail "the shim wrote no report"
}
if {[catch {deck::shim_report [deck::read_file $env(LIMSHIM_REPORT)]} counts]} {
    fail "$bench_name at $corner_name: $counts"
}

set values [deck::figure_values $log]
if {[dict exists $bench post]} {
    set env(SIGNOFF_DIR) $dir
    set env(SIGNOFF_CORNER) $corner_name
    set env(SIGNOFF_PROCESS) [dict get $corner process]
    set env(SIGNOFF_VDD) [dict get $corner vdd]
    set env(SIGNOFF_TEMP) [dict get $corner temp]
    set env(SIGNOFF_SEED) 1
    set env(SIGNOFF_HEADER) [file join $dir header.spice]
    set env(SIGNOFF_NETLIST) [file join $dir cells.spice]
    set env(SPICE_USERINIT_DIR) [file join $dir kit]
    if {[dict exists $corner params]} {
        dict for {k v} [dict get $corner params] {
            set env(SIGNOFF_[string toupper $k]) $v
        }
    }
    if {[catch {exec sh -c {cd "$1" && shift && exec "$@"} sh $root {*}[dict get $bench post] 2>@1} out]} {
        fail "$bench_name at $corner_name: post script failed: $out"
    }
    set f [open [file join $dir post.log] w]
    puts $f $out
    close $f
    # a name that the post script prints replaces the same name from the run log
    set values [dict merge $values [deck::figure_values $out]]
}

set kind [expr {$crossed ? "crossed corner" : "locked corner"}]
set source schematic
if {[llength $extracted] > 0} {
    append source " with [join $extracted {, }] extracted"
}
puts "limshim $bench_name at $corner_name ($kind, $source, through the Newton-limiting shim)"
set figures {}
dict for {name list} $values {
    if {[string match limshim_* $name]} {
        continue
    }
    foreach value $list {
        puts [format "  %s.%s = %s" $bench_name $name $value]
    }
    dict set figures $bench_name.$name $list
}
dict for {name value} $counts {
    puts [format "  %s = %s" $name $value]
}
puts [format "  wall_s = %.0f" $wall]
if {[regexp {Total analysis time \(seconds\) = ([0-9.]+)} $log -> cpu]} {
    puts [format "  analysis_s = %s" $cpu]
}

set failures {}
set judged [deck::judge $rows $bench_name $figures $corner_name $crossed $pending $config_name]
if {[llength $judged] == 0} {
    puts "  no row applies to $bench_name at $corner_name"
}
foreach row $judged {
    puts [format "  row %-24s %-26s %-16s %-16s %s" [dict get $row name] [dict get $row figure] \
        [dict get $row value] [dict get $row limit] [dict get $row verdict]]
    if {[dict get $row verdict] eq "MISSED"} {
        lappend failures "row [dict get $row name] missed"
    }
}
if {[dict get $counts limshim_accepted_clamped] != 0} {
    lappend failures "[dict get $counts limshim_accepted_clamped] accepted time points were clamped"
}
if {[llength $failures] > 0} {
    fail "$bench_name at $corner_name: [join $failures {, }]"
}
