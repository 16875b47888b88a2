source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval spectrum {
    # in-band noise below this share of the record's mean square (SNDR above 200 dB) is
    # rounding in the samples and the sums, so it is treated as no noise at all
    variable noise_floor 1e-20
}

# power of each listed bin k of the N-point DFT with a rectangular window, scaled as
# (2/N)^2 |X_k|^2 / 2 so that a sine of amplitude A coherent in bin k reads A^2/2; note that
# a dc level D reads 2 D^2 in bin 0 under the same scaling
proc spectrum::bin_powers {samples bins} {
    measure::vector $samples samples
    set count [llength $samples]
    if {[catch {llength $bins} length] || $length == 0} {
        measure::fail "bins must be a non-empty list of bin numbers"
    }
    foreach k $bins {
        if {![string is entier -strict $k] || $k < 0 || $k >= $count} {
            measure::fail "bin \"$k\" is not an integer from 0 to [expr {$count - 1}]"
        }
    }

    lassign [fft $samples [lrepeat $count 0.0]] real imaginary
    set scale [expr {2.0 / $count / $count}]
    return [lmap k $bins {
        expr {$scale * ([lindex $real $k] ** 2 + [lindex $imaginary $k] ** 2)}
    }]
}

# smallest prime factor of n
proc spectrum::factor {n} {
    for {set p 2} {$p * $p <= $n} {incr p} {
        if {$n % $p == 0} {
            return $p
        }
    }
    return $n
}

# DFT of a complex record, as lists of real and imaginary parts, by decimation in time over
# the prime factors of its length (32000 is 2^8 5^3); a prime length is summed directly
# Each twiddle comes from cos and sin of its own angle, never from a recursion, so that the
# rounding stays near one part in 1e15 of the largest bin: 0.5 V of dc under a clean tone
# leaves the band's bins empty, where a Goertzel recursion read about 170 dB.
proc spectrum::fft {real imaginary} {
    set n [llength $real]
    if {$n == 1} {
        return [list $real $imaginary]
    }
    set p [factor $n]
    set step [expr {-2 * acos(-1) / $n}]

    if {$p == $n} {
        set out_real {}
        set out_imaginary {}
        for {set k 0} {$k < $n} {incr k} {
            set sum_real 0.0
            set sum_imaginary 0.0
            set index 0
            foreach x $real y $imaginary {
                set angle [expr {$step * $index}]
                set c [expr {cos($angle)}]
                set s [expr {sin($angle)}]
                set sum_real [expr {$sum_real + $x * $c - $y * $s}]
                set sum_imaginary [expr {$sum_imaginary + $x * $s + $y * $c}]
                set index [expr {($index + $k) % $n}]
            }
            lappend out_real $sum_real
            lappend out_imaginary $sum_imaginary
        }
        return [list $out_real $out_imaginary]
    }

    # p interleaved sub-records of n/p points, each transformed
    set m [expr {$n / $p}]
    set parts {}
    for {set r 0} {$r < $p} {incr r} {
        set part_real {}
        set part_imaginary {}
        for {set i $r} {$i < $n} {incr i $p} {
            lappend part_real [lindex $real $i]
            lappend part_imaginary [lindex $imaginary $i]
        }
        lappend parts [fft $part_real $part_imaginary]
    }

    # X(k) = sum over r of W^(r k) Y_r(k mod m), with W = exp(-2 pi i / n)
    set cosines {}
    set sines {}
    for {set j 0} {$j < $n} {incr j} {
        lappend cosines [expr {cos($step * $j)}]
        lappend sines [expr {sin($step * $j)}]
    }
    set out_real [lrepeat $n 0.0]
    set out_imaginary [lrepeat $n 0.0]
    for {set r 0} {$r < $p} {incr r} {
        lassign [lindex $parts $r] part_real part_imaginary
        for {set k 0} {$k < $n} {incr k} {
            set j [expr {($r * $k) % $n}]
            set c [lindex $cosines $j]
            set s [lindex $sines $j]
            set x [lindex $part_real [expr {$k % $m}]]
            set y [lindex $part_imaginary [expr {$k % $m}]]
            lset out_real $k [expr {[lindex $out_real $k] + $x * $c - $y * $s}]
            lset out_imaginary $k [expr {[lindex $out_imaginary $k] + $x * $s + $y * $c}]
        }
    }
    return [list $out_real $out_imaginary]
}

