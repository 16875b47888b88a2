# Tests of sim/limshim/deck.tcl: the TOML reading, the run header against two headers
# that signoff wrote (tests/fixtures), the figure reader and the shim's report.
package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root sim limshim deck.tcl]

proc fixture {name} {
    global root
    return [string trimright [deck::read_file [file join $root tests fixtures $name]] \n]
}

set toml {
include = "x.toml"   # a comment
# a full-line comment
[library]
cells = ["a", "b",
         "c"]
schematic = "cells/{cell}.spice"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = { vdig = 1.2 }

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = { vdig = 1.08 }

[[bench]]
name = "dc"
about = "a # inside a string"
}

test toml-1 {a multi-line array and a string with a hash} -body {
    set s [deck::toml_sections $toml]
    list [dict get [lindex [deck::entries $s library] 0] cells] \
        [dict get [deck::named $s bench dc] about]
} -result {{a b c} {a # inside a string}}

test toml-2 {two corners, picked by name in either order} -body {
    set s [deck::toml_sections $toml]
    list [dict get [deck::named $s corner ss_hot] temp] [dict get [deck::named $s corner tt] temp] \
        [dict get [deck::named $s corner tt] params]
} -result {85 27 {vdig 1.2}}

test toml-3 {a missing entry fails} -body {
    deck::named [deck::toml_sections $toml] corner ff_cold
} -returnCodes error -match glob -result {expected one*ff_cold*found 0}

test toml-4 {a garbled line fails} -body {
    deck::toml_sections "name = \"tt\"\nthis is not toml\n"
} -returnCodes error -match glob -result {unparsed TOML line 2*}

test toml-5 {an unterminated array fails} -body {
    deck::toml_sections "cells = \[\"a\",\n\"b\"\n"
} -returnCodes error -match glob -result {unterminated*}

set models /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models

test header-1 {the tt header is the one signoff wrote} -body {
    set corner [dict create name tt process tt vdd 1.2 temp 27 params {vdig 1.2}]
    set lines [deck::header $corner $models method=gear 1]
    lappend lines ".include cells.spice"
    join $lines \n
} -result [fixture signoff_header_tt.sp]

test header-2 {the ss_hot header is the one signoff wrote} -body {
    set corner [dict create name ss_hot process ss vdd 1.08 temp 85 res wcs cap wcs hbt wcs \
        params {vdig 1.08}]
    set lines [deck::header $corner $models method=gear 1]
    lappend lines ".include cells.spice"
    join $lines \n
} -result [fixture signoff_header_ss_hot.sp]

test header-3 {an unknown process fails} -body {
    deck::header [dict create name x process qq vdd 1.2 temp 27] $models "" 1
} -returnCodes error -match glob -result {unknown process*}

test header-4 {a corner without a temperature fails} -body {
    deck::header [dict create name x process tt vdd 1.2] $models "" 1
} -returnCodes error -match glob -result {corner lacks 'temp'}

test header-5 {sf and fs take their own mos sections and the typical diodes} -body {
    set out {}
    foreach process {sf fs} {
        set lines [deck::header [dict create name x process $process vdd 1.2 temp 27] $models "" 1]
        lappend out [lindex $lines 1] [lindex $lines 6]
    }
    string map [list $models/ ""] [join $out \n]
} -result {.lib cornerMOSlv.lib mos_sf
.lib cornerDIO.lib dio_tt
.lib cornerMOSlv.lib mos_fs
.lib cornerDIO.lib dio_tt}

test header-6 {ss and ff keep their own diodes} -body {
    set out {}
    foreach process {ss ff} {
        lappend out [lindex [deck::header [dict create name x process $process vdd 1.2 temp 27] \
            $models "" 1] 6]
    }
    string map [list $models/ ""] [join $out \n]
} -result {.lib cornerDIO.lib dio_ss
.lib cornerDIO.lib dio_ff}

test figures-1 {figures of a log, signs and exponents kept} -body {
    deck::figures "power_uw            =  2.5e+02\nreset_out_diff_mv = -1.5\nnode 3.0\nTotal analysis time (seconds) = 12"
} -result {power_uw 2.5e+02 reset_out_diff_mv -1.5}

test figures-2 {a failed measurement gives no figure} -body {
    deck::figures "power_uw            =   failed"
} -result {}

test figures-3 {every value under a name is kept, in order} -body {
    deck::figure_values "step_min_mv = 0.31\nstep_max_mv = 0.4\nstep_min_mv = 0.19\nstep_min_mv = failed"
} -result {step_min_mv {0.31 0.19} step_max_mv 0.4}

set report "limshim_window_v = -1.5 2.7
limshim_evaluations = 1000
limshim_clamped_evaluations = 12
limshim_nan_inputs = 0
limshim_accepted_clamped = 0
limshim_lowest_iterate_v = -5.9
limshim_highest_iterate_v = 9.06
"

test report-1 {the shim's report is read} -body {
    set r [deck::shim_report $report]
    list [dict get $r limshim_clamped_evaluations] [dict get $r limshim_lowest_iterate_v]
} -result {12 -5.9}

test report-2 {a report with a line missing fails} -body {
    deck::shim_report [string map {"limshim_accepted_clamped = 0\n" ""} $report]
} -returnCodes error -result {the shim's report lacks limshim_accepted_clamped}

test report-3 {an empty report fails} -body {
    deck::shim_report ""
} -returnCodes error -match glob -result {the shim's report lacks *}

test log-1 {a stopped run is a failure} -body {
    deck::log_failure "doAnalyses: TRAN:  Timestep too small; time = 1e-5\nTotal analysis time (seconds) = 3"
} -result {doAnalyses: TRAN:  Timestep too small; time = 1e-5}

test log-2 {an aborted simulation is a failure} -body {
    deck::log_failure "Circuit: x\n    Simulation interrupted due to error!\n simulation(s) aborted\n"
} -result {simulation(s) aborted}

test log-3 {a clean log passes} -body {
    deck::log_failure "Circuit: x\nTotal analysis time (seconds) = 3"
} -result {}


# cells: a scratch root holds the schematics and one extracted netlist

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] deck-test-[pid]]
file mkdir [file join $scratch cells] [file join $scratch build extracted]
foreach name {cells/luazero_bias.spice cells/luazero_opamp.spice
        build/extracted/luazero_bias.spice build/extracted/luazero_opamp.spice} {
    close [open [file join $scratch $name] w]
}

proc config_case {name} {
    global root
    return [deck::toml_sections [deck::read_file [file join $root tests cases $name.toml]]]
}

# each cell's netlist below the scratch root, and its flag
proc netlists {sections} {
    global scratch
    set out {}
    foreach cell [deck::cells $sections] {
        lassign [deck::cell_netlist $sections $cell $scratch] path flag
        lappend out [string range $path [string length $scratch/] end] $flag
    }
    return $out
}

test cells-1 {without a layout every block is its schematic} -body {
    netlists [config_case config_schematic]
} -result {cells/luazero_bias.spice 0 cells/luazero_opamp.spice 0}

test cells-2 {a layout in a [[cell]] entry makes that block its extracted netlist} -body {
    netlists [config_case config_drawn]
} -result {cells/luazero_bias.spice 0 build/extracted/luazero_opamp.spice 1}

test cells-3 {layout = "" in a [[cell]] entry takes the library default away} -body {
    netlists [config_case config_default_removed]
} -result {build/extracted/luazero_bias.spice 1 cells/luazero_opamp.spice 0}

test cells-4 {a [[cell]] entry ahead of [library] still wins} -body {
    set text "\[\[cell\]\]\nname = \"luazero_opamp\"\nlayout = \"\"\n"
    append text "\[library\]\ncells = \[\"luazero_opamp\"\]\nschematic = \"cells/{cell}.spice\"\n"
    append text "layout = \"build/gds/{cell}.gds\"\n"
    netlists [deck::toml_sections $text]
} -result {cells/luazero_opamp.spice 0}

test cells-5 {a missing extracted netlist fails and names the make target} -body {
    deck::cell_netlist [config_case config_drawn] luazero_opamp [file join $scratch nothing]
} -returnCodes error -result "missing extracted netlist [file join $scratch nothing build extracted luazero_opamp.spice], run make build/extracted/luazero_opamp.spice to extract it"

test cells-6 {a missing schematic fails} -body {
    deck::cell_netlist [config_case config_schematic] luazero_bias [file join $scratch nothing]
} -returnCodes error -result "missing schematic [file join $scratch nothing cells luazero_bias.spice]"

test cells-7 {two [[cell]] entries of one name fail} -body {
    set text "\[library\]\ncells = \[\"a\"\]\nschematic = \"cells/{cell}.spice\"\n"
    append text [string repeat "\[\[cell\]\]\nname = \"a\"\nlayout = \"a.gds\"\n" 2]
    deck::cell_netlist [deck::toml_sections $text] a $scratch
} -returnCodes error -result {2 [[cell]] entries named 'a'}

test cells-8 {a garbled configuration fails} -body {
    config_case config_garbled
} -returnCodes error -result {unparsed TOML line 9: layout "build/gds/luazero_opamp.gds"}

file delete -force $scratch

cleanupTests
