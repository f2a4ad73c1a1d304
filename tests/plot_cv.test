package require tcltest; namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases cv]
set out [file join $root build tests plot_cv]
set script [file join $root scripts plot_cv.py]

proc plot {args} {
    global script out
    exec /usr/bin/python3 $script --cell sky130_fd_io__top_gpiov2 --out $out {*}$args 2>@1
}

test plot-corners {one plot a pin, every corner of both files on it} -setup {
    file delete -force $out
} -body {
    set lines [split [plot [file join $cases tt_n40C.csv] [file join $cases tt_125C.csv]] "\n"]
    list [llength $lines] [lsort [glob -tails -directory $out *.png]]
} -result {2 {oe_n_cv.png pad_cv.png}}

test plot-png {the plots are PNG images} -body {
    set channel [open [file join $out pad_cv.png] rb]
    set magic [read $channel 4]
    close $channel
    string range $magic 1 3
} -result PNG

test plot-garbled {a value that is not a number fails} -body {
    plot [file join $cases garbled.csv]
} -returnCodes error -match glob -result {*line 2 is not numeric*}

test plot-branch {a branch other than rising or falling fails} -body {
    plot [file join $cases branch.csv]
} -returnCodes error -match glob -result {*line 2: branch is 'sideways'*}

test plot-columns {a file with other columns fails} -body {
    plot [file join $cases columns.csv]
} -returnCodes error -match glob -result {*has columns*expected*}

test plot-missing {a missing file fails} -body {
    plot [file join $cases nofile.csv]
} -returnCodes error -match glob -result {*nofile.csv is missing*}

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $out
catch {file delete [file dirname $out]}
exit [expr {$failed > 0}]
