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
    model_failure [model_run +params=[model_params trailing -set {gain_4 1e30x}] +mode=dc +x=0.3 +clocks=10]
} -match glob -result {1 {{model: *gain_4 is not a number: 1e30x}}}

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

# the record of a run: a list of {code w_s w_i} triples, one a clock
proc model_record {args} {
    global model_scratch
    set path [file join $model_scratch record.txt]
    file delete $path
    model_codes +record=$path {*}$args
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return $lines
}

proc model_level {code} {
    return [expr {(2.0 * $code - 15) / 15 * 0.66}]
}

# spread of the phase-I steps about x - y, and of the phase-S steps about r[n] - r[n-1]
proc model_step_spread {record x} {
    set previous_w_i 0.0
    set previous_r ""
    set spread_i {}
    set spread_s {}
    foreach line $record {
        lassign $line code w_s w_i
        set r [expr {$previous_w_i - [model_level $code]}]
        if {$previous_r ne ""} {
            lappend spread_s [expr {$w_s - $previous_w_i - ($r - $previous_r)}]
        }
        lappend spread_i [expr {$w_i - $w_s - ($x - [model_level $code])}]
        set previous_w_i $w_i
        set previous_r $r
    }
    return [list [model_rms $spread_i] [model_rms $spread_s]]
}

proc model_rms {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum / [llength $values])}]
}

# noise on with kT/C negligible: at 10 nK the sampling noise is below 1 nV
set model_frozen {noise_on 1 temp_c -273.14999999}

test model-15 {frozen noise: the phase-I steps spread by (Cs + Ctrim)/Cf times frozen_i_v} -body {
    set record [model_record +params=[model_params frozen_i -set [dict merge $model_frozen {frozen_i_v 1e-3}]] \
        +mode=dc +x=0.1 +clocks=4000]
    lassign [model_step_spread $record 0.1] spread_i spread_s
    set gain [expr {(795e-15 + 127 * 0.18068e-15) / 795e-15}]
    list [expr {abs($spread_i / 1e-3 - $gain) < 0.04}] [expr {$spread_s < 1e-7}]
} -result {1 1}

test model-16 {frozen noise: the phase-S steps spread by (2 Cq + 2 Ctop)/Cf times frozen_s_v} -body {
    set tops {arr_a_top_p 40e-15 arr_a_top_n 40e-15 arr_b_top_p 40e-15 arr_b_top_n 40e-15 arr_c_top_p 40e-15 arr_c_top_n 40e-15}
    set record [model_record +params=[model_params frozen_s -set [dict merge $model_frozen {frozen_s_v 1e-3} $tops]] \
        +mode=dc +x=0.1 +clocks=4000]
    lassign [model_step_spread $record 0.1] spread_i spread_s
    list [expr {abs($spread_s / 1e-3 - 2 * 835.0 / 795) < 0.04}] [expr {$spread_i < 1e-7}]
} -result {1 1}

test model-17 {frozen noise repeats for one seed and is off with noise_on 0} -body {
    set noisy [model_params frozen_on -set [dict merge $model_frozen {frozen_i_v 3e-3 frozen_s_v 3e-3}]]
    set quiet [model_params frozen_off -set {frozen_i_v 3e-3 frozen_s_v 3e-3}]
    set ideal [model_codes +params=$model_ideal +mode=dc +x=0.3 +clocks=300]
    list [expr {[model_codes +params=$noisy +mode=dc +x=0.3 +clocks=300] ne $ideal}] \
        [expr {[model_codes +params=$noisy +mode=dc +x=0.3 +clocks=300] eq [model_codes +params=$noisy +mode=dc +x=0.3 +clocks=300]}] \
        [expr {[model_codes +params=$quiet +mode=dc +x=0.3 +clocks=300] eq $ideal}]
} -result {1 1 1}

# least-squares k of w_s[n] - w_i[n-1] = k (r[n] - r[n-1]) from the third clock on
proc model_k {record} {
    set previous_w_i 0.0
    set previous_r ""
    set numerator 0.0
    set denominator 0.0
    set n 0
    foreach line $record {
        lassign $line code w_s w_i
        set r [expr {$previous_w_i - [model_level $code]}]
        if {$previous_r ne "" && $n >= 2} {
            set d [expr {$r - $previous_r}]
            set numerator [expr {$numerator + ($w_s - $previous_w_i) * $d}]
            set denominator [expr {$denominator + $d * $d}]
        }
        set previous_w_i $w_i
        set previous_r $r
        incr n
    }
    return [expr {$numerator / $denominator}]
}

test model-18 {the comparator side takes its share of the pair's charge: k = 2 Cq / (2 Cq + Ccmp)} -body {
    set ideal [model_k [model_record +params=$model_ideal +mode=dc +x=0.3 +clocks=200]]
    set cmp [expr {0.1 * 2 * 795e-15}]
    set shared [model_k [model_record +params=[model_params shared -set [list cmp_cap_p $cmp cmp_cap_n $cmp]] \
        +mode=dc +x=0.3 +clocks=200]]
    set tops {arr_a_top_p 40e-15 arr_a_top_n 40e-15 arr_b_top_p 40e-15 arr_b_top_n 40e-15 arr_c_top_p 40e-15 arr_c_top_n 40e-15}
    set both [model_k [model_record +params=[model_params both -set [dict merge [list cmp_cap_p $cmp cmp_cap_n $cmp] $tops]] \
        +mode=dc +x=0.3 +clocks=200]]
    list [expr {abs($ideal - 1) < 1e-9}] [expr {abs($shared - 1 / 1.1) < 1e-9}] \
        [expr {abs($both - 1670.0 / (1670 + 159)) < 1e-9}]
} -result {1 1 1}

