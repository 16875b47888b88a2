source [file join [file dirname [file dirname [file normalize [info script]]]] tcl measure.tcl]

namespace eval extract {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # the bench's references, as in every deck of the modulator
    variable vrefp 0.93
    variable vrefn 0.27
    variable boltzmann 1.380649e-23
}

# one block deck: its title, the corner's header and the cells, then its body
proc extract::write_deck {body header netlist path} {
    set text [measure::read_text $body]
    set split [string first \n $text]
    if {$split < 0} {
        measure::fail "$body holds no title line"
    }
    set f [open $path w]
    puts $f [string range $text 0 $split-1]
    puts $f ".include $header"
    puts $f ".include $netlist"
    puts -nonewline $f [string range $text $split+1 end]
    close $f
}

# ngspice's own failures, which it reports in its log and not always in its exit status
proc extract::log_failure {log} {
    foreach pattern {
        {[Tt]imestep too small}
        {[Ee]rror[: ]}
        {simulation\(s\) aborted}
        {no simulations run}
        {[Ii]terat[a-z]* limit reached}
    } {
        if {[regexp -line -- "^.*$pattern.*$" $log line]} {
            return [string trim $line]
        }
    }
    return ""
}

proc extract::run_deck {name dir header netlist} {
    variable root
    set body [file join $root benches model $name.sp]
    set deck [file join $dir $name.sp]
    write_deck $body $header $netlist $deck
    set status [catch {
        exec sh -c {cd "$1" && exec ngspice -b "$2" > "$3" 2>&1} sh $dir $name.sp $name.log
    } message]
    set log [measure::read_text [file join $dir $name.log]]
    if {$status} {
        measure::fail "ngspice failed on the $name deck in $dir: $message"
    }
    set problem [log_failure $log]
    if {$problem ne ""} {
        measure::fail "the $name deck in $dir: $problem"
    }
    return $log
}

# the numbers of the log lines that start with a keyword, each line checked for its count
proc extract::lines {log keyword count name} {
    set result {}
    foreach line [split $log \n] {
        if {[lindex $line 0] ne $keyword} {
            continue
        }
        set fields [lrange $line 1 end]
        if {[llength $fields] != $count} {
            measure::fail "$name: \"$line\" has [llength $fields] fields, $count expected"
        }
        lappend result $fields
    }
    if {[llength $result] == 0} {
        measure::fail "$name: no \"$keyword\" line in the log"
    }
    return $result
}

# group capacitances: the p side's group k is on vrefp alone at code 2^k, and the n side's
# group k is the one missing from the n side's total at that code
proc extract::capacitors {log} {
    set columns {cs_p cs_n arr_a_p arr_a_n arr_b_p arr_b_n arr_c_p arr_c_n}
    set by_code {}
    foreach fields [lines $log code 13 caps] {
        set code [lindex $fields 0]
        set values [lmap index {2 3 5 6 8 9 11 12} {
            measure::number [lindex $fields $index] "caps code $code"
        }]
        dict set by_code $code $values
    }
    foreach code {0 1 2 4 8} {
        if {![dict exists $by_code $code]} {
            measure::fail "caps: no line for code $code"
        }
    }
    set result {}
    foreach column $columns position {0 1 2 3 4 5 6 7} {
        set total [lindex [dict get $by_code 0] $position]
        foreach k {3 2 1 0} {
            set reading [lindex [dict get $by_code [expr {1 << $k}]] $position]
            set group [expr {[string match *_p $column] ? $reading : $total - $reading}]
            if {$group <= 0} {
                measure::fail "caps: $column group $k reads [format %.4g $group] F"
            }
            dict set result $column$k $group
        }
    }

    set trim {}
    foreach fields [lines $log trim 3 caps] {
        dict set trim [lindex $fields 0] [lmap v [lrange $fields 1 2] {measure::number $v "caps trim"}]
    }
    for {set bit -1} {$bit < 7} {incr bit} {
        if {![dict exists $trim $bit]} {
            measure::fail "caps: no trim line for bit $bit"
        }
    }
    set total [lindex [dict get $trim -1] 1]
    for {set bit 6} {$bit >= 0} {incr bit -1} {
        lassign [dict get $trim $bit] p n
        set n [expr {$total - $n}]
        if {$p <= 0 || $n <= 0} {
            measure::fail "caps: trim bit $bit reads [format %.4g $p] and [format %.4g $n] F"
        }
        dict set result trim_p$bit $p
        dict set result trim_n$bit $n
    }

    lassign [lindex [lines $log cf 2 caps] 0] cf_p cf_n
    dict set result cf_p [measure::number $cf_p "caps cf"]
    dict set result cf_n [measure::number $cf_n "caps cf"]

    set top [lindex [lines $log top 9 caps] 0]
    foreach array {a b c} position {1 4 7} {
        foreach side {p n} offset {0 1} {
            set reading [measure::number [lindex $top [expr {$position + $offset}]] "caps top"]
            set groups 0.0
            foreach k {3 2 1 0} {
                set groups [expr {$groups + [dict get $result arr_${array}_$side$k]}]
            }
            set parasitic [expr {$reading - $groups}]
            if {$parasitic < 0} {
                measure::fail "caps: array $array side $side has less on its top plate than in its groups"
            }
            dict set result arr_${array}_top_$side $parasitic
        }
    }
    return $result
}

