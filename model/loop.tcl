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
    if {[catch {open $out r} f]} {
        measure::fail "the model wrote no $out"
    }
    set codes [split [string trim [read $f]] \n]
    close $f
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