# the phase-I step that a gain table gives, solved here by bisection with e(w) summed in fine
# steps: w_i (1 + (1 + L / Cf) e(w_i) / w_i) = w_s (1 + e(w_s) / w_s) + x - y
proc model_table_error {w levels gains} {
    set steps 2000
    set sum 0.0
    for {set i 0} {$i < $steps} {incr i} {
        set v [expr {($i + 0.5) * $w / $steps}]
        set inverse [model_interpolate $v $levels [lmap gain $gains {expr {1.0 / $gain}}]]
        set sum [expr {$sum + $inverse * $w / $steps}]
    }
    return $sum
}

proc model_interpolate {v levels values} {
    if {$v <= [lindex $levels 0]} {
        return [lindex $values 0]
    }
    if {$v >= [lindex $levels end]} {
        return [lindex $values end]
    }
    for {set k 0} {$v > [lindex $levels $k+1]} {incr k} {}
    set fraction [expr {($v - [lindex $levels $k]) / ([lindex $levels $k+1] - [lindex $levels $k])}]
    return [expr {[lindex $values $k] + $fraction * ([lindex $values $k+1] - [lindex $values $k])}]
}

proc model_phase_i {w_s x y levels gains load} {
    set target [expr {$w_s + [model_table_error $w_s $levels $gains] + $x - $y}]
    set low -2.0
    set high 2.0
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2}]
        set value [expr {$middle + (1 + $load) * [model_table_error $middle $levels $gains]}]
        if {$value < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

set model_levels {-0.73 -0.5 -0.25 0 0.25 0.5 0.73}
set model_falling {1000 1600 1900 2000 1800 1400 900}

proc model_table_params {name gains} {
    global model_levels
    set values {}
    set k 0
    foreach gain $gains {
        incr k
        lappend values gain_$k $gain
    }
    return [model_params $name -set $values]
}

test model-19 {a falling gain table: each phase-I step as the integral of 1/A gives it, either side} -body {
    global model_levels model_falling
    set errors {}
    foreach x {0.45 -0.45} {
        set record [model_record +params=[model_table_params falling $model_falling] +mode=dc +x=$x +clocks=40]
        set worst 0.0
        foreach line $record {
            lassign $line code w_s w_i
            set load [expr {(795.0 + 127 * 0.18068) / 795}]
            set expected [model_phase_i $w_s $x [model_level $code] $model_levels $model_falling $load]
            set worst [expr {max($worst, abs($w_i - $expected))}]
        }
        lappend errors [expr {$worst < 1e-8}]
    }
    set errors
} -result {1 1}

test model-20 {a gain that falls at full scale changes the codes; a flat table of 1e30 does not} -body {
    set ideal [model_codes +params=$model_ideal +mode=sine +settle=16 +clocks=2000 +periods=3]
    set falling [model_codes +params=[model_table_params low {1000 3000 4000 4000 4000 3000 1000}] \
        +mode=sine +settle=16 +clocks=2000 +periods=3]
    set flat [model_codes +params=[model_table_params flat {4000 4000 4000 4000 4000 4000 4000}] \
        +mode=sine +settle=16 +clocks=2000 +periods=3]
    list [expr {$falling ne $flat}] [expr {$flat ne $ideal}]
} -result {1 1}

test model-21 {a gain that is not positive, states out of order, or a table off mid-scale fails} -body {
    list [model_failure [model_run +params=[model_params reversed -set {gain_4 -2000}] +mode=dc +x=0.3 +clocks=10]] \
        [model_failure [model_run +params=[model_params order -set {state_5 -0.3}] +mode=dc +x=0.3 +clocks=10]] \
        [model_failure [model_run +params=[model_params side -set {state_1 0.01 state_2 0.02 state_3 0.03 state_4 0.04}] \
            +mode=dc +x=0.3 +clocks=10]]
} -match glob -result {{1 {{model: *gain_4 must be positive}}} {1 {{model: *state_5 must lie above state_4}}} {1 {{model: *must span mid-scale}}}}

test model-22 {a missing frozen-noise or comparator-side parameter fails with its name} -body {
    list [model_failure [model_run +params=[model_params no_frozen -drop frozen_s_v] +mode=dc +x=0.3 +clocks=10]] \
        [model_failure [model_run +params=[model_params no_cmp -drop cmp_cap_n] +mode=dc +x=0.3 +clocks=10]] \
        [model_failure [model_run +params=[model_params negative -set {cmp_cap_p -1e-15}] +mode=dc +x=0.3 +clocks=10]]
} -match glob -result {{1 {{model: *missing parameter frozen_s_v}}} {1 {{model: *missing parameter cmp_cap_n}}} {1 {{model: *must not be negative}}}}

file delete -force $model_scratch
cleanupTests
