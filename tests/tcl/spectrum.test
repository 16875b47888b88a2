package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tcl spectrum.tcl]

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# amplitude sin(2 pi bin n / count + phase) for n from 0 to count - 1
proc sine {count amplitude bin {phase 0.0}} {
    set step [expr {2 * acos(-1) * $bin / $count}]
    set result {}
    for {set n 0} {$n < $count} {incr n} {
        lappend result [expr {$amplitude * sin($step * $n + $phase)}]
    }
    return $result
}

proc add {args} {
    set result [lindex $args 0]
    foreach record [lrange $args 1 end] {
        set result [lmap a $result b $record {expr {$a + $b}}]
    }
    return $result
}

# uniform noise of the given rms from a 32-bit LCG, so every run sees the same sequence
proc lcg_noise {count rms seed} {
    set width [expr {sqrt(3.0) * $rms}]
    set state $seed
    set result {}
    for {set n 0} {$n < $count} {incr n} {
        set state [expr {(1664525 * $state + 1013904223) % 4294967296}]
        lappend result [expr {$width * (2.0 * $state / 4294967296 - 1)}]
    }
    return $result
}

# transform

# the DFT summed directly, as the reference for the transform
proc direct_dft {samples} {
    set count [llength $samples]
    set step [expr {-2 * acos(-1) / $count}]
    set real {}
    set imaginary {}
    for {set k 0} {$k < $count} {incr k} {
        set a 0.0
        set b 0.0
        set n 0
        foreach x $samples {
            set angle [expr {$step * (($k * $n) % $count)}]
            set a [expr {$a + $x * cos($angle)}]
            set b [expr {$b + $x * sin($angle)}]
            incr n
        }
        lappend real $a
        lappend imaginary $b
    }
    return [list $real $imaginary]
}

proc largest_difference {first second} {
    set largest 0.0
    foreach a $first b $second {
        set largest [expr {max($largest, abs($a - $b))}]
    }
    return $largest
}

test fft-1 {the transform agrees with a direct sum on lengths of mixed factors and of primes} -body {
    lmap count {2000 231 13 1} {
        set samples [lcg_noise $count 1.0 $count]
        lassign [spectrum::fft $samples [lrepeat $count 0.0]] real imaginary
        lassign [direct_dft $samples] direct_real direct_imaginary
        expr {max([largest_difference $real $direct_real], [largest_difference $imaginary $direct_imaginary]) < 1e-9}
    }
} -result {1 1 1 1}

test fft-2 {an impulse at n = 1 turns by one bin's angle a bin, and a constant lands in bin 0} -body {
    lassign [spectrum::fft {0 1 0 0 0} {0 0 0 0 0}] real imaginary
    lassign [spectrum::fft {2 2 2 2 2 2} {0 0 0 0 0 0}] flat_real flat_imaginary
    list [lmap a $real b $imaginary {format %.6f [expr {atan2($b, $a)}]}] \
        [format %.12f [lindex $flat_real 0]] \
        [expr {max([largest_difference [lrange $flat_real 1 end] {0 0 0 0 0}], [largest_difference $flat_imaginary {0 0 0 0 0 0}]) < 1e-12}]
} -result {{0.000000 -1.256637 -2.513274 2.513274 1.256637} 12.000000000000 1}

# bin powers

test bins-1 {coherent sines read A^2/2 in their bins and nothing beside them} -body {
    set samples [add [sine 64 0.3 5] [sine 64 1.7 13 1.0]]
    lassign [spectrum::bin_powers $samples {4 5 6 13}] below five above thirteen
    list [expr {abs($five / 0.045 - 1) < 1e-9}] [expr {abs($thirteen / 1.445 - 1) < 1e-9}] \
        [expr {$below < 1e-25 && $above < 1e-25}]
} -result {1 1 1}

test bins-2 {the power does not depend on the phase of the sine} -body {
    lmap phase {0.0 0.7 1.5707963267948966 3.0} {
        set power [lindex [spectrum::bin_powers [sine 50 0.25 3 $phase] 3] 0]
        expr {abs($power / 0.03125 - 1) < 1e-9}
    }
} -result {1 1 1 1}

