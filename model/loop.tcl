source [file join [file dirname [file dirname [file normalize [info script]]]] tcl measure.tcl]

namespace eval loop {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable sources {model/luazero_loop.sv model/luazero_model_tb.sv}
}

# the model and its testbench, compiled by Icarus into dir
proc loop::build {dir} {
    variable root
    variable sources
    if {[auto_execok iverilog] eq "" || [auto_execok vvp] eq ""} {
        measure::fail "Icarus Verilog (iverilog, vvp) is not installed"
    }
    file mkdir $dir
    set image [file join $dir luazero_model.vvp]
    set paths [lmap source $sources {file join $root $source}]
    if {[catch {exec iverilog -g2012 -o $image {*}$paths 2>@1} message]} {
        measure::fail "iverilog failed: $message"
    }
    return $image
}

# one run of the testbench; returns its codes, one a clock
proc loop::run {image params out args} {
    set plusargs [list +params=$params +out=$out]
    foreach {name value} $args {
        lappend plusargs +$name=$value
    }
    file delete $out
    if {[catch {exec vvp -n $image {*}$plusargs 2>@1} message]} {
        measure::fail "the model failed: $message"
    }
    if {![regexp {model: wrote ([0-9]+) codes} $message -> count]} {
        measure::fail "the model did not say how many codes it wrote: $message"
    }
    set codes [split [string trim [measure::read_text $out]] \n]
    if {[llength $codes] != $count} {
        measure::fail "$out holds [llength $codes] codes, the model said $count"
    }
    return $codes
}

# mean level of the codes after the first skip clocks
proc loop::mean_level {codes skip} {
    if {[llength $codes] <= $skip} {
        measure::fail "[llength $codes] codes, more than $skip are needed"
    }
    return [measure::mean [measure::code_level [lrange $codes $skip end]]]
}

# a file of codes, one a line, for the testbench's +replay=
proc loop::write_codes {path codes} {
    if {[catch {llength $codes} count] || $count == 0} {
        measure::fail "codes to replay must be a non-empty list"
    }
    foreach code $codes {
        if {![string is entier -strict $code] || $code < 0 || $code > 15} {
            measure::fail "\"$code\" is not a code from 0 to 15"
        }
    }
    set f [open $path w]
    puts $f [join [lmap code $codes {expr {$code}}] \n]
    close $f
}

# the testbench's +record= file: code, integrator at the end of phase S and at the end of
# phase I of each clock, as lists under codes, phase_s and phase_i
proc loop::read_record {path count} {
    set lines [split [string trim [measure::read_text $path]] \n]
    if {[llength $lines] != $count} {
        measure::fail "$path holds [llength $lines] clocks, $count were run"
    }
    set record [dict create codes {} phase_s {} phase_i {}]
    set number 0
    foreach line $lines {
        incr number
        if {[catch {llength $line} fields] || $fields != 3} {
            measure::fail "$path:$number: expected a code and two levels"
        }
        lassign $line code phase_s phase_i
        if {![string is entier -strict $code] || $code < 0 || $code > 15
                || ![measure::finite $phase_s] || ![measure::finite $phase_i]} {
            measure::fail "$path:$number: cannot read \"$line\""
        }
        dict lappend record codes [expr {$code}]
        dict lappend record phase_s [expr {double($phase_s)}]
        dict lappend record phase_i [expr {double($phase_i)}]
    }
    return $record
}

# a file of start states for the testbench's +restarts=, one {w0 rprev} pair a line
proc loop::write_states {path states} {
    if {[catch {llength $states} count] || $count == 0} {
        measure::fail "states to restart from must be a non-empty list"
    }
    set lines {}
    foreach state $states {
        if {[catch {llength $state} fields] || $fields != 2
                || ![measure::finite [lindex $state 0]] || ![measure::finite [lindex $state 1]]} {
            measure::fail "\"$state\" is not an integrator output and a held residue"
        }
        lappend lines [format "%.17g %.17g" {*}$state]
    }
    set f [open $path w]
    puts $f [join $lines \n]
    close $f
}
