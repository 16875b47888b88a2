package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root sim limshim deck.tcl]

set rows_toml {
[[spec]]
name = "settling"
figure = "settle.settle_ns"
max = 120

[[spec]]
name = "phase_margin"
figure = "stability.pm_deg"
min = 60

[[spec]]
name = "sine_tracking"
figure = "sine.track_error_pct_fs"
max = 0.5
corners = ["tt"]

[[spec]]
name = "trim_step_min"
figure = "trim.step_min_mv"
min = 0.2

[[spec]]
name = "trim_step_min_stretch"
figure = "trim.step_min_mv"
min = 0.25
stretch = true

[[spec]]
name = "trim_step_max"
figure = "trim.step_max_mv"
max = 0.5

[[spec]]
name = "trim_step_window"
figure = "trim.step_min_mv"
min = 0.15
max = 0.3

[[spec]]
name = "startup"
figure = "dc.startup_clocks"
max = 64

[[spec]]
name = "model_agreement"
figure = "dc.agree_pct_fs"
max = 0.2

[[spec]]
name = "dc_accuracy"
figure = "dc.error_pct_fs"
max = 0.5

[[spec]]
name = "offset_before_trim"
figure = "dc.offset_mv"
}

set pending_text {luazero:spec:dc_accuracy   tool: the deck stops early with the kit's PSP103
luazero:spec:model_*      the loop model is not built yet
other:spec:startup        another configuration
luazero_model             the project's own line, no row
}

proc rows {} {
    return [deck::spec_rows [deck::toml_sections $::rows_toml]]
}

proc pending {} {
    return [deck::pending_lines $::pending_text]
}

# name and verdict of every judged row, with the value after the name
proc verdicts {bench values {corner tt} {crossed 0}} {
    set out {}
    foreach row [deck::judge [rows] $bench $values $corner $crossed [pending] luazero] {
        lappend out [dict get $row name] [dict get $row value] [dict get $row verdict]
    }
    return $out
}

test rows-1 {a max is met at its limit and missed just above it} -body {
    list [verdicts settle {settle.settle_ns 120}] [verdicts settle {settle.settle_ns 120.5}]
} -result {{settling 120 met} {settling 120.5 MISSED}}

test rows-2 {a min is met at its limit and missed just below it} -body {
    list [verdicts stability {stability.pm_deg 60}] [verdicts stability {stability.pm_deg 59.9}]
} -result {{phase_margin 60 met} {phase_margin 59.9 MISSED}}

test rows-3 {a max is not met by a value twice its limit, nor a min by half its limit} -body {
    list [verdicts settle {settle.settle_ns 240}] [verdicts stability {stability.pm_deg 30}]
} -result {{settling 240 MISSED} {phase_margin 30 MISSED}}

test rows-4 {a row of another corner is not applied, its own corner is} -body {
    list [verdicts sine {sine.track_error_pct_fs 0.9} ss_hot] \
        [verdicts sine {sine.track_error_pct_fs 0.9} tt]
} -result {{} {sine_tracking 0.9 MISSED}}

test rows-5 {at a crossed corner only the every-corner rows apply} -body {
    list [verdicts sine {sine.track_error_pct_fs 0.1} tt 1] \
        [verdicts settle {settle.settle_ns 130} sf_typ 1]
} -result {{} {settling 130 MISSED}}

test rows-6 {a stretch row is printed and never gates} -body {
    verdicts trim {trim.step_min_mv 0.22 trim.step_max_mv 0.4}
} -result {trim_step_min 0.22 met trim_step_min_stretch 0.22 stretch trim_step_max 0.4 met trim_step_window 0.22 met}

test rows-7 {a figure that was not printed is a miss} -body {
    verdicts trim {trim.step_min_mv 0.22}
} -result {trim_step_min 0.22 met trim_step_min_stretch 0.22 stretch trim_step_max missing MISSED trim_step_window 0.22 met}