test bins-3 {a bin outside the record or not an integer fails, and so do empty bins} -body {
    set samples [sine 16 1.0 1]
    list [catch {spectrum::bin_powers $samples {16}} high] $high \
        [catch {spectrum::bin_powers $samples {-1}} low] \
        [catch {spectrum::bin_powers $samples {2.5}} fraction] \
        [catch {spectrum::bin_powers $samples {}} none] $none
} -result {1 {bin "16" is not an integer from 0 to 15} 1 1 1 {bins must be a non-empty list of bin numbers}}

test bins-4 {a garbled or empty record fails} -body {
    list [catch {spectrum::bin_powers {0.1 abc 0.3} 1} garbled] $garbled \
        [catch {spectrum::bin_powers {} 1} empty] $empty
} -result {1 {samples[1] is not a finite number: "abc"} 1 {samples has 0 values, at least 1 are needed}}

# sndr on the 32000-clock record

test sndr-1 {0.3 in bin 91 and 0.003 in bin 200 read 40 dB} -body {
    set sndr [spectrum::sndr_db [add [sine 32000 0.3 91] [sine 32000 0.003 200]] 91 500]
    list [near $sndr 40.0 0.01] [format %.2f $sndr]
} -result {1 40.00}

test sndr-2 {the small tone in bin 700, outside the band, leaves no noise and fails} -body {
    spectrum::sndr_db [add [sine 32000 0.3 91] [sine 32000 0.003 700]] 91 500
} -returnCodes error -result {bins 1 to 500 hold no noise besides the tone, so the SNDR is not a figure}

# shorter coherent records

test sndr-3 {a tone in seeded white noise reads tone power over the band's share of the noise} -body {
    # 1999 of 2000 bins keep the spread of the noise sum near 0.1 dB
    set samples [add [sine 4000 0.3 91] [lcg_noise 4000 0.01 12345]]
    set expected [expr {10 * log10(0.045 / (1e-4 * 1999 / 2000.0))}]
    set sndr [spectrum::sndr_db $samples 91 1999]
    list [near $sndr $expected 0.3] [format %.2f $expected]
} -result {1 26.53}

test sndr-4 {a dc offset leaves the SNDR where it was} -body {
    set samples [add [sine 1000 0.3 9] [sine 1000 0.01 37 0.4]]
    set offset [lmap x $samples {expr {$x + 0.25}}]
    set clean [spectrum::sndr_db $samples 9 100]
    set shifted [spectrum::sndr_db $offset 9 100]
    list [near $clean $shifted 1e-6] [format %.3f $shifted]
} -result {1 29.542}

test sndr-5 {unequal tones read +X dB one way round and -X dB the other} -body {
    set large_first [add [sine 1000 0.3 5] [sine 1000 0.05 30]]
    set small_first [add [sine 1000 0.05 5] [sine 1000 0.3 30]]
    list [format %.3f [spectrum::sndr_db $large_first 5 100]] \
        [format %.3f [spectrum::sndr_db $small_first 5 100]]
} -result {15.563 -15.563}

test sndr-6 {the tone may sit at the band edge, with the band just below N/2} -body {
    set samples [add [sine 64 0.3 31] [sine 64 0.03 3]]
    format %.3f [spectrum::sndr_db $samples 31 31]
} -result 20.000

test sndr-7 {a square wave of codes 15 and 0 reads its fundamental over its odd harmonics} -body {
    # bin k of a 16-clock square wave has |X| = 2 / sin(pi k / 16) at odd k
    set levels [measure::code_level [concat [lrepeat 8 15] [lrepeat 8 0]]]
    set pi [expr {acos(-1)}]
    set harmonics 0.0
    foreach k {3 5 7} {
        set harmonics [expr {$harmonics + 1 / sin($pi * $k / 16) ** 2}]
    }
    set expected [expr {10 * log10(1 / sin($pi / 16) ** 2 / $harmonics)}]
    set sndr [spectrum::sndr_db $levels 1 7]
    list [near $sndr $expected 1e-9] [format %.3f $sndr]
} -result {1 6.617}