# a record, a band of lowest_band or more bins below half its length, and a tone bin from
# lowest_tone to highest_tone
proc spectrum::check_bins {samples tone_bin band_bins lowest_band lowest_tone highest_tone} {
    measure::vector $samples samples
    set count [llength $samples]
    if {![string is entier -strict $band_bins] || $band_bins < $lowest_band || 2 * $band_bins >= $count} {
        measure::fail "band_bins \"$band_bins\" is not an integer from $lowest_band to [expr {($count - 1) / 2}],\
            below half the $count-point record"
    }
    if {![string is entier -strict $tone_bin] || $tone_bin < $lowest_tone || $tone_bin > $highest_tone} {
        measure::fail "tone_bin \"$tone_bin\" is not an integer from $lowest_tone to $highest_tone"
    }
}

# 10 log10 of the power in tone_bin over the sum of the other bins from 1 to band_bins
proc spectrum::sndr_db {samples tone_bin band_bins} {
    check_bins $samples $tone_bin $band_bins 1 1 $band_bins

    set bins {}
    for {set k 1} {$k <= $band_bins} {incr k} {
        lappend bins $k
    }
    set powers [bin_powers $samples $bins]
    set tone [lindex $powers [expr {$tone_bin - 1}]]

    # sum the other bins on their own, because the total less the tone loses a small noise
    # to rounding
    set others [lreplace $powers [expr {$tone_bin - 1}] [expr {$tone_bin - 1}]]
    set noise [tcl::mathop::+ 0.0 {*}$others]

    return [ratio_db $samples $tone $noise "bin $tone_bin holds" "bins 1 to $band_bins hold"]
}

# tone over noise in dB, failing where either lies below the rounding of the record's mean
# square; the two texts name the bins of each in a failure
proc spectrum::ratio_db {samples tone noise tone_bins noise_bins} {
    variable noise_floor
    set square [tcl::mathop::+ 0.0 {*}[lmap x $samples {expr {$x * $x}}]]
    set floor [expr {$noise_floor * $square / [llength $samples]}]
    if {$tone <= $floor} {
        measure::fail "$tone_bins no tone"
    }
    if {$noise <= $floor} {
        measure::fail "$noise_bins no noise besides the tone, so the SNDR is not a figure"
    }
    return [expr {10 * log10($tone / $noise)}]
}

# SNDR of a coherent record under a Hann window: the tone is the sum of bins tone_bin - 1 to
# tone_bin + 1, the noise the other bins from 2 to band_bins
# A rectangular window leaks the shaped noise above the band into it through sidelobes that
# fall only as 1/f: an ideal loop's 32000-clock record read 83.0 dB at -4 dBFS and 69.6 dB at
# -3.9 dBFS. Hann sidelobes fall as 1/f^3. Both windows scale a coherent tone and white noise
# alike over the bins summed, so the ratio needs no correction. Bins 0 and 1 hold the dc.
proc spectrum::hann_sndr_db {samples tone_bin band_bins} {
    check_bins $samples $tone_bin $band_bins 4 3 [expr {$band_bins - 1}]
    set count [llength $samples]

    set step [expr {2 * acos(-1) / $count}]
    set index 0
    set windowed [lmap x $samples {
        set y [expr {$x * 0.5 * (1 - cos($step * $index))}]
        incr index
        set y
    }]
    set bins {}
    for {set k 2} {$k <= $band_bins} {incr k} {
        lappend bins $k
    }
    set tone 0.0
    set noise 0.0
    foreach k $bins power [bin_powers $windowed $bins] {
        if {abs($k - $tone_bin) <= 1} {
            set tone [expr {$tone + $power}]
        } else {
            set noise [expr {$noise + $power}]
        }
    }

    return [ratio_db $windowed $tone $noise "bins [expr {$tone_bin - 1}] to [expr {$tone_bin + 1}] hold" \
        "bins 2 to $band_bins hold"]
}
