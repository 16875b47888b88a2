# Deck assembly for runs through the Newton-limiting shim (a simulator aid, not part
# of the IP). It writes, outside signoff, the run folder that a signoff sim run of the
# same bench and corner holds: the kit's corner libraries, the project's [spice]
# options, the corner's temperature and supplies, the cells and the bench deck. The
# header follows the one signoff writes at the top of its run.sp; the tests compare
# it with two such headers kept in tests/fixtures. The figures of a run are then held to
# the [[spec]] rows, with signoff/pending read for the rows that may stay open.

namespace eval deck {}

# Split one TOML line at its first '#' outside a string.
proc deck::strip_comment {line} {
    set quoted 0
    set n [string length $line]
    for {set i 0} {$i < $n} {incr i} {
        set c [string index $line $i]
        if {$c eq "\\" && $quoted} {
            incr i
        } elseif {$c eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$c eq "#" && !$quoted} {
            return [string range $line 0 [expr {$i - 1}]]
        }
    }
    if {$quoted} {
        error "unterminated string in TOML line: $line"
    }
    return $line
}

# Scan text outside strings: the open brackets and braces minus closed ones at its end, and
# the positions of the commas at depth zero.
proc deck::outside_strings {text} {
    set quoted 0
    set d 0
    set commas {}
    set n [string length $text]
    for {set i 0} {$i < $n} {incr i} {
        set c [string index $text $i]
        if {$quoted} {
            if {$c eq "\\"} {
                incr i
            } elseif {$c eq "\""} {
                set quoted 0
            }
        } elseif {$c eq "\""} {
            set quoted 1
        } elseif {$c in {[ \{}} {
            incr d
        } elseif {$c in {] \}}} {
            incr d -1
        } elseif {$c eq "," && $d == 0} {
            lappend commas $i
        }
    }
    return [list $d $commas]
}

proc deck::depth {text} {
    return [lindex [outside_strings $text] 0]
}

# Parse one TOML value: a string, a number, a boolean, an array or an inline table.
proc deck::value {text} {
    set text [string trim $text]
    if {$text eq ""} {
        error "empty TOML value"
    }
    set first [string index $text 0]
    if {$first eq "\""} {
        if {[string index $text end] ne "\"" || [string length $text] < 2} {
            error "unterminated TOML string: $text"
        }
        return [subst -nocommands -novariables [string range $text 1 end-1]]
    }
    if {$first eq "\["} {
        if {[string index $text end] ne "\]"} {
            error "unterminated TOML array: $text"
        }
        set items {}
        foreach item [split_top [string range $text 1 end-1]] {
            lappend items [value $item]
        }
        return $items
    }
    if {$first eq "\{"} {
        if {[string index $text end] ne "\}"} {
            error "unterminated TOML inline table: $text"
        }
        set table [dict create]
        foreach pair [split_top [string range $text 1 end-1]] {
            set eq [string first = $pair]
            if {$eq < 0} {
                error "TOML inline table entry without '=': $pair"
            }
            dict set table [string trim [string range $pair 0 [expr {$eq - 1}]]] \
                [value [string range $pair [expr {$eq + 1}] end]]
        }
        return $table
    }
    if {$text in {true false}} {
        return $text
    }
    if {[string is double -strict $text]} {
        return $text
    }
    error "unreadable TOML value: $text"
}

# Split the inside of an array or inline table at top-level commas.
proc deck::split_top {text} {
    set out {}
    set start 0
    foreach i [lindex [outside_strings $text] 1] {
        lappend out [string range $text $start [expr {$i - 1}]]
        set start [expr {$i + 1}]
    }
    lappend out [string range $text $start end]
    set parts {}
    foreach p $out {
        if {[string trim $p] ne ""} {
            lappend parts [string trim $p]
        }
    }
    return $parts
}

