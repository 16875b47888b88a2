package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set post [file join $root benches trim_post.tcl]
source $post
set saved_env [lmap name {SIGNOFF_DIR SIGNOFF_VDIG} {
    expr {[info exists env($name)] ? [list $name $env($name)] : [list $name]}
}]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] trim-post-test-[pid]]
file mkdir $scratch

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# synthetic trim.txt

# Clock edge n lies at (4.5 + n) T, and clock n = k + 2 runs slot k of the bench's schedule
# (benches/make_trim_codes.tcl): a reset slot puts the integrator to 0, the settling slot after
# it to -settle, and a code slot adds offset(code) + leak w in phase I (170 to 250 ns). Reset
# rises at 78 ns into a reset slot and falls there in the settling slot. offset(0) is -base,
# and the step from c to c + 1 is 0.3 mV unless the steps option sets it.
source [file join $root benches make_trim_codes.tcl]

proc slots {groups} {
    set result {}
    foreach group $groups {
        lappend result [list reset [lindex $group 0]] [list settle [lindex $group 0]]
        foreach code $group {
            lappend result [list code $code]
        }
    }
    lappend result [list reset [lindex $groups end end]]
    return $result
}

proc write_record {path args} {
    set options [dict merge [list -leak -700e-6 -base 0.02 -steps {} -settle 0.004 -vdig 1.2 -last 200 \
        -groups [dict get [codes::benches] trim_codes.inc]] $args]
    dict with options {}
    set period 312.5e-9
    set plan [slots ${-groups}]

    set offsets [expr {-${-base}}]
    for {set code 0} {$code < 127} {incr code} {
        set step [expr {[dict exists ${-steps} $code] ? [dict get ${-steps} $code] : 0.3e-3}]
        lappend offsets [expr {[lindex $offsets end] + $step}]
    }

    set channel [open $path w]
    puts $channel [join [lmap name {time v(clk) v(rst0) v(outp) v(outn)} {format %-17s $name}] " "]
    set rows [list [list 0.0 0 0 0.0] [list 1e-6 0 1 0.0]]
    set w 0.0
    for {set n 0} {$n <= ${-last}} {incr n} {
        set edge [expr {(4.5 + $n) * $period}]
        set kind [expr {$n < 2 || $n - 2 >= [llength $plan] ? "reset" : [lindex $plan $n-2 0]}]
        set code [expr {$n < 2 || $n - 2 >= [llength $plan] ? 0 : [lindex $plan $n-2 1]}]
        set previous [expr {$n < 3 || $n - 3 >= [llength $plan] ? "reset" : [lindex $plan $n-3 0]}]
        set reset_before [expr {$previous eq "reset"}]
        set reset_after [expr {$kind eq "reset"}]
        set before $w
        switch -exact -- $kind {
            reset {set w 0.0}
            settle {set w [expr {-${-settle}}]}
            code {set w [expr {$w + [lindex $offsets $code] + ${-leak} * $w}]}
        }
        foreach {offset clk reset level} [list 0 0 $reset_before $before 0.5 1 $reset_before $before \
                78 1 $reset_before $before 78.2 1 $reset_after $before 156.25 1 $reset_after $before \
                156.75 0 $reset_after $before 170 0 $reset_after $before 250 0 $reset_after $w] {
            lappend rows [list [expr {$edge + $offset * 1e-9}] $clk $reset $level]
        }
    }
    foreach row $rows {
        lassign $row time clk reset level
        puts $channel [join [lmap value [list $time [expr {$clk * ${-vdig}}] [expr {$reset * ${-vdig}}] \
            [expr {0.6 + $level / 2}] [expr {0.6 - $level / 2}]] {format %.10e $value}] "  "]
    }
    close $channel
    return $offsets
}

proc record_folder {name args} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    set offsets [write_record [file join $folder trim.txt] {*}$args]
    return [list $folder $offsets]
}

# exit status, printed figures (a dict in print order) and whole output of trim_post.tcl
proc run_post {folder vdig args} {
    global env post
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_VDIG) $vdig
    set failed [catch {exec [info nameofexecutable] $post {*}$args 2>@1} output]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $failed $figures $output]
}

# code sources of the real trim_codes.inc with one replaced by points
proc sources_with {name points} {
    set sources [trim::read_sources $trim::codes_file]
    dict set sources $name $points
    return $sources
}

# trim_codes.inc with the text after the nodes of one source replaced
proc codes_file_with {path name tail} {
    set in [open $trim::codes_file]
    set text [read $in]
    close $in
    set out [open $path w]
    foreach line [split [string trimright $text \n] \n] {
        if {[lindex [split $line] 0] eq $name} {
            set line "[join [lrange [split $line] 0 2]] $tail"
        }
        puts $out $line
    }
    close $out
    return $path
}

