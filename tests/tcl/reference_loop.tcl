namespace eval reference_loop {
    variable span 0.66
}

proc reference_loop::level {code} {
    variable span
    return [expr {(2.0 * $code - 15) / 15 * $span}]
}

proc reference_loop::quantize {w} {
    set code 0
    for {set c 1} {$c <= 15} {incr c} {
        if {[level $c] < $w} {
            set code $c
        }
    }
    return $code
}

# The default r[-1] of -span/15 is the model's reset, in which the held array holds 0 at code 8.
proc reference_loop::run {inputs {w 0.0} {rprev -0.044}} {
    set codes {}
    foreach x $inputs {
        set code [quantize $w]
        set y [level $code]
        set r [expr {$w - $y}]
        set w [expr {$w + ($x - $y) + ($r - $rprev)}]
        set rprev $r
        lappend codes $code
    }
    return $codes
}