# Read TOML text into a list of {section dict} pairs, in order. A [[name]] array entry
# is a section named name; the top of the file is the section "".
proc deck::toml_sections {text} {
    set sections {}
    set name ""
    set table [dict create]
    set pending ""
    set lineno 0
    foreach raw [split $text \n] {
        incr lineno
        set line [strip_comment $raw]
        if {$pending ne ""} {
            append pending " " $line
            if {[depth $pending] > 0} {
                continue
            }
            set line $pending
            set pending ""
        } elseif {[string trim $line] eq ""} {
            continue
        }
        set line [string trim $line]
        if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]$} $line -> next]
                || [regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]$} $line -> next]} {
            lappend sections $name $table
            set name $next
            set table [dict create]
            continue
        }
        set eq [string first = $line]
        if {$eq < 0} {
            error "unparsed TOML line $lineno: $raw"
        }
        if {[depth $line] > 0} {
            set pending $line
            continue
        }
        set key [string trim [string range $line 0 [expr {$eq - 1}]]]
        if {![regexp {^[A-Za-z0-9_-]+$} $key]} {
            error "unparsed TOML key on line $lineno: $raw"
        }
        dict set table $key [value [string range $line [expr {$eq + 1}] end]]
    }
    if {$pending ne ""} {
        error "unterminated TOML array or table at the end"
    }
    lappend sections $name $table
    return $sections
}

# The entries of one section name, as a list of dicts.
proc deck::entries {sections name} {
    set out {}
    foreach {section table} $sections {
        if {$section eq $name} {
            lappend out $table
        }
    }
    return $out
}

# The one entry of section name whose key "name" is value.
proc deck::named {sections section value} {
    set found {}
    foreach table [entries $sections $section] {
        if {[dict exists $table name] && [dict get $table name] eq $value} {
            lappend found $table
        }
    }
    if {[llength $found] != 1} {
        error "expected one \[\[$section\]\] named '$value', found [llength $found]"
    }
    return [lindex $found 0]
}

# a key of one cell as signoff reads it: the cell's own [[cell]] value, "" included, else
# the [library] default, else ""
proc deck::cell_value {sections cell key} {
    set libraries [entries $sections library]
    if {[llength $libraries] != 1} {
        error "expected one \[library\], found [llength $libraries]"
    }
    set own {}
    foreach table [entries $sections cell] {
        if {![dict exists $table name]} {
            error "a \[\[cell\]\] entry lacks 'name'"
        }
        if {[dict get $table name] eq $cell} {
            lappend own $table
        }
    }
    if {[llength $own] > 1} {
        error "[llength $own] \[\[cell\]\] entries named '$cell'"
    }
    foreach table [concat $own $libraries] {
        if {[dict exists $table $key]} {
            return [dict get $table $key]
        }
    }
    return ""
}

proc deck::cells {sections} {
    set library [lindex [entries $sections library] 0]
    if {![dict exists $library cells]} {
        error "\[library\] lists no cells"
    }
    return [dict get $library cells]
}

proc deck::extracted_path {cell} {
    return build/extracted/$cell.spice
}

# the netlist that signoff simulates for a cell, and 1 when it is the one extracted from
# the cell's layout
proc deck::cell_netlist {sections cell root} {
    if {[cell_value $sections $cell layout] ne ""} {
        set path [file join $root [extracted_path $cell]]
        if {![file exists $path]} {
            error "missing extracted netlist $path, run make [extracted_path $cell] to extract it"
        }
        return [list $path 1]
    }
    set schematic [cell_value $sections $cell schematic]
    if {$schematic eq ""} {
        error "no schematic for $cell"
    }
    set path [file join $root [string map [list "{cell}" $cell] $schematic]]
    if {![file exists $path]} {
        error "missing schematic $path"
    }
    return [list $path 0]
}

proc deck::read_file {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# The header lines of a run at one corner, as signoff writes them: the kit's corner
# libraries, the [spice] options with the seed, the temperature and the supplies.
proc deck::header {corner models options seed} {
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            error "corner lacks '$key'"
        }
    }
    set process [dict get $corner process]
    if {$process ni {tt ss ff sf fs}} {
        error "unknown process corner '$process'"
    }
    set comment "* run at $process, [dict get $corner vdd] V, [dict get $corner temp] C"
    set res typ
    set cap typ
    set hbt typ
    foreach key {res cap hbt} {
        if {[dict exists $corner $key]} {
            set $key [dict get $corner $key]
            if {[set $key] ni {typ wcs bcs}} {
                error "unknown $key corner '[set $key]'"
            }
            append comment ", $key [set $key]"
        }
    }
    set lines [list $comment]
    lappend lines ".lib $models/cornerMOSlv.lib mos_$process"
    lappend lines ".lib $models/cornerMOShv.lib mos_$process"
    lappend lines ".lib $models/cornerRES.lib res_$res"
    lappend lines ".lib $models/cornerCAP.lib cap_$cap"
    lappend lines ".lib $models/cornerHBT.lib hbt_$hbt"
    # cornerDIO.lib has tt, ss and ff only, so the crossed mos corners take the typical diodes
    set diodes [expr {$process in {sf fs} ? "tt" : $process}]
    lappend lines ".lib $models/cornerDIO.lib dio_$diodes"
    lappend lines ".include $models/sg13g2_bondpad.lib"
    set option ".option seed=$seed"
    if {$options ne ""} {
        append option " $options"
    }
    lappend lines $option
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".param vdd=[dict get $corner vdd]"
    if {[dict exists $corner params]} {
        dict for {k v} [dict get $corner params] {
            lappend lines ".param $k=$v"
        }
    }
    return $lines
}

