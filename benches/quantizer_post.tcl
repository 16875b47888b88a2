#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

namespace eval quantizer {
    variable lsb [expr {2 * 0.66 / 15}]
}

proc quantizer::fail {message} {
    return -code error -level 2 -errorcode QUANTIZER $message
}

# decision thresholds: code c needs w at or above the level of code c, so the thresholds are
# the levels of codes 1 to 15 and the residue w - y of a right code lies in [0, 1 LSB)
proc quantizer::thresholds {} {
    return [measure::code_level {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}]
}

proc quantizer::ideal_code {level} {
    set level [measure::number $level level]
    set code 0
    foreach threshold [thresholds] {
        if {$level >= $threshold} {
            incr code
        }
    }
    return $code
}

# distance of level inside the decision band of code, negative when outside it
proc quantizer::band_margin {code level} {
    set level [measure::number $level level]
    set y [lindex [measure::code_level [list $code]] 0]
    set margins {}
    if {$code > 0} {
        lappend margins [expr {$level - $y}]
    }
    if {$code < 15} {
        variable lsb
        lappend margins [expr {$y + $lsb - $level}]
    }
    return [tcl::mathfunc::min {*}$margins]
}

# conversions whose code is not the ideal one, and the smallest band margin
proc quantizer::judge {levels codes} {
    measure::vector $levels levels
    if {[llength $codes] != [llength $levels]} {
        fail "[llength $levels] levels but [llength $codes] codes"
    }
    set errors 0
    set worst Inf
    foreach level $levels code $codes {
        if {[ideal_code $level] != $code} {
            incr errors
        }
        set worst [expr {min($worst, [band_margin $code $level])}]
    }
    return [list $errors $worst]
}

# every code must be the ideal one for some level, and every threshold needs a level between
# an eighth and three eighths of an LSB on each side of it
proc quantizer::coverage {levels} {
    variable lsb
    measure::vector $levels levels
    set ideal [lmap level $levels {ideal_code $level}]
    for {set code 0} {$code <= 15} {incr code} {
        if {$code ni $ideal} {
            fail "no level falls in the band of code $code"
        }
    }
    foreach threshold [thresholds] {
        foreach side {-1 1} name {below above} {
            set found 0
            foreach level $levels {
                set distance [expr {$side * ($level - $threshold) / $lsb}]
                if {$distance >= 0.125 && $distance <= 0.375} {
                    set found 1
                }
            }
            if {!$found} {
                fail [format "no level a quarter LSB %s the threshold at %.1f mV" $name \
                    [expr {$threshold * 1e3}]]
            }
        }
    }
}

proc quantizer::column {data name} {
    if {![dict exists $data $name]} {
        fail "column $name is missing"
    }
    return [dict get $data $name]
}

# levels, codes and conversion times of the S phases after reset release: the level is the
# array input 5 ns before phs rises, the code the register 1 ns before phs falls
# The level is taken while the arrays still track, because the track switches kick outp
# through the source resistance as they open (11 mV at ss_cold 1 ns before phs).
proc quantizer::conversions {data vdig} {
    set t [column $data time]
    set phs [column $data v(phs)]
    set half [expr {$vdig / 2}]
    set release [measure::edge_times $t [column $data v(rst_n)] $half 1]
    if {[llength $release] != 1} {
        fail "expected one release of rst_n, found [llength $release]"
    }
    set times [measure::conversion_times $t $phs [column $data v(done)] $vdig [lindex $release 0]]

    set starts {}
    set ends {}
    set falls [measure::edge_times $t $phs $half 0]
    foreach rise [measure::edge_times $t $phs $half 1] {
        if {$rise < [lindex $release 0]} {
            continue
        }
        foreach fall $falls {
            if {$fall > $rise} {
                lappend starts [expr {$rise - 5e-9}]
                lappend ends [expr {$fall - 1e-9}]
                break
            }
        }
    }
    if {[llength $starts] != [llength $times]} {
        fail "[llength $starts] S phases but [llength $times] conversion times"
    }

    set outp [measure::sample $t [column $data v(outp)] $starts]
    set outn [measure::sample $t [column $data v(outn)] $starts]
    set levels [lmap p $outp n $outn {expr {$p - $n}}]
    set bits {}
    foreach name {y3 y2 y1 y0} {
        lappend bits [measure::sample $t [column $data v($name)] $ends]
    }
    return [list $levels [measure::codes $bits $vdig] $times]
}

proc quantizer::main {} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_VDIG} {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "$name is not set"
        }
    }
    set vdig [measure::positive $env(SIGNOFF_VDIG) SIGNOFF_VDIG]
    set data [measure::read_wrdata [file join $env(SIGNOFF_DIR) quantizer.txt]]
    lassign [conversions $data $vdig] levels codes times
    coverage $levels
    lassign [judge $levels $codes] errors worst

    foreach level $levels code $codes {
        set flag [expr {[ideal_code $level] == $code ? "" : "  wrong, ideal [ideal_code $level]"}]
        puts [format "# level %8.2f mV  code %2d%s" [expr {$level * 1e3}] $code $flag]
    }
    puts "conversions = [llength $levels]"
    puts "code_errors = $errors"
    puts [format "worst_margin_mv = %.2f" [expr {$worst * 1e3}]]
    puts [format "conversion_ns = %.3f" [expr {[tcl::mathfunc::max {*}$times] * 1e9}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {quantizer::main} message]} {
        puts stderr "quantizer_post: $message"
        exit 1
    }
}
