# Tests of the Newton-limiting shim (sim/limshim/limshim.c, built by make into
# build/limshim/limshim.osdi) on one kit NMOS: inside the clamp window a transient completes
# with no accepted point clamped; a gate driven past the window cannot converge there, so the
# run stops and the shim counts the clamps. Needs ngspice and the kit under PDK_ROOT.
package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root sim limshim deck.tcl]

proc shim_run {gate_volts} {
    global root env
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set shim [file join $root build limshim limshim.osdi]
    if {![file exists $shim]} {
        error "missing $shim: run make first"
    }
    set dir [file join [tcltest::temporaryDirectory] limshim_[pid]_$gate_volts]
    file delete -force $dir
    file mkdir $dir
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1\nset ng_nomodcheck\nosdi $kit/osdi/mosvar.osdi\nosdi $shim"
    close $f
    set f [open [file join $dir run.sp] w]
    puts $f "* one kit nmos, gate ramp to $gate_volts V"
    puts $f ".lib $kit/models/cornerMOSlv.lib mos_tt"
    puts $f "vd d 0 1.2\nvg g0 0 pwl(0 0 1n $gate_volts)\nrg g0 g 1"
    puts $f "xm d g 0 0 sg13_lv_nmos w=1u l=0.13u"
    puts $f ".control\ntran 10p 2n\nrusage time\n.endc\n.end"
    close $f
    set env(LIMSHIM_REPORT) [file join $dir limshim.txt]
    catch {exec sh -c {cd "$1" && exec ngspice -b run.sp > run.log 2>&1} sh $dir}
    unset env(LIMSHIM_REPORT)
    set result [list [deck::log_failure [deck::read_file [file join $dir run.log]]] \
        [deck::shim_report [deck::read_file [file join $dir limshim.txt]]]]
    file delete -force $dir
    return $result
}

test limshim-1 {inside the window the run completes and no accepted point is clamped} -body {
    lassign [shim_run 1.2] failure counts
    list $failure [dict get $counts limshim_clamped_evaluations] \
        [dict get $counts limshim_accepted_clamped] [expr {[dict get $counts limshim_evaluations] > 100}]
} -result {{} 0 0 1}

test limshim-2 {a gate driven past 2.7 V is clamped and the run stops} -body {
    lassign [shim_run 3.5] failure counts
    list [string match "*Timestep too small*" $failure] \
        [expr {[dict get $counts limshim_clamped_evaluations] > 0}] \
        [dict get $counts limshim_accepted_clamped] \
        [expr {[dict get $counts limshim_highest_iterate_v] > 2.7}]
} -result {1 1 0 1}

cleanupTests
