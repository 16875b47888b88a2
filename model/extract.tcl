source [file join [file dirname [file dirname [file normalize [info script]]]] tcl measure.tcl]

namespace eval extract {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # the bench's references, as in every deck of the modulator
    variable vrefp 0.93
    variable vrefn 0.27
    variable boltzmann 1.380649e-23
    # output states of the opamp's gain table, which the model takes as they are
    variable states 7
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

# gain against the output state: one {level magnitude phase} triple a state, the phase in
# degrees at 10 Hz; a phase beyond 90 degrees either way is a reversed gain and fails
proc extract::gain_states {triples} {
    set states {}
    foreach triple $triples {
        lassign $triple level magnitude phase
        set level [measure::number $level "opamp state"]
        set magnitude [measure::positive $magnitude "opamp gain at $level V"]
        set phase [measure::number $phase "opamp phase at $level V"]
        if {abs($phase) > 90} {
            measure::fail "the opamp's gain is reversed at [format %g $level] V differential output:\
                [format %.1f [expr {20 * log10($magnitude)}]] dB at [format %.2f $phase] degrees at 10 Hz"
        }
        lappend states [list $level $magnitude $phase]
    }
    set states [lsort -real -index 0 $states]
    set previous ""
    foreach state $states {
        if {$previous ne "" && [lindex $state 0] <= $previous} {
            measure::fail "opamp: state $previous V is given twice"
        }
        set previous [lindex $state 0]
    }
    set middle [lsearch -real -index 0 -exact $states 0.0]
    if {$middle < 0} {
        measure::fail "opamp: no gain at mid-scale (0 V)"
    }
    if {[llength $states] < 3 || [lindex $states 0 0] >= 0 || [lindex $states end 0] <= 0} {
        measure::fail "opamp: the states do not reach both sides of mid-scale"
    }
    return $states
}

# opamp: closed-loop offset Vos (Vo = A (v(inp) - v(inn) + Vos)) at mid-scale, gain against the
# output state, unity-gain frequency, noise density
proc extract::opamp {log} {
    lassign [lindex [lines $log offset 2 opamp] 0] input output
    lassign [lindex [lines $log unity 1 opamp] 0] unity
    lassign [lindex [lines $log noise 1 opamp] 0] density
    set states [gain_states [lines $log state 3 opamp]]
    lassign [lindex $states [lsearch -real -index 0 -exact $states 0.0]] -> gain phase
    set offset [expr {[measure::number $output "opamp output"] / $gain - [measure::number $input "opamp input"]}]
    set lowest [tcl::mathfunc::min {*}[lmap state [list [lindex $states 0] [lindex $states end]] {lindex $state 1}]]
    return [dict create gain $gain gain_db [expr {20 * log10($gain)}] phase $phase vos $offset states $states \
        fullscale_pct [expr {100 * $lowest / $gain}] \
        unity_hz [measure::positive $unity "opamp unity-gain frequency"] \
        density [measure::positive $density "opamp noise density"]]
}

# the integrated output noise of each generator in one section of the network deck, and the
# opamp's own share of it: the generators of devices under xop, flicker left out
proc extract::network_noise {log phase} {
    set lines [split $log \n]
    set first [lsearch -exact $lines "network $phase"]
    set last [lsearch -exact $lines "end $phase"]
    if {$first < 0 || $last < $first} {
        measure::fail "frozen: no noise section for phase $phase"
    }
    set totals {}
    foreach line [lrange $lines $first+1 $last-1] {
        if {![regexp {^onoise_total_(\S+) = (\S+)$} $line -> name value]} {
            continue
        }
        dict set totals $name [measure::number $value "frozen $phase $name"]
    }
    # A generator is named after its device with one more _word. The devices' own totals are
    # left out: for the kit's OSDI models ngspice adds them up wrongly.
    set sum 0.0
    set count 0
    dict for {name value} $totals {
        if {![regexp {^[a-z]+\.xop\.(.+)_([a-z0-9]+)$} $name -> device generator]} {
            continue
        }
        if {![dict exists $totals [string range $name 0 end-[expr {[string length $generator] + 1}]]]} {
            continue
        }
        if {$generator in {flicker 1overf}} {
            continue
        }
        set sum [expr {$sum + $value * $value}]
        incr count
    }
    if {$count == 0} {
        measure::fail "frozen: no generator of the opamp in the phase $phase section"
    }
    return [expr {sqrt($sum)}]
}

# feedback factor of one phase's network: the summing nodes' transfer over the outputs'
proc extract::network_beta {log phase} {
    foreach fields [lines $log transfer 3 frozen] {
        lassign $fields name sum out
        if {$name eq $phase} {
            return [expr {[measure::positive $sum "frozen $phase sum"] / [measure::positive $out "frozen $phase out"]}]
        }
    }
    measure::fail "frozen: no transfer line for phase $phase"
}

# comparator side of the converting pair's top plates, per side: idle (reset) and evaluating
proc extract::comparator_side {log} {
    set result {}
    foreach fields [lines $log cin 3 caps] {
        lassign $fields state p n
        if {$state ni {0 1}} {
            measure::fail "caps: comparator state $state is neither 0 nor 1"
        }
        set name [expr {$state ? "eval" : "idle"}]
        dict set result ${name}_p [measure::positive $p "caps cin $name p"]
        dict set result ${name}_n [measure::positive $n "caps cin $name n"]
    }
    foreach name {idle_p idle_n eval_p eval_n} {
        if {![dict exists $result $name]} {
            measure::fail "caps: no comparator-side reading $name"
        }
    }
    return $result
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

# the residue gain that the arrays and the comparator side give: the pair's charge at the
# split is shared with the comparator side, and the rest reaches the summing nodes
proc extract::residue_gain {cs array top comparator} {
    return [expr {$array / $cs * 2 * ($array + $top) / (2 * ($array + $top) + $comparator)}]
}

proc extract::parameters {dir header netlist temp seed} {
    variable vrefp
    variable vrefn
    variable boltzmann
    variable states
    file mkdir $dir
    set caps_log [run_deck caps $dir $header $netlist]
    set caps [capacitors $caps_log]
    set side [comparator_side $caps_log]
    set amplifier [opamp [run_deck opamp $dir $header $netlist]]
    set comparator_offset [comparator [run_deck comparator $dir $header $netlist]]
    set network [run_deck frozen $dir $header $netlist]

    set cs [expr {([sum $caps cs_p] + [sum $caps cs_n]) / 2}]
    set cf [expr {([dict get $caps cf_p] + [dict get $caps cf_n]) / 2}]
    set trim 0.0
    for {set bit 0} {$bit < 7} {incr bit} {
        set trim [expr {$trim + ([dict get $caps trim_p$bit] + [dict get $caps trim_n$bit]) / 2}]
    }
    set arrays 0.0
    set tops 0.0
    foreach array {a b c} {
        set arrays [expr {$arrays + ([sum $caps arr_${array}_p] + [sum $caps arr_${array}_n]) / 2}]
        set tops [expr {$tops + ([dict get $caps arr_${array}_top_p] + [dict get $caps arr_${array}_top_n]) / 2}]
    }
    set array [expr {$arrays / 3}]
    set top [expr {$tops / 3}]

    set offset [input_offset [dict get $amplifier vos] $cs $array]
    set beta [expr {$cf / ($cf + $cs + $trim)}]
    set density [dict get $amplifier density]
    set noise [sampled_noise $density [dict get $amplifier unity_hz] $beta]

    # Frozen opamp noise is an estimate from .noise, as the sampled noise above: the opamp's
    # generators alone, as the differential voltage on the plates that leave the summing nodes.
    set frozen_i [network_noise $network i]
    set frozen_s [network_noise $network s]

    set params [dict create vrefp $vrefp vrefn $vrefn temp_c $temp \
        offset_v $offset comparator_offset_v $comparator_offset opamp_noise_v $noise \
        frozen_i_v $frozen_i frozen_s_v $frozen_s noise_on 1 seed $seed c_sum 0 \
        cmp_cap_p [dict get $side eval_p] cmp_cap_n [dict get $side eval_n]]
    if {[llength [dict get $amplifier states]] != $states} {
        measure::fail "opamp: [llength [dict get $amplifier states]] output states, the model takes $states"
    }
    set k 0
    foreach state [dict get $amplifier states] {
        incr k
        dict set params state_$k [lindex $state 0]
        dict set params gain_$k [lindex $state 1]
    }
    set params [dict merge $params $caps]

    set comparator_eval [expr {([dict get $side eval_p] + [dict get $side eval_n]) / 2}]
    set info [dict create gain_db [dict get $amplifier gain_db] gain_phase_deg [dict get $amplifier phase] \
        gain_fullscale_pct [dict get $amplifier fullscale_pct] \
        opamp_offset_mv [expr {[dict get $amplifier vos] * 1e3}] \
        comparator_offset_mv [expr {$comparator_offset * 1e3}] \
        opamp_noise_uv [expr {$noise * 1e6}] noise_density_nv [expr {$density * 1e9}] \
        frozen_i_uv [expr {$frozen_i * ($cs + $trim) / $cs * 1e6}] \
        frozen_s_uv [expr {$frozen_s * 2 * ($array + $top) / $cs * 1e6}] \
        beta_i [network_beta $network i] beta_s [network_beta $network s] \
        nbw_i_mhz [expr {pow($frozen_i / $density, 2) / 1e6}] nbw_s_mhz [expr {pow($frozen_s / $density, 2) / 1e6}] \
        cin_idle_ff [expr {([dict get $side idle_p] + [dict get $side idle_n]) / 2 * 1e15}] \
        cin_eval_ff [expr {$comparator_eval * 1e15}] \
        model_k [residue_gain $cs $array $top $comparator_eval] \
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