lassign [record_folder nominal -steps {5 0.26e-3 100 0.35e-3}] nominal_folder nominal_offsets
lassign [run_post $nominal_folder 1.2] nominal_failed nominal_figures nominal_output
set nominal_data [measure::read_wrdata [file join $nominal_folder trim.txt]]

test post-1 {a record of every code prints the five figures in order and passes} -body {
    list $nominal_failed [dict keys $nominal_figures] [llength [split [string trim $nominal_output] \n]]
} -result {0 {step_min_mv step_max_mv leak_ppm step_min_code step_max_code} 5}

test post-2 {smallest and largest step, their codes and the leak read back} -body {
    dict with nominal_figures {}
    list $step_min_mv $step_max_mv $step_min_code $step_max_code [near $leak_ppm -700 0.01]
} -result {0.26 0.35 5 100 1}

test post-3 {the largest step below the smallest in code} -body {
    lassign [run_post [lindex [record_folder swapped -steps {5 0.35e-3 100 0.26e-3} -leak 400e-6] 0] 1.08] \
        failed figures
    dict with figures {}
    list $failed $step_min_mv $step_max_mv $step_min_code $step_max_code [near $leak_ppm 400 0.01]
} -result {0 0.26 0.35 100 5 1}

test post-4 {the bit 6 fault of finding 19 gives a negative smallest step at code 63} -body {
    lassign [run_post [lindex [record_folder bit6 -steps {63 -0.05e-3}] 0] 1.2] failed figures
    list $failed [dict get $figures step_min_mv] [dict get $figures step_min_code] [dict get $figures step_max_mv]
} -result {0 -0.05 63 0.3}

test post-5 {the settling clock after reset takes no part in the steps} -body {
    lassign [run_post [lindex [record_folder settle -steps {5 0.26e-3 100 0.35e-3} -settle -0.05] 0] 1.2] \
        failed figures
    list $failed [expr {[dict remove $figures leak_ppm] eq [dict remove $nominal_figures leak_ppm]}] \
        [near [dict get $figures leak_ppm] -700 0.01]
} -result {0 1 1}

test post-6 {a record cut short of the last groups fails on the reset releases} -body {
    lassign [run_post [lindex [record_folder short -last 140] 0] 1.2] failed figures output
    list $failed $figures [string match "*trim_post: expected 33 reset releases, found 23*" $output]
} -result {1 {} 1}

test post-7 {a record that ends inside the last group fails} -body {
    lassign [run_post [lindex [record_folder cut -last 197] 0] 1.2] failed figures output
    list $failed [string match "*trim_post: the group released at 6.242*e-05 s is cut off by the record*" $output]
} -result {1 1}

test post-8 {a missing trim.txt, a missing, garbled or wild supply fail} -body {
    global env
    set missing [run_post [file join $scratch nothing] 1.2]
    set garbled [run_post $nominal_folder 1.2V]
    set wild [run_post $nominal_folder 1200]
    unset env(SIGNOFF_VDIG)
    set failed [catch {exec [info nameofexecutable] $post 2>@1} unset]
    list [lindex $missing 0] [string match "*cannot read*trim.txt*" [lindex $missing 2]] \
        [lindex $garbled 0] [lindex $wild 0] [string match "*1.08 to 1.32*" [lindex $wild 2]] \
        $failed [string match "*SIGNOFF_VDIG is not set*" $unset]
} -result {1 1 1 1 1 1 1}

test post-9 {a missing column fails} -body {
    trim::figures [dict remove $nominal_data v(rst0)] 1.2 [trim::read_sources $trim::codes_file] 1
} -returnCodes error -result {trim.txt has no column v(rst0)}

test post-10 {logic that swings half the supply gives no reset release} -body {
    lassign [run_post [lindex [record_folder half -vdig 0.5] 0] 1.2] failed figures output
    list $failed [string match "*expected 33 reset releases, found 0*" $output]
} -result {1 1}

test post-11 {the carry bench reads its steps at the carries alone, and must not be read as every code} -body {
    set carry_groups [dict get [codes::benches] trim_carry_codes.inc]
    set folder [lindex [record_folder carry -groups $carry_groups -last 33 -steps {63 0.1e-3 95 0.45e-3}] 0]
    lassign [run_post $folder 1.2 trim_carry_codes.inc some] failed figures
    lassign [run_post $folder 1.2 trim_carry_codes.inc every] every_failed every_figures every_output
    list $failed [dict get $figures step_min_mv] [dict get $figures step_min_code] \
        [dict get $figures step_max_mv] [dict get $figures step_max_code] \
        $every_failed [string match "*code 0 has no clock (112 codes missing)*" $every_output]
} -result {0 0.1 63 0.45 95 1 1}

