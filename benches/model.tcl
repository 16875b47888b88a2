set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]
source [file join $root tcl spectrum.tcl]
source [file join $root model extract.tcl]
source [file join $root model loop.tcl]

namespace eval model {
    # coherent record: 91 periods of 9.1 kHz in 32000 clocks at 3.2 MHz, 50 kHz band, Hann window
    variable record 32000
    variable settle 512
    variable periods 91
    variable band_bins 500
    variable dbfs -4
    # input shorted, trim held: long enough for a mean to 10 uV against mV offsets
    variable dc_clocks 4096
    variable dc_skip 64
}

# the noise estimate less the opamp noise frozen on the plates that leave the summing nodes
proc model::unfrozen {params path} {
    dict set params frozen_i_v 0
    dict set params frozen_s_v 0
    extract::write_params $params $path
    return $path
}

proc model::noiseless {params path} {
    dict set params noise_on 0
    extract::write_params $params $path
    return $path
}

# mean output with the input shorted and the trim at one code, noise off
proc model::shorted_mean {image params dir code} {
    variable dc_clocks
    variable dc_skip
    set codes [loop::run $image $params [file join $dir shorted_$code.txt] mode dc x 0 \
        cal_short 1 trim $code clocks $dc_clocks]
    return [loop::mean_level $codes $dc_skip]
}

# offset as a share of the trim's reach on the side that cancels it; low and high are the
# moves of the mean output from code 64 to codes 0 and 127
proc model::trim_range_pct {offset low high} {
    foreach value [list $offset $low $high] name {offset low high} {
        measure::number $value $name
    }
    if {!($low < 0 && $high > 0)} {
        measure::fail "the trim does not reach both sides of code 64 (code 0 moves [expr {$low * 1e3}] mV,\
            code 127 [expr {$high * 1e3}] mV)"
    }
    set reach [expr {$offset > 0 ? -$low : $high}]
    return [expr {abs($offset) / $reach * 100}]
}

proc model::main {} {
    global env
    variable record
    variable settle
    variable periods
    variable band_bins
    variable dbfs

    set dir [measure::setting SIGNOFF_DIR]
    set header [measure::setting SIGNOFF_HEADER]
    set netlist [measure::setting SIGNOFF_NETLIST]
    set temp [measure::number [measure::setting SIGNOFF_TEMP] SIGNOFF_TEMP]
    # the nominal run has no sample; its noise takes seed 1
    set seed [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne "" ? $env(SIGNOFF_SEED) : 1}]
    if {![string is entier -strict $seed]} {
        measure::fail "SIGNOFF_SEED must be an integer, got \"$seed\""
    }

    lassign [extract::parameters [file join $dir blocks] $header $netlist $temp $seed] params info
    dict for {name value} $info {
        measure::say $name $value
    }
    set noisy [file join $dir params.txt]
    extract::write_params $params $noisy
    set quiet [noiseless $params [file join $dir params_noiseless.txt]]
    set unfrozen [unfrozen $params [file join $dir params_unfrozen.txt]]
    set image [loop::build [file join $dir model]]

    # offset before trim and the trim's reach either side of code 64
    set offset [shorted_mean $image $quiet $dir 64]
    set low [expr {[shorted_mean $image $quiet $dir 0] - $offset}]
    set high [expr {[shorted_mean $image $quiet $dir 127] - $offset}]
    measure::say offset_before_mv [expr {abs($offset) * 1e3}]
    measure::say offset_before_signed_mv [expr {$offset * 1e3}]
    measure::say trim_low_mv [expr {$low * 1e3}]
    measure::say trim_high_mv [expr {$high * 1e3}]
    measure::say trim_range_pct [trim_range_pct $offset $low $high]

    # sndr with the noise estimate, without its frozen opamp noise and without any noise
    foreach {name params_file} [list sndr_db $noisy sndr_unfrozen_db $unfrozen sndr_noiseless_db $quiet] {
        set codes [loop::run $image $params_file [file join $dir $name.txt] mode sine \
            clocks $record settle $settle periods $periods dbfs $dbfs]
        if {[llength $codes] != $record} {
            measure::fail "the sine record holds [llength $codes] codes, $record expected"
        }
        measure::say $name [spectrum::hann_sndr_db [measure::code_level $codes] $periods $band_bins]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch model::main message]} {
        puts stderr "model: $message"
        exit 1
    }
}