# faults

test sndr-8 {a garbled, non-finite or empty record fails} -body {
    set samples [sine 64 0.3 3]
    list [catch {spectrum::sndr_db [lreplace $samples 5 5 abc] 3 20} garbled] $garbled \
        [catch {spectrum::sndr_db [lreplace $samples 5 5 NaN] 3 20} nan] \
        [catch {spectrum::sndr_db {} 3 20} empty] $empty
} -result {1 {samples[5] is not a finite number: "abc"} 1 1 {samples has 0 values, at least 1 are needed}}

test sndr-9 {a tone bin at dc, beyond the band or not an integer fails} -body {
    set samples [add [sine 64 0.3 3] [sine 64 0.03 7]]
    list [catch {spectrum::sndr_db $samples 0 20} dc] $dc \
        [catch {spectrum::sndr_db $samples 21 20} beyond] $beyond \
        [catch {spectrum::sndr_db $samples 3.0 20} fraction]
} -result {1 {tone_bin "0" is not an integer from 1 to 20} 1 {tone_bin "21" is not an integer from 1 to 20} 1}

test sndr-10 {a band that reaches N/2 or is not a positive integer fails} -body {
    set samples [add [sine 64 0.3 3] [sine 64 0.03 7]]
    list [catch {spectrum::sndr_db $samples 3 32} half] $half \
        [catch {spectrum::sndr_db $samples 3 0} zero] \
        [catch {spectrum::sndr_db $samples 3 x} text]
} -result {1 {band_bins "32" is not an integer from 1 to 31, below half the 64-point record} 1 1}

test sndr-11 {a record without a tone in its tone bin fails} -body {
    list [catch {spectrum::sndr_db [lrepeat 64 0.25] 3 20} flat] $flat \
        [catch {spectrum::sndr_db [sine 64 0.3 5] 3 20} elsewhere] $elsewhere
} -result {1 {bin 3 holds no tone} 1 {bin 3 holds no tone}}

# hann window

test hann-1 {0.3 in bin 91 and 0.003 in bin 200 read 40 dB, with a large tone between bins far above the band} -body {
    set count 32000
    set record [add [sine $count 0.3 91] [sine $count 0.003 200] [sine $count 0.3 5000.5 0.4]]
    list [near [spectrum::hann_sndr_db $record 91 500] 40.0 0.01] \
        [expr {[spectrum::sndr_db $record 91 500] < 39.9}]
} -result {1 1}

test hann-2 {unequal tones read +X dB one way round and -X dB the other, and a dc offset does not count} -body {
    set count 4000
    set large [sine $count 0.2 50]
    set small [sine $count 0.04 120]
    set dc [lrepeat $count 0.25]
    set one [spectrum::hann_sndr_db [add $large $small $dc] 50 400]
    set other [spectrum::hann_sndr_db [add [sine $count 0.2 120] [sine $count 0.04 50]] 50 400]
    list [near $one [expr {20 * log10(5.0)}] 1e-6] [near $other [expr {-20 * log10(5.0)}] 1e-6]
} -result {1 1}

test hann-3 {a tone in seeded white noise reads tone power over the band's share of the noise} -body {
    set count 4000
    set record [add [sine $count 0.5 100] [lcg_noise $count 0.01 12345]]
    set expected [expr {10 * log10((0.5 * 0.5 / 2) / (0.01 * 0.01 * 1995 / 2000.0))}]
    near [spectrum::hann_sndr_db $record 100 1999] $expected 0.3
} -result 1

test hann-4 {a tone bin next to the dc bins or at the band edge, a garbled or empty record fails} -body {
    set record [sine 4000 0.5 100]
    list [catch {spectrum::hann_sndr_db $record 2 400}] [catch {spectrum::hann_sndr_db $record 400 400}] \
        [catch {spectrum::hann_sndr_db [lreplace $record 5 5 abc] 100 400}] \
        [catch {spectrum::hann_sndr_db {} 100 400}] [catch {spectrum::hann_sndr_db $record 100 2000}]
} -result {1 1 1 1 1}

cleanupTests
