package require tcltest; namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] pending.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]

test gate-key {a row keyed by an accuracy gate fails} -body {
    pending::problems "stage:cap_unseen  not built yet: the unseen points"
} -result {{line 1: key stage:cap_unseen names the accuracy gate cap_unseen}}

test gate-key-later {a gate that comes later is refused too} -body {
    pending::problems "orcap:x\tnothing\nstage:playback  not built yet: the playback misses by 7%"
} -result {{line 2: key stage:playback names the accuracy gate playback}}

test gate-whole-part {a key that only contains a gate's name is a part, not a gate} -body {
    pending::problems "stage:miller_part  not built yet: Miller part and its check\nstage:path_delay_check  not built yet: orcap::check"
} -result {}

test not-built {a row for a part that is not built passes when it says so} -body {
    pending::problems "# comment\n\npad:sky130_fd_io__top_xres4v2  not built yet: second pad"
} -result {}

test not-built-unsaid {a part row that does not say what is missing fails} -body {
    pending::problems "stage:between_grid_points  comes with the C(V) stage"
} -result {{line 1: stage:between_grid_points must say "not built yet:" and what is missing}}

test no-reason {a key without a reason fails} -body {
    pending::problems "sample:pins\n"
} -returnCodes error -result {pending: line 1 has a key and no reason: sample:pins}

test unknown-kind {a key of no known kind fails} -body {
    pending::problems "stuff:thing  reason"
} -result {{line 1: key stuff:thing is of no known kind (pad, pin, corner, stage, format, fault, release, sample, spec, linearise, model or orcap)}}

test bare-key {a key without a kind fails} -body {
    pending::problems "cap_unseen  reason"
} -result {{line 1: key cap_unseen is not of the form KIND:NAME}}

test linearise-error {a listed assembly miss gives its measured error} -body {
    list [pending::problems "linearise:PAD:trip  misses ngspice AC by 1.4% at 1 GHz"] \
        [pending::problems "linearise:PAD:trip  misses ngspice AC at 1 GHz"]
} -result {{} {{line 1: linearise:PAD:trip must give the measured error in percent}}}

test model-figure {a model left out gives its error as a share of the bound or in percent} -body {
    list [pending::problems "model:gpiov2_pad_fast  worst charge error 2.07 times the bound on the rising 1.1 ns edge (tests/playback.tcl, 2026-12-21)"] \
        [pending::problems "model:gpiov2_pad_pmtbr  playback within 0.744 of its bound, tuple 15 missed (orcap::tpwl -reduce pmtbr on 2026-12-21)"] \
        [pending::problems "model:gpiov2_pad_b5  misses its tuple check by 1.3% at tuple 4 (make release, 2026-12-21)"]
} -result {{} {} {}}

test model-no-figure {a model row without its measured error fails} -body {
    pending::problems "model:gpiov2_pad_fast  misses the playback bound on the rising edge (tests/playback.tcl, 2026-12-21)"
} -result {{line 1: model:gpiov2_pad_fast must give the measured error as a share of the bound, in percent or as the failure after "failed:"}}

test model-failed-run {a run that failed gives its failure after "failed:", and nothing else in its place} -body {
    list [pending::problems "model:gpiov2_pad_pmtbr  tuple check failed: ngspice found the operating point of tuple 15 only through its transient fallback (orcap::tpwl -reduce pmtbr, 2026-12-21)"] \
        [pending::problems "model:gpiov2_pad_pmtbr  tuple check failed: (orcap::tpwl -reduce pmtbr, 2026-12-21)"]
} -result {{} {{line 1: model:gpiov2_pad_pmtbr must give the measured error as a share of the bound, in percent or as the failure after "failed:"}}}

test model-no-run {a model row that names no run fails} -body {
    pending::problems "model:gpiov2_pad_fast  2.07 times the bound on the rising 1.1 ns edge, measured on 2026-12-21"
} -result {{line 1: model:gpiov2_pad_fast must name the run that measured it (orcap::, tests/, scripts/ or make)}}

test model-no-date {a model row without the date of its run fails} -body {
    list [pending::problems "model:gpiov2_pad_fast  2.07 times the bound on the rising 1.1 ns edge (tests/playback.tcl)"] \
        [pending::problems "model:gpiov2_pad_fast  2.07 times the bound (tests/playback.tcl, 2026-13-21)"]
} -result {{{line 1: model:gpiov2_pad_fast must give the date of that run (YYYY-MM-DD)}} {{line 1: model:gpiov2_pad_fast must give the date of that run (YYYY-MM-DD)}}}

test repeated {a key given twice fails} -body {
    pending::problems "sample:a  one\nsample:a  two"
} -result {{line 2 repeats the key sample:a}}

# listed misses

set listed_keys {model:gpiov2_pad_fast_ramp sample:gpiov2_ci_pins}

test case-listed-miss {a miss whose key is listed does not fail} -body {
    pending::case_verdict $listed_keys model:gpiov2_pad_fast_ramp "fast_ramp: 0 passed, 0 failed, 1 missed" 1
} -result {0 0 1 {listed miss: model:gpiov2_pad_fast_ramp}}

test case-unlisted-miss {a miss whose key is not listed fails} -body {
    pending::case_verdict {sample:gpiov2_ci_pins} model:gpiov2_pad_fast_ramp "fast_ramp: 0 passed, 0 failed, 1 missed" 1
} -result {0 1 0 {model:gpiov2_pad_fast_ramp misses and is not in signoff/pending}}

test case-listed-pass {a listed case that passes fails until its row is gone} -body {
    pending::case_verdict $listed_keys model:gpiov2_pad_fast_ramp "fast_ramp: 1 passed, 0 failed, 0 missed" 0
} -result {1 1 0 {model:gpiov2_pad_fast_ramp passes, so its row in signoff/pending must go}}

test case-pass {an unlisted case that passes passes} -body {
    pending::case_verdict {sample:gpiov2_ci_pins} model:gpiov2_pad_fast_ramp "fast_ramp: 1 passed, 0 failed, 0 missed" 0
} -result {1 0 0 {}}

test case-failure {a case that failed is a failure even when its key is listed} -body {
    pending::case_verdict $listed_keys model:gpiov2_pad_fast_ramp "fast_ramp: 0 passed, 1 failed, 0 missed" 1
} -result {0 1 0 failed}

test case-no-summary {a case that printed no summary, or a garbled one, fails} -body {
    list [pending::case_verdict $listed_keys model:gpiov2_pad_fast_ramp "" 1] \
        [pending::case_verdict $listed_keys model:gpiov2_pad_fast_ramp "fast_ramp: 0 passed, 0 failed" 1] \
        [pending::case_verdict $listed_keys model:gpiov2_pad_fast_ramp "fast_ramp: one passed, 0 failed, 0 missed" 0]
} -result {{0 1 0 {no summary line}} {0 1 0 {no summary line}} {0 1 0 {no summary line}}}

test case-exit-status {a passing summary with a failing exit status fails} -body {
    pending::case_verdict {} model:gpiov2_pad_fast_ramp "fast_ramp: 1 passed, 0 failed, 0 missed" 1
} -result {1 1 0 {exit status 1}}

test project-list {the project's own list passes} -body {
    set channel [open [file join $root signoff pending] r]
    set text [read $channel]
    close $channel
    pending::problems $text
} -result {}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
