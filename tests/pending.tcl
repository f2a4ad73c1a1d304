# Rows of signoff/pending that no accuracy gate may stand behind

namespace eval pending {
    # The accuracy gates in CI, and those still to come with their parts.
    # A row whose key names one of them, as a whole part of the key, would
    # let a missed accuracy figure through, so it fails.
    variable gates {cap_unseen kit_compare playback miller dcalc}

    # Kinds of the project's own rows; signoff's own rows start with orcap:.
    # A linearise row is a pin and bias whose assembled model misses
    # ngspice's AC solve, and it gives the measured error. A model row is a
    # load model left out because it misses, and it gives the measured
    # error, the run that measured it and the date of that run.
    variable kinds {pad pin corner stage format fault release sample spec linearise model}
}

# A measured error of a model row: a share of the bound ("2.07 times the
# bound", "0.744 of its bound"), a percentage, or the failure of a run
# that did not finish, written after "failed:"
proc pending::has_figure {reason} {
    set number {[0-9]*\.?[0-9]+(e[-+]?[0-9]+)?}
    return [expr {[regexp "(^|\\s)$number (times|of) (the|its) bound" $reason] ||
        [regexp {[0-9.]+ ?%} $reason] || [regexp {failed:\s*[A-Za-z]} $reason]}]
}

# The run that measured it, as the command or test of the project that ran
proc pending::has_run {reason} {
    return [regexp {(^|[\s(`])(orcap::|tests/|scripts/|make )\S} $reason]
}

# The date of that run, as 2026-12-21
proc pending::has_date {reason} {
    return [regexp {\m[0-9]{4}-(0[1-9]|1[0-2])-(0[1-9]|[12][0-9]|3[01])\M} $reason]
}

# Rows as {key reason line}; comment and blank lines are left out, a row
# without a reason fails
proc pending::rows {text} {
    set rows {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $trimmed -> key reason]} {
            error "pending: line $number has a key and no reason: $trimmed"
        }
        lappend rows [list $key [string trim $reason] $number]
    }
    return $rows
}

# Problems of the list, one text each; an empty list passes
proc pending::problems {text} {
    variable gates
    variable kinds
    set problems {}
    set seen {}
    foreach row [rows $text] {
        lassign $row key reason number
        if {$key in $seen} {
            lappend problems "line $number repeats the key $key"
        }
        lappend seen $key
        set parts [split $key :]
        if {[llength $parts] < 2 || "" in $parts} {
            lappend problems "line $number: key $key is not of the form KIND:NAME"
            continue
        }
        foreach part $parts {
            if {$part in $gates} {
                lappend problems "line $number: key $key names the accuracy gate $part"
            }
        }
        set kind [lindex $parts 0]
        if {$kind ne "orcap" && $kind ni $kinds} {
            lappend problems "line $number: key $key is of no known kind ([join $kinds {, }] or orcap)"
        }
        if {$kind in {pad pin corner stage format fault} && ![string match "not built yet: *" $reason]} {
            lappend problems "line $number: $key must say \"not built yet:\" and what is missing"
        }
        if {$kind eq "linearise" && ![regexp {[0-9.]+ ?%} $reason]} {
            lappend problems "line $number: $key must give the measured error in percent"
        }
        if {$kind eq "model"} {
            if {![has_figure $reason]} {
                lappend problems "line $number: $key must give the measured error as a share of the bound, in percent or as the failure after \"failed:\""
            }
            if {![has_run $reason]} {
                lappend problems "line $number: $key must name the run that measured it (orcap::, tests/, scripts/ or make)"
            }
            if {![has_date $reason]} {
                lappend problems "line $number: $key must give the date of that run (YYYY-MM-DD)"
            }
        }
    }
    return $problems
}

# Verdict of a case that may stand as a listed miss. keys are the keys of
# signoff/pending, summary the case's last line "NAME: N passed, M failed,
# K missed" (or "" when it printed none) and status its exit code. A miss
# counts as failed unless its key is listed, a listed case that passes
# fails until its row is gone, and a case without a summary or that failed
# is never a miss. Returns {passed failed missed message}.
proc pending::case_verdict {keys key summary status} {
    if {![regexp {:\s+(\d+) passed, (\d+) failed, (\d+) missed$} [string trim $summary] -> good bad miss]} {
        return [list 0 1 0 "no summary line"]
    }
    set listed [expr {$key in $keys}]
    if {$bad > 0} {
        return [list $good $bad 0 "failed"]
    }
    if {$miss > 0 && !$listed} {
        return [list $good $miss 0 "$key misses and is not in signoff/pending"]
    }
    if {$miss > 0} {
        return [list $good 0 $miss "listed miss: $key"]
    }
    if {$listed} {
        return [list $good 1 0 "$key passes, so its row in signoff/pending must go"]
    }
    if {$status != 0} {
        return [list $good 1 0 "exit status $status"]
    }
    return [list $good 0 0 ""]
}
