# Every test and gate of the project, in order, with its wall time

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

source [file join $root tests pending.tcl]

set passed 0
set failed 0
set steps {}

proc tally {name good bad seconds} {
    global passed failed steps
    incr passed $good
    incr failed $bad
    lappend steps [list $name $good $bad $seconds]
    puts [format "== %-28s %3d passed %3d failed %6d s" $name $good $bad $seconds]
}

# Run a command, echo its output, return {status output seconds}
proc run {args} {
    set started [clock seconds]
    set status [catch {exec {*}$args 2>@1} output]
    puts $output
    return [list $status $output [expr {[clock seconds] - $started}]]
}

# Start a shell command in the background, its output into build/ci/NAME.log.
# Extraction and signoff keep one of the two CI cores idle for most of
# their time, and other steps run beside them there.
proc start {name command} {
    file mkdir build/ci
    set log [file join build ci $name.log]
    set status [file join build ci $name.status]
    file delete -force $log $status
    exec sh -c "( $command ) > $log 2>&1; echo \$? > $status" &
    return [list $log $status [clock seconds]]
}

# Wait for a started command; returns {status output seconds} as run does
proc await {handle} {
    lassign $handle log status started
    while {![file exists $status] || [file size $status] == 0} {
        after 1000
    }
    set channel [open $status r]
    set code [string trim [read $channel]]
    close $channel
    set channel [open $log r]
    set output [string trimright [read $channel]]
    close $channel
    puts $output
    return [list [expr {$code eq "0" ? 0 : 1}] $output [expr {[file mtime $status] - $started}]]
}

# A tcltest file counts its own tests; no summary line is a failure
proc unit {file} {
    lassign [run sta -no_init -no_splash -exit $file] status output seconds
    if {[regexp {Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> good skipped bad]} {
        if {$status != 0 && $bad == 0} {
            incr bad
        }
        tally [file tail $file] $good [expr {$bad + $skipped}] $seconds
    } else {
        tally [file tail $file] 0 1 $seconds
    }
}

# A gate prints "NAME: N passed, M failed" as its last summary
proc gate {name args} {
    judge $name [run {*}$args]
}

proc judge {name result} {
    lassign $result status output seconds
    set summaries [regexp -all -inline -line {^[\w.]+:\s+(\d+) passed, (\d+) failed$} $output]
    if {[llength $summaries] > 0} {
        lassign [lrange $summaries end-2 end] line good bad
        if {$status != 0 && $bad == 0} {
            incr bad
        }
        tally $name $good $bad $seconds
    } else {
        tally $name 0 1 $seconds
    }
}

# A known miss stands in signoff/pending under its key and does not fail
# CI (pending::case_verdict). The case's summary is the last line of the
# output that starts with its name; status 0 leaves the verdict to it.
set missed {}
proc listed {name key result {status ""}} {
    global missed
    lassign $result own_status output seconds
    if {$status eq ""} {
        set status $own_status
    }
    set channel [open signoff/pending r]
    set keys [lmap row [pending::rows [read $channel]] {lindex $row 0}]
    close $channel
    set summary [lindex [regexp -all -inline -line "^$name: .*\$" $output] end]
    lassign [pending::case_verdict $keys $key $summary $status] good bad miss message
    if {$message ne ""} {
        puts "$name: $message"
    }
    if {$miss > 0} {
        lappend missed $key
    }
    tally $name $good $bad $seconds
}

# A build step passes or fails as one
proc step {name args} {
    settle $name [run {*}$args]
}

proc settle {name result} {
    lassign $result status output seconds
    tally $name [expr {$status == 0}] [expr {$status != 0}] $seconds
    return $status
}

# extraction on one core, the extension on the other. The unit tests wait
# for both, because some of them check that nothing is written under build/.
set extraction [start extract "make extract"]
step orcapla make orcapla
settle extract [await $extraction]
foreach file [lsort [glob -nocomplain tests/*.test]] {
    unit $file
}

# CI sample, written afresh
set lib build/lib/tt_025C_1v80_3v30/sky130_fd_io__top_gpiov2.lib
set grid build/tt_025C_1v80_3v30/sky130_fd_io__top_gpiov2/grid.csv
set cv build/tt_025C_1v80_3v30/sky130_fd_io__top_gpiov2/cv.csv
file delete -force $lib $grid $cv
step ci-lib make ci-lib
gate corners sta -no_init -no_splash -exit tests/corners.tcl
step plot_cv /usr/bin/python3 scripts/plot_cv.py $cv --cell sky130_fd_io__top_gpiov2 --out build/plots

# The training session of the load model and the model at its tuple
# states run as a third process beside the two reference sessions of
# cap_unseen. Both must be done before signoff copies the project for the
# planted faults, whose clean copy and the playback gate then reuse every
# tuple deck.
set training [start tuples "ORCAP_JOBS=1 tclsh tests/playback.tcl tuples"]
set fast_ramp [start fast_ramp "while \[ ! -s build/ci/tuples.status \]; do sleep 1; done; ORCAP_JOBS=1 tclsh tests/fast_ramp.tcl"]

# The Miller gate's reference session runs as a fourth process, so that
# both cores stay busy once the reference sessions of cap_unseen are done.
# It must end before signoff copies the project, so that the fault copy
# reuses it.
set miller [start miller "tclsh tests/miller.tcl $lib $cv -corner tt_025C_1v80_3v30"]

# accuracy gates
gate cap_unseen tclsh tests/cap_unseen.tcl $lib $grid
gate kit_compare tclsh tests/kit_compare.tcl $lib -grid $grid
judge tuples [await $training]
gate weights tclsh tests/weights.tcl
judge miller [await $miller]

# local model assembly against ngspice AC, then the load model at its
# tuples and its playback, one session at a time on the core that signoff
# leaves idle
set linearisation [start linearise "ORCAP_JOBS=1 tclsh tests/linearise.tcl"]
set playback [start playback "while \[ ! -s build/ci/linearise.status \]; do sleep 1; done; ORCAP_JOBS=1 tclsh tests/playback.tcl"]

# signoff, whole; OPEN is accepted only because every open item is listed
lassign [run signoff run signoff/orcap.toml] status output seconds
set last [lindex [split [string trim $output] "\n"] end]
set signed [expr {$status == 0 && ([string match "SIGNOFF PASS*" $last] || [string match "SIGNOFF OPEN*" $last])}]
tally signoff $signed [expr {!$signed}] $seconds
judge linearise [await $linearisation]
set played [await $playback]
judge playback $played
listed fastest_slew model:gpiov2_pad_fastest_slew [lreplace $played 2 2 0] 0
listed fast_ramp model:gpiov2_pad_fast_ramp [await $fast_ramp]

# pending list: printed whole, and no accuracy gate may stand on it
set channel [open signoff/pending r]
set rows [read $channel]
close $channel
puts "== signoff/pending"
puts [string trim $rows]
if {[catch {pending::problems $rows} problems]} {
    set problems [list $problems]
}
foreach problem $problems {
    puts "pending: $problem"
}
tally pending_gates [expr {[llength $problems] == 0}] [expr {[llength $problems] > 0}] 0

puts ""
foreach item $steps {
    lassign $item name good bad seconds
    puts [format "%-28s %6d s" $name $seconds]
}
foreach key $missed {
    puts "listed miss: $key"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