test rows-8 {a row pending for a tool reason still fails, others are listed} -body {
    verdicts dc {dc.startup_clocks 70 dc.offset_mv 1.5}
} -result {startup 70 MISSED model_agreement missing {listed miss (pending)} dc_accuracy missing MISSED offset_before_trim 1.5 reported}

test rows-9 {a tool-pending row that is met is met} -body {
    verdicts dc {dc.startup_clocks 0 dc.error_pct_fs 0.385 dc.agree_pct_fs 0.1 dc.offset_mv 1}
} -result {startup 0 met model_agreement 0.1 met dc_accuracy 0.385 met offset_before_trim 1 reported}

test rows-10 {two rows on one figure are judged each on their own, in either order} -body {
    set judged {}
    foreach names {{trim_step_min trim_step_window} {trim_step_window trim_step_min}} {
        set subset {}
        foreach name $names {
            foreach row [rows] {
                if {[dict get $row name] eq $name} {
                    lappend subset $row
                }
            }
        }
        set out {}
        foreach row [deck::judge $subset trim {trim.step_min_mv 0.35} tt 0 {} luazero] {
            dict set out [dict get $row name] [dict get $row verdict]
        }
        lappend judged [dict get $out trim_step_min] [dict get $out trim_step_window]
    }
    set judged
} -result {met MISSED met MISSED}

test rows-11 {several values under one figure: each row judges its own worst, in either order} -body {
    list [verdicts trim {trim.step_min_mv {0.19 0.31} trim.step_max_mv {0.45 0.55}}] \
        [verdicts trim {trim.step_min_mv {0.31 0.19} trim.step_max_mv {0.55 0.45}}]
} -result [lrepeat 2 {trim_step_min 0.19 MISSED trim_step_min_stretch 0.19 stretch trim_step_max 0.55 MISSED trim_step_window {0.19 to 0.31} MISSED}]

test rows-12 {the limits are printed as at least, at most and a range} -body {
    set out {}
    foreach row [deck::judge [rows] trim {trim.step_min_mv 0.3 trim.step_max_mv 0.3} tt 0 {} luazero] {
        lappend out [dict get $row limit]
    }
    set out
} -result {{at least 0.2} {at least 0.25} {at most 0.5} {0.15 to 0.3}}

test rows-13 {a row without a figure fails} -body {
    deck::spec_rows [deck::toml_sections "\[\[spec\]\]\nname = \"x\"\nmax = 1\n"]
} -returnCodes error -match glob -result {*lacks 'figure'*}

test rows-14 {a limit that is not a number fails} -body {
    deck::spec_rows [deck::toml_sections "\[\[spec\]\]\nname = \"x\"\nfigure = \"a.b\"\nmax = \"one\"\n"]
} -returnCodes error -result {row x: max 'one' is not a number}

test rows-15 {two rows of one name fail} -body {
    deck::spec_rows [deck::toml_sections "\[\[spec\]\]\nname = \"x\"\nfigure = \"a.b\"\n\[\[spec\]\]\nname = \"x\"\nfigure = \"a.c\"\n"]
} -returnCodes error -result {two [[spec]] rows named 'x'}

test rows-16 {the project's rows are read, and trim has two rows on each figure} -body {
    set sections [concat \
        [deck::toml_sections [deck::read_file [file join $root signoff luazero.limits.toml]]] \
        [deck::toml_sections [deck::read_file [file join $root signoff luazero.toml]]]]
    set out {}
    foreach row [deck::judge [deck::spec_rows $sections] trim \
            {trim.step_min_mv 0.291 trim.step_max_mv 0.314} ss_hot 0 {} luazero] {
        lappend out [dict get $row name] [dict get $row verdict]
    }
    set out
} -result {trim_step_min met trim_step_max met trim_step_min_mismatch met trim_step_max_mismatch met}