test post-12 {a coverage other than every or some fails} -body {
    lassign [run_post $nominal_folder 1.2 trim_codes.inc all] failed figures output
    list $failed [string match "*the coverage must be every or some, got \"all\"*" $output]
} -result {1 1}

# the code file

test codes-1 {the code file decodes to the schedule of the bench} -body {
    set sources [trim::read_sources $trim::codes_file]
    set period 312.5e-9
    lmap n {4 7 9 10 11 12 13 15 16 17 18 19 195 199} {
        trim::code $sources [expr {(5.25 + $n) * $period}]
    }
} -result {64 64 0 0 1 2 3 4 4 5 6 7 124 127}

test codes-2 {a bit stuck at 0 gives codes twice and fails} -body {
    trim::figures $nominal_data 1.2 [sources_with vt0 {0 0}] 1
} -returnCodes error -result {code 0 has more than one clock}

test codes-3 {a bit stuck at 1 gives codes twice and fails} -body {
    list [catch {trim::figures $nominal_data 1.2 [sources_with vt6 {0 1}] 1} message] $message
} -result {1 {code 64 has more than one clock}}

test codes-4 {a leak group that does not hold one code fails} -body {
    set points [dict get [trim::read_sources $trim::codes_file] vt0]
    trim::figures $nominal_data 1.2 [sources_with vt0 [list 0 0 2.8e-6 0 2.8002e-6 1 3.0e-6 1 3.0002e-6 0 \
        {*}[lrange $points 2 end]]] 1
} -returnCodes error -result {the leak group must hold one code, the code file gives 65, 64, 64, 64}

test codes-5 {one reset release fewer in the code file fails} -body {
    set points [dict get [trim::read_sources $trim::codes_file] vrst]
    trim::figures $nominal_data 1.2 [sources_with vrst [lrange $points 0 end-8]] 1
} -returnCodes error -result {expected 32 reset releases, found 33}

test codes-6 {releases of the code file half a clock away from those of the record fail} -body {
    set points [dict get [trim::read_sources $trim::codes_file] vrst]
    set shifted [concat {*}[lmap {time level} $points {list [expr {$time + 156e-9}] $level}]]
    trim::figures $nominal_data 1.2 [sources_with vrst $shifted] 1
} -returnCodes error -match glob -result {reset release 0 lies at 2.42* s in trim.txt but at 2.57* s in*the code file}

test codes-7 {a code sampled on an edge of its bit fails} -body {
    set period 312.5e-9
    trim::code [trim::read_sources $trim::codes_file] [expr {(6.75 + 6 + 1 + 2) * $period + 0.1e-9}]
} -returnCodes error -match glob -result {vt0 is switching at 4.92* s}

test codes-8 {a garbled line, a level other than 0 or vdig and a missing source fail} -body {
    set garbled [codes_file_with [file join $scratch garbled.inc] vt3 "pwl(0 0 1e-6"]
    set level [codes_file_with [file join $scratch level.inc] vt3 "pwl(0 0 1e-6 1.2)"]
    set odd [codes_file_with [file join $scratch odd.inc] vt3 "pwl(0 0 1e-6)"]
    set missing [file join $scratch missing.inc]
    set in [open $trim::codes_file]
    set out [open $missing w]
    puts -nonewline $out [join [lsearch -all -inline -not [split [read $in] \n] {vt2 *}] \n]
    close $in
    close $out
    lmap path [list $garbled $level $odd $missing] {
        catch {trim::read_sources $path} message
        string map [list $scratch/ ""] $message
    }
} -result {{garbled.inc:8 is not a pwl source} {level.inc:8 has the level "1.2", only 0 and {vdig} are expected} {odd.inc:8 has an odd number of pwl values} {missing.inc has no source vt2}}

test codes-9 {the committed code files are what benches/make_trim_codes.tcl writes} -body {
    set here $codes::here
    set codes::here $scratch
    foreach {name groups} [codes::benches] {
        codes::write $name $groups
    }
    set codes::here $here
    lmap name [dict keys [codes::benches]] {
        expr {[measure::read_text [file join $scratch $name]] eq [measure::read_text [file join $root benches $name]]}
    }
} -result {1 1}

test codes-10 {the carry bench's code file holds two codes either side of each carry, each once} -body {
    set groups [dict get [codes::benches] trim_carry_codes.inc]
    list [lsort -unique [lindex $groups 0]] [lrange $groups 1 end]
} -result {64 {{14 15 16 17} {30 31 32 33} {62 63 64 65} {94 95 96 97}}}

file delete -force $scratch
foreach saved $saved_env {
    lassign $saved name value
    if {[llength $saved] == 2} {
        set env($name) $value
    } else {
        unset -nocomplain env($name)
    }
}
cleanupTests
