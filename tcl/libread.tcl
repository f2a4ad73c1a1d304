# Kit Liberty reader

# The reader tokenizes a whole Liberty file with one regular expression and
# builds a tree of the groups that matter for pad pin capacitance. Every other
# group (timing, power, tables) is skipped by brace matching on the token list,
# so a 5,000-line pad file is read in a fraction of a second.

namespace eval orcap::libread {
    variable token_pattern {/\*(?:[^*]|\*+[^*/])*(?:\*+/)?|"(?:[^"\\\n]|\\\r?\n|\\.)*"|[{}();:,]|\\[ \t]*\r?\n|(?:[^\s{}();:,"\\/]|/(?!\*))+|\S}

    # groups kept below each context
    variable kept_groups {
        library {operating_conditions input_voltage output_voltage type cell}
        cell {pin bus pg_pin type}
        bus {pin}
    }

    variable thresholds {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library
    }
    variable unit_names {
        time_unit voltage_unit current_unit leakage_power_unit
        pulling_resistance_unit resistance_unit
    }
    variable pin_keys {
        direction function three_state related_power_pin related_ground_pin
        is_pad signal_voltage_type input_voltage output_voltage
        capacitance rise_capacitance fall_capacitance
    }
    variable numeric_pin_keys {capacitance rise_capacitance fall_capacitance}

    # parser state
    variable path ""
    variable text ""
    variable tokens {}
    variable spans {}
    variable cursor 0
    variable wanted_cell ""
}

# Kit file names

proc orcap::libread::kit_corners {libdir cell} {
    if {![file isdirectory $libdir]} {
        error "orcap: kit Liberty folder $libdir does not exist"
    }
    set corners {}
    foreach file [lsort [glob -nocomplain -directory $libdir -tails -- "${cell}_*.lib"]] {
        set rest [string range $file [string length $cell] end-4]
        if {![regexp {^_(tt|ss|ff)(?:_(tt|ss|ff))?_(n?)([0-9]+)C((?:_[0-9]+v[0-9]+)+)(?:_([A-Za-z]\w*))?$} \
                $rest -> first second sign degrees volts suffix]} {
            continue
        }
        set process [normal_process [expr {$second eq "" ? $first : "${first}_$second"}]]
        set temperature [scan $degrees %d]
        if {$sign eq "n"} {
            set temperature [expr {-$temperature}]
        }
        set voltages [lmap volt [lrange [split $volts _] 1 end] {string map {v .} $volt}]
        lappend corners [dict create file [file join $libdir $file] process $process \
            temperature $temperature voltages $voltages suffix $suffix]
    }
    if {[llength $corners] == 0} {
        error "orcap: no kit Liberty for cell $cell in $libdir"
    }
    return $corners
}

# A pair with equal halves (tt_tt) is the same corner as the single form (tt).
proc orcap::libread::normal_process {process} {
    if {[regexp {^([a-z]+)_([a-z]+)$} $process -> first second] && $first eq $second} {
        return $first
    }
    return $process
}

proc orcap::libread::find_kit_liberty {libdir cell process temperature voltages} {
    if {![string is double -strict $temperature]} {
        error "orcap: temperature \"$temperature\" is not a number"
    }
    foreach volt $voltages {
        if {![string is double -strict $volt]} {
            error "orcap: voltage \"$volt\" is not a number"
        }
    }
    set process [normal_process $process]

    set best ""
    set best_distance ""
    set best_temperature ""
    foreach corner [kit_corners $libdir $cell] {
        if {[dict get $corner suffix] ne "" || $process ne [dict get $corner process]} {
            continue
        }
        if {[llength $voltages] != [llength [dict get $corner voltages]]} {
            continue
        }
        set same 1
        foreach wanted $voltages given [dict get $corner voltages] {
            if {abs($wanted - $given) > 1e-9} {
                set same 0
                break
            }
        }
        if {!$same} {
            continue
        }
        set given [dict get $corner temperature]
        set distance [expr {abs($temperature - $given)}]
        if {$best eq "" || $distance < $best_distance
                || ($distance == $best_distance && $given < $best_temperature)} {
            set best [dict get $corner file]
            set best_distance $distance
            set best_temperature $given
        }
    }
    if {$best eq ""} {
        error "orcap: missing Liberty corner for cell $cell: no kit file at process $process with voltages {$voltages} in $libdir"
    }
    return $best
}

