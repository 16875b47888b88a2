# reference loop

proc level {code} {
    return [expr {(2.0 * $code - 15) / 15 * 0.66}]
}

proc sar {w} {
    set code 0
    foreach bit {8 4 2 1} {
        set trial [expr {$code | $bit}]
        if {$w >= ($trial - 8) * 0.088} {
            set code $trial
        }
    }
    return $code
}

# conversion i of the loop is that of phase S i - 1, the phase in which reset is released
proc loop_record {count options} {
    dict with options {}
    set w 0.0
    set previous 0.0
    set codes {}
    set before {}
    set after {}
    for {set i 0} {$i < $count} {incr i} {
        if {$i < ${-hold}} {
            lappend codes ${-hold_code}
            lappend before 0.0
            lappend after 0.0
            continue
        }
        set code [expr {${-stuck} eq "" ? [sar $w] : ${-stuck}}]
        set y [level $code]
        set r [expr {$w - $y}]
        set w_end [expr {$w + ${-k} * ($r - $previous)}]
        lappend codes $code
        lappend before $w
        lappend after $w_end
        set w [expr {$w_end + ${-x} - $y}]
        set previous $r
    }
    return [list codes $codes before $before after $after]
}

# synthetic dc.txt

# Clock edge j lies at (j + 2) T and reset is released 20 ns into phase S -1, so the record
# holds the 161 clocks of the real deck. Each signal is linear between the time points below
# (ns after the edge). phs rises at 1.25 ns and falls at 156.5 ns, phi rises at 158 ns and
# falls at 312.25 ns, and done rises at 11.75 ns (20.5 ns when slow). The integrator moves
# from 21 to 40 ns in phase S and from 158.25 to 218.25 ns in phase I, and the code latches
# change at 158.5 ns. -tie_edge drops the points before 1.5 ns at one edge, so that phi falls
# and phs rises inside one time step; -overlap_edge holds phi up to 1.5 ns at one edge, after
# phs has risen.
proc write_record {path args} {
    set options [dict merge {-x 0.3 -k 1.0 -hold 0 -hold_code 0 -stuck {} -no_done {} -slow_done {}
        -bad_role {} -w_shift 0.0 -cm_slope 0.0 -vdig 1.2 -last 160 -tie_edge {} -overlap_edge {}} $args]
    set loop [loop_record 162 $options]
    set vdig [dict get $options -vdig]
    set period 312.5e-9
    set points {0 0.5 1 1.5 2 2.5 11.5 12 20 21 40 156.25 156.75 157.75 158.25 158.75 218.25 312}

    set channel [open $path w]
    puts $channel [format " %-16s" time][join [lmap name {v(clk) v(rst_n) v(code3) v(code2) v(code1)
        v(code0) v(xdut.s0) v(xdut.s1) v(xdut.s2) v(xdut.phs) v(xdut.done) v(xdut.phi) v(xdut.outp)
        v(xdut.outn)} {format %-16s $name}] ""]
    for {set j -2} {$j <= [dict get $options -last]} {incr j} {
        set edge [expr {($j + 2) * $period}]
        set i [expr {$j + 1}]
        set code_before [expr {$j < 0 ? 0 : [lindex [dict get $loop codes] $i-1]}]
        set code_after [expr {$j < -1 ? 0 : [lindex [dict get $loop codes] $i]}]
        set w_start [expr {$j < -1 ? 0.0 : [lindex [dict get $loop before] $i]}]
        set w_end [expr {$j < -1 ? 0.0 : [lindex [dict get $loop after] $i]}]
        set w_next [expr {$j < -1 ? 0.0 : [lindex [dict get $loop before] $i+1]}]
        foreach offset $points {
            if {$j == [dict get $options -last] && $offset > 20} {
                break
            }
            if {$j == [dict get $options -tie_edge] && $offset < 1.5} {
                continue
            }
            set reset [expr {$j == -2 || ($j == -1 && $offset <= 20)}]
            set clk [expr {$offset >= 0.5 && $offset <= 156.25}]
            if {$j == -2} {
                set phs 1
                set phi 0
            } else {
                set phs [expr {$offset <= 156.25 && ($offset >= 1.5 || $j == -1)}]
                set phi [expr {$offset >= 158.25 || ($j == [dict get $options -overlap_edge] && $offset <= 1.5)}]
            }
            set rise [expr {$j == [dict get $options -slow_done] ? 21 : 12}]
            set done [expr {$j >= 0 && $j != [dict get $options -no_done] && $offset >= $rise && $offset <= 156.25}]
            set code [expr {$offset <= 158.25 ? $code_before : $code_after}]
            set role [expr {($offset <= 2 ? $j - 1 : $j) % 3}]
            set roles [lmap k {0 1 2} {expr {$k == $role}}]
            if {$offset > 2 && $j == [dict get $options -bad_role]} {
                set roles {1 1 0}
            }
            if {$offset <= 21} {
                set w $w_start
            } elseif {$offset <= 40} {
                set w [expr {$w_start + ($w_end - $w_start) * ($offset - 21) / 19.0}]
            } elseif {$offset <= 158.25} {
                set w $w_end
            } elseif {$offset <= 218.25} {
                set w [expr {$w_end + ($w_next - $w_end) * ($offset - 158.25) / 60.0}]
            } else {
                set w $w_next
            }
            set cm [expr {0.6 + [dict get $options -cm_slope] * $w}]
            set w [expr {$w + [dict get $options -w_shift]}]
            set bits [lmap bit {8 4 2 1} {expr {($code & $bit) != 0}}]
            set row [list [format %15.8e [expr {$edge + $offset * 1e-9}]]]
            foreach value [list $clk [expr {!$reset}] {*}$bits {*}$roles $phs $done $phi] {
                lappend row [format %15.8e [expr {$value * $vdig}]]
            }
            lappend row [format %15.8e [expr {$cm + $w / 2}]] [format %15.8e [expr {$cm - $w / 2}]]
            puts $channel " [join $row "  "]"
        }
    }
    close $channel
    return $loop
}