# The .spiceinit of a run through the shim: the kit's OSDI objects with the shim in
# place of psp103.osdi.
proc deck::spiceinit {osdi_dir shim root} {
    set lines {
        {set num_threads=1}
        {set ng_nomodcheck}
        {set norefvalue}
        {set numdgt=10}
    }
    lappend lines "osdi $osdi_dir/mosvar.osdi"
    # no shim: the kit's own psp103, as signoff loads it
    lappend lines [expr {$shim eq "" ? "osdi $osdi_dir/psp103.osdi" : "osdi $shim"}]
    lappend lines "osdi $osdi_dir/psp103_nqs.osdi"
    lappend lines "osdi $osdi_dir/r3_cmc.osdi"
    lappend lines "setcs sourcepath = ( \$sourcepath '$root' )"
    return $lines
}

# Figures printed as 'name = number' in a run log or a post script's output, the last
# value under each name.
proc deck::figures {text} {
    set out [dict create]
    dict for {name list} [figure_values $text] {
        dict set out $name [lindex $list end]
    }
    return $out
}

# Counts from the shim's report; every key must be there.
proc deck::shim_report {text} {
    set want {limshim_evaluations limshim_clamped_evaluations limshim_nan_inputs
        limshim_accepted_clamped limshim_lowest_iterate_v limshim_highest_iterate_v}
    set got [figures $text]
    foreach key $want {
        if {![dict exists $got $key]} {
            error "the shim's report lacks $key"
        }
    }
    return $got
}

# The simulator stopped early or failed, as its log shows. A record cut short in any
# other way fails in the bench's post script, which counts the clocks it needs.
proc deck::log_failure {text} {
    foreach pattern {
        {Timestep too small}
        {doAnalyses:}
        {simulation\(s\) aborted}
        {Error: }
        {failed!}
    } {
        if {[regexp -line -- ".*$pattern.*" $text line]} {
            return [string trim $line]
        }
    }
    return ""
}

# Every value printed as 'name = number', in order, under its name.
proc deck::figure_values {text} {
    set out [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} \
                $line -> name number]} {
            dict lappend out $name $number
        }
    }
    return $out
}

# The corner called name: from the locked corners if it is there, else from the crossed
# ones. Returns the corner and 1 when it is a crossed one.
proc deck::find_corner {locked crossed name} {
    foreach sections [list $locked $crossed] flag {0 1} {
        set found {}
        foreach table [entries $sections corner] {
            if {[dict exists $table name] && [dict get $table name] eq $name} {
                lappend found $table
            }
        }
        if {[llength $found] > 1} {
            error "[llength $found] corners named '$name'"
        }
        if {[llength $found] == 1} {
            return [list [lindex $found 0] $flag]
        }
    }
    error "no corner named '$name', locked or crossed"
}

# The [[spec]] rows of the sections, each checked for the keys that judging reads.
proc deck::spec_rows {sections} {
    set rows {}
    set names {}
    foreach row [entries $sections spec] {
        foreach key {name figure} {
            if {![dict exists $row $key]} {
                error "a \[\[spec\]\] row lacks '$key': $row"
            }
        }
        set name [dict get $row name]
        if {$name in $names} {
            error "two \[\[spec\]\] rows named '$name'"
        }
        lappend names $name
        if {![regexp {^[^.\s]+\.[^.\s]+$} [dict get $row figure]]} {
            error "row $name: figure '[dict get $row figure]' is not BENCH.NAME"
        }
        foreach key {min max} {
            if {[dict exists $row $key] && ![string is double -strict [dict get $row $key]]} {
                error "row $name: $key '[dict get $row $key]' is not a number"
            }
        }
        if {[dict exists $row stretch] && [dict get $row stretch] ni {true false}} {
            error "row $name: stretch '[dict get $row stretch]' is not true or false"
        }
        if {[dict exists $row corners]} {
            set corners [dict get $row corners]
            if {[catch {llength $corners}] || [llength $corners] == 0} {
                error "row $name: corners is not a list of names"
            }
            foreach corner $corners {
                if {![regexp {^[A-Za-z0-9_]+$} $corner]} {
                    error "row $name: corner '$corner' is not a name"
                }
            }
        }
        lappend rows $row
    }
    return $rows
}