proc extract::sum {params prefix} {
    set total 0.0
    foreach k {3 2 1 0} {
        set total [expr {$total + [dict get $params $prefix$k]}]
    }
    return $total
}

# opamp: dc gain, closed-loop offset Vos (Vo = A (v(inp) - v(inn) + Vos)), noise density
proc extract::opamp {log} {
    lassign [lindex [lines $log offset 2 opamp] 0] input output
    lassign [lindex [lines $log gain 2 opamp] 0] gain_db unity
    lassign [lindex [lines $log noise 1 opamp] 0] density
    set gain [expr {pow(10.0, [measure::number $gain_db "opamp gain"] / 20.0)}]
    set offset [expr {[measure::number $output "opamp output"] / $gain - [measure::number $input "opamp input"]}]
    return [dict create gain $gain gain_db $gain_db vos $offset \
        unity_hz [measure::positive $unity "opamp unity-gain frequency"] \
        density [measure::positive $density "opamp noise density"]]
}

# comparator offset from its staircase: the middle of the step where outp turns high, taken
# between the first high and the last low decision if the turn is not clean
proc extract::comparator {log} {
    lassign [lindex [lines $log comparator 3 comparator] 0] steps step span
    set step [measure::positive $step "comparator step"]
    set span [measure::positive $span "comparator span"]
    set decisions [lmap fields [lines $log k 3 comparator] {
        expr {[measure::number [lindex $fields 1] "comparator outp"] > [measure::number [lindex $fields 2] "comparator outn"]}
    }]
    if {[llength $decisions] != $steps} {
        measure::fail "comparator: [llength $decisions] decisions, $steps steps"
    }
    set first_high [lsearch $decisions 1]
    set last_low [lsearch -all $decisions 0]
    set last_low [lindex $last_low end]
    if {$first_high < 0 || $last_low eq ""} {
        measure::fail "comparator: the decision does not turn within +-[expr {$span * 1e3}] mV"
    }
    if {[lindex $decisions 0] != 0 || [lindex $decisions end] != 1} {
        measure::fail "comparator: outp is not low at the negative end and high at the positive end"
    }
    set middle [expr {($first_high + $last_low) / 2.0}]
    return [expr {-$span + $step * $middle}]
}

# input-referred offset: Cs and the two dumping arrays each carry the opamp's closed-loop
# offset onto the summing node every clock
# Switch injection is left out: it is equal on both sides but for mismatch, and the
# transient that would measure it cost 88 of the run's 180 CPU-s.
proc extract::input_offset {vos cs array} {
    return [expr {$vos * ($cs + 2 * $array) / $cs}]
}

# opamp noise sampled at the output in phase I, one pole at the closed-loop bandwidth: the
# input density times the noise gain 1/beta over a noise bandwidth of pi/2 beta f_unity
proc extract::sampled_noise {density unity beta} {
    return [expr {$density * sqrt(acos(-1) * $unity / (2 * $beta))}]
}

proc extract::parameters {dir header netlist temp seed} {
    variable vrefp
    variable vrefn
    variable boltzmann
    file mkdir $dir
    set caps [capacitors [run_deck caps $dir $header $netlist]]
    set amplifier [opamp [run_deck opamp $dir $header $netlist]]
    set comparator_offset [comparator [run_deck comparator $dir $header $netlist]]

    set gain [dict get $amplifier gain]
    set cs [expr {([sum $caps cs_p] + [sum $caps cs_n]) / 2}]
    set cf [expr {([dict get $caps cf_p] + [dict get $caps cf_n]) / 2}]
    set trim 0.0
    for {set bit 0} {$bit < 7} {incr bit} {
        set trim [expr {$trim + ([dict get $caps trim_p$bit] + [dict get $caps trim_n$bit]) / 2}]
    }
    set arrays 0.0
    foreach array {a b c} {
        set arrays [expr {$arrays + ([sum $caps arr_${array}_p] + [sum $caps arr_${array}_n]) / 2}]
    }
    set array [expr {$arrays / 3}]

    set offset [input_offset [dict get $amplifier vos] $cs $array]
    set beta [expr {$cf / ($cf + $cs + $trim)}]
    set noise [sampled_noise [dict get $amplifier density] [dict get $amplifier unity_hz] $beta]

    set params [dict create vrefp $vrefp vrefn $vrefn temp_c $temp gain $gain \
        offset_v $offset comparator_offset_v $comparator_offset opamp_noise_v $noise \
        noise_on 1 seed $seed c_sum 0]
    set params [dict merge $params $caps]
    set info [dict create gain_db [dict get $amplifier gain_db] opamp_offset_mv [expr {[dict get $amplifier vos] * 1e3}] \
        comparator_offset_mv [expr {$comparator_offset * 1e3}] \
        opamp_noise_uv [expr {$noise * 1e6}] noise_density_nv [expr {[dict get $amplifier density] * 1e9}] \
        cs_ff [expr {$cs * 1e15}] cf_ff [expr {$cf * 1e15}] array_ff [expr {$array * 1e15}] beta $beta]
    return [list $params $info]
}

proc extract::write_params {params path} {
    set f [open $path w]
    dict for {name value} $params {
        puts $f [format "%s %.10g" $name $value]
    }
    close $f
}
