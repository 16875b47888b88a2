package require tcltest 2
namespace import tcltest::*
set model_root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $model_root tests tcl reference_loop.tcl]
set model_ideal [file join $model_root tests cases model_ideal.params]
set model_scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model-test-[pid]]
file mkdir $model_scratch

proc model_build {} {
    global model_root model_scratch
    set image [file join $model_scratch model.vvp]
    if {![file exists $image]} {
        exec iverilog -g2012 -o $image [file join $model_root model luazero_loop.sv] \
            [file join $model_root model luazero_model_tb.sv] 2>@1
    }
    return $image
}

# exit status, output and codes of one testbench run; a vvp that cannot be started is an error
proc model_run {args} {
    global model_scratch
    set image [model_build]
    set out [file join $model_scratch codes.txt]
    file delete $out
    set status 0
    if {[catch {exec vvp -n $image +out=$out {*}$args 2>@1} output options]} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] ne "CHILDSTATUS"} {
            return -code error "vvp did not run: $output"
        }
        set status [lindex $error 2]
    }
    set codes {}
    if {[file exists $out]} {
        set channel [open $out]
        set codes [split [string trim [read $channel]] \n]
        close $channel
    }
    return [dict create status $status output $output codes $codes]
}

proc model_codes {args} {
    set run [model_run {*}$args]
    if {[dict get $run status] != 0} {
        return -code error "model run failed: [dict get $run output]"
    }
    return [dict get $run codes]
}

# the ideal file with values replaced, names dropped and lines added
proc model_params {name args} {
    global model_ideal model_scratch
    set options [dict merge {-set {} -drop {} -add {}} $args]
    set channel [open $model_ideal]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set kept {}
    foreach line $lines {
        set key [lindex $line 0]
        if {$key in [dict get $options -drop]} {
            continue
        }
        if {[dict exists [dict get $options -set] $key]} {
            set line "$key [dict get [dict get $options -set] $key]"
        }
        lappend kept $line
    }
    set path [file join $model_scratch $name.params]
    set channel [open $path w]
    puts $channel [join [concat $kept [dict get $options -add]] \n]
    close $channel
    return $path
}

proc model_first_difference {a b} {
    if {[llength $a] != [llength $b]} {
        return length
    }
    for {set i 0} {$i < [llength $a]} {incr i} {
        if {[lindex $a $i] != [lindex $b $i]} {
            return $i
        }
    }
    return none
}

proc model_mean_level {codes} {
    set sum 0.0
    foreach code $codes {
        set sum [expr {$sum + (2.0 * $code - 15) / 15 * 0.66}]
    }
    return [expr {$sum / [llength $codes]}]
}

proc model_failure {run} {
    list [expr {[dict get $run status] != 0}] [regexp -line -inline {^model: .*$} [dict get $run output]]
}

test model-1 {reference loop: +0.3 V from reset starts 7 12 11 10} -body {
    reference_loop::run {0.3 0.3 0.3 0.3}
} -result {7 12 11 10}

# The sine starts from +w0=0 +rprev=0 because from reset (r[-1] = -0.044 V) its first input of
# 0 puts w[1] exactly on a level, where rounding alone decides the code.
test model-2 {ideal model against the reference loop: -4 dBFS sine, 91 periods in 32000 clocks} -body {
    set codes [model_codes +params=$model_ideal +mode=sine +w0=0 +rprev=0]
    set amplitude [expr {0.6 * pow(10, -4 / 20.0)}]
    set inputs {}
    for {set n 0} {$n < 32512} {incr n} {
        lappend inputs [expr {$amplitude * sin(2 * acos(-1) * 91 * $n / 32000.0)}]
    }
    set reference [lrange [reference_loop::run $inputs 0.0 0.0] 512 end]
    list [llength $codes] [model_first_difference $codes $reference] \
        [tcl::mathfunc::min {*}$codes] [tcl::mathfunc::max {*}$codes]
} -result {32000 none 2 13}

# From reset no w of this run lies on a level. From r[-1] = 0 there would be 27 ties.
test model-3 {ideal model against the reference loop: +0.3 V over 300 clocks from reset} -body {
    set codes [model_codes +params=$model_ideal +mode=dc +x=0.3 +clocks=300]
    model_first_difference $codes [reference_loop::run [lrepeat 300 0.3]]
} -result none

test model-4 {ideal model against the reference loop: -0.2 V from w0 = 0.1 V and rprev = 30 mV} -body {
    set codes [model_codes +params=$model_ideal +mode=dc +x=-0.2 +clocks=300 +w0=0.1 +rprev=0.03]
    model_first_difference $codes [reference_loop::run [lrepeat 300 -0.2] 0.1 0.03]
} -result none