# Lines 'KEY  REASON' of a pending list, as a flat key and reason list.
proc deck::pending_lines {text} {
    set out {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*?)\s*$} $line -> key reason]} {
            error "unreadable pending line $lineno: $line"
        }
        set parts [split $key :]
        if {[llength $parts] > 3 || ([llength $parts] > 1 && "" in $parts)} {
            error "unreadable pending key on line $lineno: $key"
        }
        lappend out $key $reason
    }
    return $out
}

# The reason that the pending list gives for spec row `row` of configuration `config`, or
# "" when no line holds it. A 'tool:' reason is returned ahead of any other, so that a row
# which stands in the list only because signoff cannot simulate it is never excused here.
proc deck::pending_reason {pending config row} {
    set found ""
    foreach {key reason} $pending {
        set parts [split $key :]
        if {[llength $parts] < 2} {
            continue
        }
        lassign $parts name check item
        if {$check ne "spec" || ![string match $name $config]} {
            continue
        }
        if {[llength $parts] == 3 && ![string match $item $row]} {
            continue
        }
        if {[string match tool:* $reason]} {
            return $reason
        }
        if {$found eq ""} {
            set found $reason
        }
    }
    return $found
}

proc deck::limit_text {row} {
    set low [expr {[dict exists $row min] ? [dict get $row min] : ""}]
    set high [expr {[dict exists $row max] ? [dict get $row max] : ""}]
    if {$low ne "" && $high ne ""} {
        return "$low to $high"
    } elseif {$low ne ""} {
        return "at least $low"
    } elseif {$high ne ""} {
        return "at most $high"
    }
    return "none"
}

# Judge the rows that apply to one bench at one corner. values maps BENCH.NAME to every
# value printed under it; a min is held against the lowest and a max against the highest.
# At a crossed corner only the rows without a corners list apply. Returns one dict a row
# (name figure value limit verdict), with verdict met, reported, stretch, MISSED or
# "listed miss (pending)".
proc deck::judge {rows bench values corner crossed pending config} {
    set out {}
    foreach row $rows {
        set figure [dict get $row figure]
        if {[lindex [split $figure .] 0] ne $bench} {
            continue
        }
        if {[dict exists $row corners] && ($crossed || $corner ni [dict get $row corners])} {
            continue
        }
        set name [dict get $row name]
        set has_min [dict exists $row min]
        set has_max [dict exists $row max]
        if {[dict exists $values $figure] && [llength [dict get $values $figure]] > 0} {
            set list [dict get $values $figure]
            set low [lindex $list 0]
            set high $low
            foreach v $list {
                if {$v < $low} {
                    set low $v
                }
                if {$v > $high} {
                    set high $v
                }
            }
            set met [expr {!($has_min && $low < [dict get $row min])
                && !($has_max && $high > [dict get $row max])}]
            if {$has_min && !$has_max} {
                set value $low
            } elseif {$has_max && !$has_min} {
                set value $high
            } elseif {$low == $high} {
                set value $low
            } else {
                set value "$low to $high"
            }
        } else {
            set met 0
            set value missing
        }
        if {[dict exists $row stretch] && [dict get $row stretch]} {
            set verdict stretch
        } elseif {$met} {
            set verdict [expr {$has_min || $has_max ? "met" : "reported"}]
        } else {
            set reason [pending_reason $pending $config $name]
            if {$reason ne "" && ![string match tool:* $reason]} {
                set verdict "listed miss (pending)"
            } else {
                set verdict MISSED
            }
        }
        lappend out [dict create name $name figure $figure value $value \
            limit [limit_text $row] verdict $verdict]
    }
    return $out
}