proc orcap::libread::temperature_span {libdir cell} {
    set temperatures [lmap corner [kit_corners $libdir $cell] {dict get $corner temperature}]
    return [list [tcl::mathfunc::min {*}$temperatures] [tcl::mathfunc::max {*}$temperatures]]
}

# Tokenizer and parser

proc orcap::libread::parse {file {cell ""}} {
    variable token_pattern
    variable path $file
    variable text
    variable tokens
    variable spans
    variable cursor 0
    variable wanted_cell $cell

    if {![file isfile $file] || ![file readable $file]} {
        error "orcap: Liberty $file is missing or unreadable"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel

    # Comments and backslash line joins are dropped after tokenizing, not before,
    # so that spans still point into the original text for line numbers.
    set all [regexp -all -inline -indices $token_pattern $text]
    set words [lmap span $all {string range $text {*}$span}]
    set keep [lsearch -all -not -regexp $words {^/\*.*\*/$|^\\\s}]
    set tokens [lmap index $keep {lindex $words $index}]
    set spans [lmap index $keep {lindex $all $index}]

    # library group
    if {[lindex $tokens 0] ne "library" || [lindex $tokens 1] ne "("} {
        fail 0 "file does not start with a library group"
    }
    set cursor 1
    set arguments [arguments library]
    if {[lindex $tokens $cursor] ne "\{"} {
        fail $cursor "expected \"\{\" after library ([join $arguments ,])"
    }
    set open $cursor
    incr cursor
    set body [statements library]
    close_group $open library
    if {$cursor < [llength $tokens]} {
        fail $cursor "unexpected \"[lindex $tokens $cursor]\" after the library group"
    }
    set text ""
    set tokens {}
    set spans {}
    return [list group library $arguments $body]
}

proc orcap::libread::fail {index message} {
    variable path
    variable text
    variable spans
    if {$index >= [llength $spans]} {
        set index end
    }
    set start [lindex $spans $index 0]
    if {$start eq ""} {
        error "orcap: $path: $message"
    }
    set line [expr {[regexp -all {\n} [string range $text 0 $start]] + 1}]
    error "orcap: $path line $line: $message"
}

proc orcap::libread::unquote {word} {
    if {[string length $word] >= 2 && [string index $word 0] eq "\"" && [string index $word end] eq "\""} {
        return [string range $word 1 end-1]
    }
    return $word
}

proc orcap::libread::is_word {token} {
    expr {$token ni {"\{" "\}" ( ) ; : , "\"" "\\"}}
}

# True when a line break (other than a backslash join) separates two tokens.
proc orcap::libread::line_break {before after} {
    variable text
    variable spans
    set gap [string range $text [expr {[lindex $spans $before 1] + 1}] [expr {[lindex $spans $after 0] - 1}]]
    regsub -all {\\[ \t]*\r?\n} $gap "" gap
    expr {[string first "\n" $gap] >= 0}
}

proc orcap::libread::source_text {first last} {
    variable text
    variable spans
    string range $text [lindex $spans $first 0] [lindex $spans $last 1]
}

# Parse "( a, b, ... )" with the cursor on the opening parenthesis.
proc orcap::libread::arguments {name} {
    variable tokens
    variable cursor
    set open $cursor
    incr cursor
    set arguments {}
    set first $cursor
    set count [llength $tokens]
    while 1 {
        if {$cursor >= $count} {
            fail $open "unbalanced parentheses after $name"
        }
        set token [lindex $tokens $cursor]
        if {$token eq "," || $token eq ")"} {
            if {$cursor == $first} {
                if {$token eq ")" && [llength $arguments] == 0} {
                    incr cursor
                    return {}
                }
                fail $cursor "empty argument in $name (...)"
            }
            lappend arguments [unquote [source_text $first [expr {$cursor - 1}]]]
            incr cursor
            if {$token eq ")"} {
                return $arguments
            }
            set first $cursor
        } elseif {![is_word $token]} {
            if {$token eq "\""} {
                fail $cursor "unbalanced quote in $name (...)"
            }
            if {$token eq "("} {
                fail $open "unbalanced parentheses after $name"
            }
            fail $cursor "unexpected \"$token\" in $name (...)"
        } else {
            incr cursor
        }
    }
}

# Parse statements up to the closing brace of the current group.
proc orcap::libread::statements {context} {
    variable tokens
    variable cursor
    variable kept_groups
    variable wanted_cell

    set kept {}
    if {[dict exists $kept_groups $context]} {
        set kept [dict get $kept_groups $context]
    }
    set nodes {}
    set count [llength $tokens]
    while {$cursor < $count} {
        set token [lindex $tokens $cursor]
        if {$token eq "\}"} {
            return $nodes
        }
        if {$token eq ";"} {
            incr cursor
            continue
        }
        if {$token eq "\""} {
            fail $cursor "unbalanced quote"
        }
        if {[string match {/\**} $token]} {
            fail $cursor "unterminated comment"
        }
        if {![is_word $token]} {
            fail $cursor "unexpected \"$token\""
        }
        set name $token
        set start $cursor
        incr cursor
        set next [lindex $tokens $cursor]

        if {$next eq ":"} {
            incr cursor
            lappend nodes [list attribute $name [simple_value $name $start]]
        } elseif {$next eq "("} {
            set arguments [arguments $name]
            set after [lindex $tokens $cursor]
            if {$after eq "\{"} {
                set open $cursor
                incr cursor
                if {$name in $kept && ($name ne "cell" || [lindex $arguments 0] eq $wanted_cell)} {
                    set body [statements $name]
                    close_group $open $name
                    lappend nodes [list group $name $arguments $body]
                } else {
                    skip_group $open $name
                }
            } elseif {$after eq ";"} {
                incr cursor
                lappend nodes [list complex $name $arguments]
            } elseif {$cursor >= $count || $after eq "\}" || [line_break [expr {$cursor - 1}] $cursor]} {
                lappend nodes [list complex $name $arguments]
            } else {
                fail $cursor "expected \";\" or \"\{\" after $name (...)"
            }
        } else {
            fail $start "statement $name is neither \"$name : value ;\" nor \"$name (...)\""
        }
    }
    return $nodes
}

# The value ends at ";", at a closing brace or at a line break, because some
# kit files leave out the semicolon on the last attribute of a line.
proc orcap::libread::simple_value {name start} {
    variable tokens
    variable cursor
    set count [llength $tokens]
    set first $cursor
    while {$cursor < $count} {
        set token [lindex $tokens $cursor]
        if {$token eq ";" || $token eq "\}"} {
            break
        }
        if {$cursor > $first && [line_break [expr {$cursor - 1}] $cursor]} {
            break
        }
        if {$token eq "\""} {
            fail $cursor "unbalanced quote in the value of $name"
        }
        if {$token in {"\{" : "\\"}} {
            fail $cursor "unexpected \"$token\" in the value of $name (missing \";\"?)"
        }
        incr cursor
    }
    if {$cursor == $first} {
        fail $start "attribute $name has no value"
    }
    set value [unquote [source_text $first [expr {$cursor - 1}]]]
    if {[lindex $tokens $cursor] eq ";"} {
        incr cursor
    }
    return $value
}

proc orcap::libread::close_group {open name} {
    variable tokens
    variable cursor
    if {$cursor >= [llength $tokens]} {
        fail $open "unbalanced braces, group $name is never closed"
    }
    incr cursor
}

proc orcap::libread::skip_group {open name} {
    variable tokens
    variable cursor
    set depth 1
    set next_open -1
    while {$depth > 0} {
        set next_close [lsearch -exact -start $cursor $tokens "\}"]
        if {$next_close < 0} {
            fail $open "unbalanced braces, group $name is never closed"
        }
        if {$next_open >= 0 && $next_open < $cursor} {
            set next_open -1
        }
        if {$next_open < 0} {
            set next_open [lsearch -exact -start $cursor $tokens "\{"]
            if {$next_open < 0} {
                set next_open [llength $tokens]
            }
        }
        if {$next_open < $next_close} {
            incr depth
            set cursor [expr {$next_open + 1}]
        } else {
            incr depth -1
            set cursor [expr {$next_close + 1}]
        }
    }
}

# Tree access

proc orcap::libread::attributes {body} {
    set result [dict create]
    foreach node $body {
        if {[lindex $node 0] eq "attribute"} {
            dict set result [lindex $node 1] [lindex $node 2]
        }
    }
    return $result
}

proc orcap::libread::groups {body name} {
    set result {}
    foreach node $body {
        if {[lindex $node 0] eq "group" && [lindex $node 1] eq $name} {
            lappend result $node
        }
    }
    return $result
}

proc orcap::libread::complexes {body name} {
    set result {}
    foreach node $body {
        if {[lindex $node 0] eq "complex" && [lindex $node 1] eq $name} {
            lappend result [lindex $node 2]
        }
    }
    return $result
}

# Decimal number in canonical form (25.000000 -> 25, 3.300000 -> 3.3). A
# leading zero (025) is read as decimal, never as octal.
proc orcap::libread::number {file what value} {
    if {![regexp {^\s*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?\s*$} $value]} {
        error "orcap: $file: $what \"$value\" is not a number"
    }
    set number [scan [string trim $value] %g]
    if {$number == floor($number) && abs($number) < 1e15} {
        return [expr {entier($number)}]
    }
    return $number
}

proc orcap::libread::required {file dictionary key where} {
    if {![dict exists $dictionary $key]} {
        error "orcap: $file: $where has no $key"
    }
    dict get $dictionary $key
}

proc orcap::libread::group_name {file node} {
    lassign $node kind type arguments
    if {[llength $arguments] != 1} {
        error "orcap: $file: $type group needs exactly one name, got ([join $arguments ,])"
    }
    lindex $arguments 0
}

# Library header

proc orcap::libread::header {file} {
    variable thresholds
    variable unit_names

    set library [parse $file]
    set body [lindex $library 3]
    set name [group_name $file $library]
    if {$name eq ""} {
        error "orcap: $file: library has no name"
    }
    set values [attributes $body]

    # units
    set units [dict create]
    foreach key $unit_names {
        if {$key in {time_unit voltage_unit}} {
            required $file $values $key library
        }
        if {[dict exists $values $key]} {
            dict set units $key [dict get $values $key]
        }
    }
    set load [complexes $body capacitive_load_unit]
    if {[llength $load] == 0} {
        error "orcap: $file: library has no capacitive_load_unit"
    }
    set load [lindex $load end]
    if {[llength $load] != 2} {
        error "orcap: $file: capacitive_load_unit needs a value and a unit, got ([join $load ,])"
    }
    dict set units capacitive_load_unit [list \
        [number $file capacitive_load_unit [lindex $load 0]] [string tolower [lindex $load 1]]]

    # thresholds
    set levels [dict create]
    foreach key $thresholds {
        dict set levels $key [number $file $key [required $file $values $key library]]
    }

    # supply voltages
    set voltage_map [dict create]
    foreach arguments [complexes $body voltage_map] {
        if {[llength $arguments] != 2} {
            error "orcap: $file: voltage_map needs a name and a voltage, got ([join $arguments ,])"
        }
        lassign $arguments supply volts
        dict set voltage_map $supply [number $file "voltage_map $supply" $volts]
    }
    if {[dict size $voltage_map] == 0} {
        error "orcap: $file: library has no voltage_map"
    }

    set result [dict create library $name units $units thresholds $levels voltage_map $voltage_map]
    foreach key {nom_process nom_temperature nom_voltage} {
        dict set result $key [number $file $key [required $file $values $key library]]
    }

    # operating conditions
    set conditions [dict create]
    foreach node [groups $body operating_conditions] {
        set condition [group_name $file $node]
        set given [attributes [lindex $node 3]]
        set entry [dict create]
        foreach key {process temperature voltage} {
            dict set entry $key [number $file "operating_conditions $condition $key" \
                [required $file $given $key "operating_conditions $condition"]]
        }
        if {[dict exists $given tree_type]} {
            dict set entry tree_type [dict get $given tree_type]
        }
        dict set conditions $condition $entry
    }
    if {[dict size $conditions] == 0} {
        error "orcap: $file: library has no operating_conditions"
    }
    dict set result operating_conditions $conditions

    set default ""
    if {[dict exists $values default_operating_conditions]} {
        set default [dict get $values default_operating_conditions]
        if {![dict exists $conditions $default]} {
            error "orcap: $file: default_operating_conditions $default is not defined"
        }
    }
    dict set result default_operating_conditions $default

    # signal levels
    foreach {group keys} {
        input_voltage {vil vih vimax vimin}
        output_voltage {vol voh vomax vomin}
    } {
        set levels [dict create]
        foreach node [groups $body $group] {
            set level [group_name $file $node]
            set given [attributes [lindex $node 3]]
            set entry [dict create]
            foreach key $keys {
                if {[dict exists $given $key]} {
                    dict set entry $key [number $file "$group $level $key" [dict get $given $key]]
                }
            }
            dict set levels $level $entry
        }
        dict set result $group $levels
    }
    return $result
}

# Cell pins

proc orcap::libread::cell {file cellname} {
    set library [parse $file $cellname]
    set body [lindex $library 3]
    set found [groups $body cell]
    if {[llength $found] == 0} {
        error "orcap: $file: cell $cellname is not in the file"
    }
    set cell_body [lindex $found 0 3]
    set given [attributes $cell_body]
    set area [number $file "cell $cellname area" [required $file $given area "cell $cellname"]]

    # bus types
    set types [dict create]
    foreach node [concat [groups $body type] [groups $cell_body type]] {
        dict set types [group_name $file $node] [attributes [lindex $node 3]]
    }

    set pins [dict create]
    set buses [dict create]
    set pg_pins [dict create]
    foreach node $cell_body {
        lassign $node kind type arguments node_body
        if {$kind ne "group"} {
            continue
        }
        switch -- $type {
            pin {
                foreach name $arguments {
                    dict set pins $name [pin_attributes $file $name $node_body {}]
                }
            }
            bus {
                set bus [group_name $file $node]
                set inherited [pin_attributes $file $bus $node_body {}]
                set bus_given [attributes $node_body]
                set bus_type [required $file $bus_given bus_type "bus $bus"]
                if {![dict exists $types $bus_type]} {
                    error "orcap: $file: bus $bus has bus_type $bus_type, which no type group defines"
                }
                set range [dict get $types $bus_type]
                set from [number $file "type $bus_type bit_from" [required $file $range bit_from "type $bus_type"]]
                set to [number $file "type $bus_type bit_to" [required $file $range bit_to "type $bus_type"]]
                if {[dict exists $range downto]} {
                    set downto [dict get $range downto]
                } else {
                    set downto [expr {$from > $to ? "true" : "false"}]
                }
                set members {}
                foreach member [groups $node_body pin] {
                    foreach name [lindex $member 2] {
                        dict set pins $name [pin_attributes $file $name [lindex $member 3] $inherited]
                        lappend members $name
                    }
                }
                if {[llength $members] == 0} {
                    set step [expr {$from > $to ? -1 : 1}]
                    for {set bit $from} {$bit != $to + $step} {incr bit $step} {
                        dict set pins "$bus\[$bit\]" $inherited
                        lappend members "$bus\[$bit\]"
                    }
                }
                dict set buses $bus [dict create bus_type $bus_type from $from to $to \
                    downto $downto members $members]
            }
            pg_pin {
                set pg_given [attributes $node_body]
                set entry [dict create]
                foreach key {voltage_name pg_type} {
                    if {[dict exists $pg_given $key]} {
                        dict set entry $key [dict get $pg_given $key]
                    }
                }
                dict set pg_pins [group_name $file $node] $entry
            }
        }
    }
    return [dict create area $area pins $pins buses $buses types $types pg_pins $pg_pins]
}

proc orcap::libread::pin_attributes {file name body inherited} {
    variable pin_keys
    variable numeric_pin_keys
    set given [attributes $body]
    set result [dict create]
    foreach key $pin_keys {
        if {[dict exists $given $key]} {
            set value [dict get $given $key]
            if {$key in $numeric_pin_keys} {
                set value [number $file "pin $name $key" $value]
            }
            dict set result $key $value
        } elseif {[dict exists $inherited $key]} {
            dict set result $key [dict get $inherited $key]
        }
    }
    foreach key {rise_capacitance_range fall_capacitance_range} {
        set found [complexes $body $key]
        if {[llength $found] == 0} {
            if {[dict exists $inherited $key]} {
                dict set result $key [dict get $inherited $key]
            }
            continue
        }
        set values [lindex $found end]
        if {[llength $values] != 2} {
            error "orcap: $file: pin $name $key needs two values, got ([join $values ,])"
        }
        dict set result $key [lmap value $values {number $file "pin $name $key" $value}]
    }
    return $result
}