test model-5 {a missing parameter fails with its name} -body {
    model_failure [model_run +params=[model_params missing -drop cs_n2] +mode=dc +x=0.3 +clocks=10]
} -match glob -result {1 {{model: *missing parameter cs_n2}}}

test model-6 {a garbled value fails} -body {
    model_failure [model_run +params=[model_params garbled -set {cf_p abc}] +mode=dc +x=0.3 +clocks=10]
} -match glob -result {1 {{model: *cf_p is not a number: abc}}}

test model-7 {a value with trailing text fails} -body {
    model_failure [model_run +params=[model_params trailing -set {gain 1e30x}] +mode=dc +x=0.3 +clocks=10]
} -match glob -result {1 {{model: *gain is not a number: 1e30x}}}

test model-8 {a missing parameter file fails} -body {
    model_failure [model_run +params=[file join $model_scratch none.params] +mode=dc +x=0.3 +clocks=10]
} -match glob -result {1 {{model: cannot open parameter file *none.params}}}

test model-9 {a repeated and an unknown parameter fail} -body {
    list [model_failure [model_run +params=[model_params repeated -add {{c_sum 1e-15}}] +mode=dc +x=0.3 +clocks=10]] \
        [model_failure [model_run +params=[model_params unknown -add {{cs_p4 1e-15}}] +mode=dc +x=0.3 +clocks=10]]
} -match glob -result {{1 {{model: *c_sum given twice}}} {1 {{model: *unknown parameter cs_p4}}}}

test model-10 {a run without +params= or with a garbled +x= fails} -body {
    list [model_failure [model_run +mode=dc +x=0.3 +clocks=10]] \
        [model_failure [model_run +params=$model_ideal +mode=dc +x=abc +clocks=10]]
} -result {{1 {{model: +params= is required}}} {1 {{model: +x=abc is not a number}}}}

test model-11 {a comparator offset of 20 mV and a 10 % large cs_p3 change the codes} -body {
    set ideal [model_codes +params=$model_ideal +mode=dc +x=0.3 +clocks=300]
    set offset [model_codes +params=[model_params comparator -set {comparator_offset_v 0.02}] +mode=dc +x=0.3 +clocks=300]
    set group [model_codes +params=[model_params group -set {cs_p3 4.664e-13}] +mode=dc +x=0.3 +clocks=300]
    list [expr {$offset ne $ideal}] [expr {$group ne $ideal}]
} -result {1 1}

# The mean of 300 levels is within 3 mV of the loop's dc input, because the state and the two
# residues bound the sum of x - y.
test model-12 {offset_v, cal_short and the trim code move the dc mean by their own amount} -body {
    set offset [model_params offset -set {offset_v 0.02}]
    set means {}
    foreach {params extra} [list $model_ideal {} $offset {} $offset +cal_short=1 \
            $model_ideal +trim=127 $model_ideal +trim=0] {
        set codes [model_codes +params=$params +mode=dc +x=0.3 +clocks=300 {*}$extra]
        lappend means [model_mean_level $codes]
    }
    lmap mean $means expected {0.3 0.32 0.02 0.3189 0.2808} {
        expr {abs($mean - $expected) < 3e-3}
    }
} -result {1 1 1 1 1}

test model-13 {thermal noise changes the codes, repeats for one seed and differs for another} -body {
    set noisy {noise_on 1 temp_c 85 opamp_noise_v 100e-6}
    set first [model_codes +params=[model_params seed1 -set $noisy] +mode=dc +x=0.3 +clocks=300]
    set again [model_codes +params=[model_params seed1 -set $noisy] +mode=dc +x=0.3 +clocks=300]
    set other [model_codes +params=[model_params seed2 -set [dict merge $noisy {seed 2}]] +mode=dc +x=0.3 +clocks=300]
    set ideal [model_codes +params=$model_ideal +mode=dc +x=0.3 +clocks=300]
    list [expr {$first ne $ideal}] [expr {$first eq $again}] [expr {$first ne $other}]
} -result {1 1 1}

test model-14 {the testbench reports the number of codes it wrote} -body {
    set run [model_run +params=$model_ideal +mode=sine +settle=16 +clocks=200 +periods=3]
    list [dict get $run status] [llength [dict get $run codes]] [regexp -line {^model: wrote 200 codes$} [dict get $run output]]
} -result {0 200 1}

file delete -force $model_scratch
cleanupTests
