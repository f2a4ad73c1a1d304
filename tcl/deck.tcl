# Deck templates and ngspice runs

namespace eval orcap::deck {}

# Fill {{KEY}} fields of a template in decks/. Every field must be given,
# and every given key must be used.
proc orcap::deck::render {template fields} {
    set path [file join $::orcap::root decks $template]
    if {![file readable $path]} {
        error "orcap: deck template $template is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set mapping {}
    dict for {key value} $fields {
        if {[string first "{{$key}}" $text] < 0} {
            error "orcap: template $template has no field $key"
        }
        lappend mapping "{{$key}}" $value
    }
    set text [string map $mapping $text]
    if {[regexp {\{\{([A-Z_]+)\}\}} $text -> missing]} {
        error "orcap: template $template field $missing was not given"
    }
    return $text
}

# PWL source text, one point a line
proc orcap::deck::pwl {name node points} {
    set lines [list "$name $node 0 pwl("]
    foreach {time value} $points {
        lappend lines "+ [format %.15g $time] [format %.15g $value]"
    }
    lappend lines "+ )"
    return [join $lines "\n"]
}

# Lines of an ngspice log that void a run
proc orcap::deck::check_log {text} {
    set patterns {
        {(?i)^\s*error}
        {(?i)\berror:}
        {(?i)timestep too small}
        {(?i)simulation\(s\) aborted}
        {(?i)no convergence}
        {(?i)singular matrix}
        {(?i)measure.*failed}
        {(?i)gmin stepping failed}
        {(?i)source stepping failed}
        {(?i)could not find a valid modelname}
        {(?i)unknown subckt}
        {(?i)fatal}
        {(?i)non-increasing}
        {(?i)would set breakpoint in the past}
    }
    foreach line [split $text "\n"] {
        foreach pattern $patterns {
            if {[regexp $pattern $line]} {
                return [string trim $line]
            }
        }
    }
    return ""
}

# Read a wrdata file written with wr_singlescale and wr_vecnames into a
# dict of column name -> list
proc orcap::deck::read_wrdata {path} {
    if {![file readable $path]} {
        error "orcap: simulation output $path is missing"
    }
    set channel [open $path r]
    gets $channel header
    set names [regexp -all -inline {\S+} $header]
    if {[llength $names] < 2} {
        close $channel
        error "orcap: $path has no vector names"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set count [llength $names]
    set row 1
    while {[gets $channel line] >= 0} {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] == 0} {
            continue
        }
        if {[llength $values] != $count} {
            close $channel
            error "orcap: $path line $row has [llength $values] values, expected $count"
        }
        foreach name $names value $values {
            if {![string is double -strict $value] || ![regexp {^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$} $value]} {
                close $channel
                error "orcap: $path line $row: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    close $channel
    if {[llength [dict get $columns [lindex $names 0]]] == 0} {
        error "orcap: $path holds no data"
    }
    return $columns
}

# Run decks side by side, at most jobs at a time. runs is a list of dicts
# with folder, name, text and outputs. Every run is waited for, and the
# first failure is raised after all have ended.
proc orcap::deck::run_all {runs jobs} {
    set pending $runs
    set active {}
    set failures {}
    set total [llength $runs]
    set started 0
    while {[llength $pending] > 0 || [llength $active] > 0} {
        while {[llength $active] < $jobs && [llength $pending] > 0} {
            set run [lindex $pending 0]
            set pending [lrange $pending 1 end]
            incr started
            set folder [dict get $run folder]
            set name [dict get $run name]
            if {[reusable $run]} {
                puts "\[$started/$total\] reused $folder/$name.sp"
                if {[catch {finish $run} message]} {
                    lappend failures $message
                }
                continue
            }
            file mkdir $folder
            set channel [open [file join $folder $name.sp] w]
            puts $channel [dict get $run text]
            close $channel
            foreach output [dict get $run outputs] {
                file delete -force [file join $folder $output]
            }
            file delete -force [file join $folder $name.status]
            puts "\[$started/$total\] ngspice $folder/$name.sp"
            set script "cd [list $folder] && ngspice -n -b $name.sp > $name.log 2>&1; echo \$? > $name.status"
            exec sh -c $script &
            lappend active $run
        }
        after 500
        set still {}
        foreach run $active {
            set status [file join [dict get $run folder] [dict get $run name].status]
            if {![file exists $status] || [file size $status] == 0} {
                lappend still $run
                continue
            }
            if {[catch {finish $run} message]} {
                lappend failures $message
            }
        }
        set active $still
    }
    if {[llength $failures] > 0} {
        error [join $failures "\n"]
    }
}

proc orcap::deck::finish {run} {
    set folder [dict get $run folder]
    set name [dict get $run name]
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set channel [open [file join $folder $name.status] r]
    set code [string trim [read $channel]]
    close $channel
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set problems [check_log $text]
    if {$code ne "0" && $problems eq ""} {
        set problems "ngspice exited with status $code"
    }
    if {$problems ne ""} {
        error "orcap: ngspice run $deck failed: $problems (log: $log)"
    }
    foreach output [dict get $run outputs] {
        set path [file join $folder $output]
        if {![file exists $path] || [file size $path] == 0} {
            error "orcap: ngspice run $deck wrote no $output (log: $log)"
        }
    }
}

# A finished run whose deck text is unchanged is reused, like make. The deck
# carries the checksum of every file it includes, so a changed netlist makes
# a new deck.
proc orcap::deck::reusable {run} {
    set folder [dict get $run folder]
    set name [dict get $run name]
    set deck [file join $folder $name.sp]
    set status [file join $folder $name.status]
    if {![file exists $deck] || ![file exists $status]} {
        return 0
    }
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    if {$text ne "[dict get $run text]\n"} {
        return 0
    }
    foreach output [dict get $run outputs] {
        if {![file exists [file join $folder $output]]} {
            return 0
        }
    }
    return 1
}

# Path of a file as seen from a run folder. Decks name what they include
# this way, so that a copy of the project, whose folder differs, renders the
# same deck text and reuses the runs.
proc orcap::deck::relative {folder path} {
    set from [file split [file normalize $folder]]
    set to [file split [file normalize $path]]
    set common 0
    while {$common < [llength $from] && $common < [llength $to] &&
           [lindex $from $common] eq [lindex $to $common]} {
        incr common
    }
    set parts [lrepeat [expr {[llength $from] - $common}] ..]
    lappend parts {*}[lrange $to $common end]
    if {[llength $parts] == 0} {
        error "orcap: $path is the folder $folder itself"
    }
    return [file join {*}$parts]
}

# md5 checksum of a file, for deck comments
proc orcap::deck::checksum {path} {
    if {![file readable $path]} {
        error "orcap: $path is missing"
    }
    return [lindex [exec md5sum $path] 0]
}

# Template fields that every session of a pad and corner shares: models,
# netlist, temperature, supplies, the control pins held at their state
# levels (all but the driven pins) and the pad instance. The deck runs in
# build/.../run/NAME, two levels below the netlist, and names it by a
# relative path so that a copy of the project reuses its runs.
proc orcap::deck::pad_fields {context driven} {
    set cell [dict get $context cell]
    set kit [dict get $context kit]

    set supplies {}
    dict for {supply rail} [dict get [orcap::kit::pad $cell] supplies] {
        lappend supplies "v[orcap::capgrid::safe_name $supply] [orcap::capgrid::safe_name $supply] 0 [format %.4g [orcap::rail_voltage $context $rail]]"
    }
    set controls {}
    dict for {pin level} [dict get $context levels] {
        if {$pin in $driven} {
            continue
        }
        set volts [expr {$level * [orcap::pin_voltage $context $pin]}]
        lappend controls "v[orcap::capgrid::safe_name $pin] [orcap::capgrid::safe_name $pin] 0 [format %.4g $volts]"
    }

    set ports [orcap::kit_ports $kit $cell]
    return [dict create \
        MODELS [orcap::kit::path $kit models] \
        PROCESS [dict get $context conditions process] \
        NETLIST [file join .. .. [file tail [dict get $context netlist]]] \
        NETLIST_MD5 [checksum [dict get $context netlist]] \
        TEMPERATURE [dict get $context temperature] \
        SUPPLIES [join $supplies "\n"] \
        CONTROLS [join $controls "\n"] \
        INSTANCE "xpad [join [lmap port $ports {orcap::capgrid::safe_name $port}] { }] $cell"]
}