test pending-1 {keys, wildcards, other configurations and the project's own lines} -body {
    set p [pending]
    list [deck::pending_reason $p luazero dc_accuracy] [deck::pending_reason $p luazero model_agreement] \
        [deck::pending_reason $p luazero startup] [deck::pending_reason $p luazero luazero_model]
} -result {{tool: the deck stops early with the kit's PSP103} {the loop model is not built yet} {} {}}

test pending-2 {a tool reason wins over another reason for the same row, in either order} -body {
    set a [deck::pending_lines "luazero:spec:*  not built\nluazero:spec:power  tool: stops early\n"]
    set b [deck::pending_lines "luazero:spec:power  tool: stops early\nluazero:spec:*  not built\n"]
    list [deck::pending_reason $a luazero power] [deck::pending_reason $b luazero power]
} -result {{tool: stops early} {tool: stops early}}

test pending-3 {a key of two parts covers every row of its check} -body {
    deck::pending_reason [deck::pending_lines "luazero:spec   all rows open\n"] luazero sndr
} -result {all rows open}

test pending-4 {a line without a reason fails} -body {
    deck::pending_lines "luazero:spec:sndr   the model\nluazero:spec:power\n"
} -returnCodes error -result {unreadable pending line 2: luazero:spec:power}

test pending-5 {an indented line fails} -body {
    deck::pending_lines "   luazero:spec:sndr  the model\n"
} -returnCodes error -match glob -result {unreadable pending line 1:*}

test pending-6 {a key of four parts fails} -body {
    deck::pending_lines "luazero:spec:sndr:x  the model\n"
} -returnCodes error -result {unreadable pending key on line 1: luazero:spec:sndr:x}

test pending-7 {the project's pending list is read} -body {
    set p [deck::pending_lines [deck::read_file [file join $root signoff pending]]]
    string match tool:* [deck::pending_reason $p luazero dc_accuracy]
} -result 1

set locked {
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 85
}

set crossed {
[[corner]]
name = "ss_bcs"
process = "ss"
vdd = 1.08
temp = 85
res = "bcs"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.32
temp = 27
}

test corner-1 {a locked corner comes from the limits, ahead of a crossed one of the same name} -body {
    lassign [deck::find_corner [deck::toml_sections $locked] [deck::toml_sections $crossed] tt] corner flag
    list [dict get $corner vdd] $flag
} -result {1.2 0}

test corner-2 {a crossed corner is found second and marked} -body {
    lassign [deck::find_corner [deck::toml_sections $locked] [deck::toml_sections $crossed] ss_bcs] corner flag
    list [dict get $corner res] $flag
} -result {bcs 1}

test corner-3 {an unknown corner fails} -body {
    deck::find_corner [deck::toml_sections $locked] [deck::toml_sections $crossed] ff_hot
} -returnCodes error -result {no corner named 'ff_hot', locked or crossed}

test corner-4 {two locked corners of one name fail} -body {
    deck::find_corner [deck::toml_sections "$locked$locked"] {} tt
} -returnCodes error -result {2 corners named 'tt'}

proc crossed_corners {} {
    global root
    return [deck::entries [deck::toml_sections \
        [deck::read_file [file join $root sim crossed_corners.toml]]] corner]
}

test crossed-1 {the crossed corners as the specification's ranges allow} -body {
    set out {}
    foreach corner [crossed_corners] {
        lappend out [dict map {k v} $corner {set v}]
    }
    join $out \n
} -result {name ss_cold_hv process ss vdd 1.32 temp -40 res wcs cap wcs hbt wcs params {vdig 1.32}
name ff_hot_lv process ff vdd 1.08 temp 85 res bcs cap bcs hbt bcs params {vdig 1.08}
name ff_hot_hv process ff vdd 1.32 temp 85 res bcs cap bcs hbt bcs params {vdig 1.32}
name sf_typ process sf vdd 1.2 temp 27 res typ cap typ hbt typ params {vdig 1.2}
name fs_typ process fs vdd 1.2 temp 27 res typ cap typ hbt typ params {vdig 1.2}
name ss_bcs process ss vdd 1.08 temp 85 res bcs cap bcs hbt bcs params {vdig 1.08}
name ff_wcs process ff vdd 1.32 temp -40 res wcs cap wcs hbt wcs params {vdig 1.32}}

test crossed-2 {no crossed corner shares a name with a locked one} -body {
    set locked_names {}
    foreach corner [deck::entries [deck::toml_sections \
            [deck::read_file [file join $root signoff luazero.limits.toml]]] corner] {
        lappend locked_names [dict get $corner name]
    }
    set clash {}
    foreach corner [crossed_corners] {
        if {[dict get $corner name] in $locked_names} {
            lappend clash [dict get $corner name]
        }
    }
    list [llength $locked_names] $clash
} -result {4 {}}

test crossed-3 {every library section in a crossed corner's header is in the kit} -body {
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set missing {}
    set count 0
    foreach corner [crossed_corners] {
        foreach line [deck::header $corner $models "" 1] {
            if {[regexp {^\.lib (\S+) (\S+)$} $line -> file section]} {
                incr count
                if {![regexp -nocase -line "^\\.lib\\s+$section\\s*\$" [deck::read_file $file]]} {
                    lappend missing "[file tail $file] $section"
                }
            }
        }
    }
    list $count $missing
} -result {42 {}}

test crossed-4 {the section check sees a section that is not in the kit} -body {
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    regexp -nocase -line "^\\.lib\\s+dio_sf\\s*\$" [deck::read_file [file join $models cornerDIO.lib]]
} -result 0

set rundeck [file join $root sim limshim rundeck.tcl]

test script-1 {the script lists the crossed corners} -body {
    exec [info nameofexecutable] $rundeck --crossed
} -result "ss_cold_hv\nff_hot_lv\nff_hot_hv\nsf_typ\nfs_typ\nss_bcs\nff_wcs"

test script-2 {a bench that is not in the configuration fails before any run} -body {
    list [catch {exec [info nameofexecutable] $rundeck swing_none sf_typ} out] $out
} -match glob -result {1 {limshim: no bench 'swing_none' in *}}

test script-3 {an unknown corner fails before any run} -body {
    list [catch {exec [info nameofexecutable] $rundeck clockgen sf_hot} out] $out
} -result {1 {limshim: no corner named 'sf_hot', locked or crossed}}


# the runner copied to a scratch root, with one configuration of tests/cases as its own

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rundeck-test-[pid]]

proc scratch_root {case} {
    global root scratch
    set dir [file join $scratch $case]
    file delete -force $dir
    file mkdir [file join $dir sim limshim] [file join $dir signoff] [file join $dir cells]
    foreach name {deck.tcl rundeck.tcl} {
        file copy [file join $root sim limshim $name] [file join $dir sim limshim]
    }
    file copy [file join $root sim crossed_corners.toml] [file join $dir sim]
    file copy [file join $root signoff luazero.limits.toml] [file join $root signoff pending] \
        [file join $dir signoff]
    file copy [file join $root tests cases $case.toml] [file join $dir signoff luazero.toml]
    foreach cell {luazero_bias luazero_opamp} {
        close [open [file join $dir cells $cell.spice] w]
    }
    return $dir
}

proc extracted {case} {
    return [exec [info nameofexecutable] [file join [scratch_root $case] sim limshim rundeck.tcl] \
        --extracted]
}

test script-4 {the script lists the extracted netlists that a run needs} -body {
    list [extracted config_schematic] [extracted config_drawn] [extracted config_default_removed]
} -result {{} build/extracted/luazero_opamp.spice build/extracted/luazero_bias.spice}

test script-5 {a garbled configuration fails the list} -body {
    list [catch {extracted config_garbled} out] $out
} -result [list 1 "limshim: [file join $scratch config_garbled signoff luazero.toml]: unparsed TOML line 9: layout \"build/gds/luazero_opamp.gds\""]

test script-6 {a drawn block without its extracted netlist fails before any run} -body {
    set dir [scratch_root config_drawn]
    list [catch {exec [info nameofexecutable] [file join $dir sim limshim rundeck.tcl] dc tt} out] $out
} -result [list 1 "limshim: cells: missing extracted netlist [file join $scratch config_drawn build extracted luazero_opamp.spice], run make build/extracted/luazero_opamp.spice to extract it"]

file delete -force $scratch

cleanupTests
