package require tcltest; namespace import tcltest::*

set corners_procedures_only 1
source [file join [file dirname [file normalize [info script]]] corners.tcl]
set cases [file join $root tests cases corners]

test span-kit {the span runs from the coldest to the warmest kit file} -body {
    corners::kit_span [file join $cases kit] sky130_fd_io__top_gpiov2
} -result {-40 100}

test span-other-order {another set of files gives its own ends} -body {
    corners::kit_span [file join $cases kit_reversed] sky130_fd_io__top_gpiov2
} -result {-10 85}

test span-none {a folder without the cell's files fails} -body {
    corners::kit_span [file join $cases kit] sky130_fd_io__top_xres4v2
} -returnCodes error -match glob -result {no kit Liberty of sky130_fd_io__top_xres4v2 in *}

test outside-edges {the span's own ends are inside, one degree past them is not} -body {
    lmap temperature {-41 -40 100 101 125 150} {corners::outside $temperature {-40 100}}
} -result {1 0 0 1 1 1}

test outside-text {a temperature given as text fails} -body {
    corners::outside hot {-40 100}
} -returnCodes error -result {temperature 'hot' is not a number}

test liberty-marked {a marked 125 C Liberty} -body {
    corners::liberty_marks [file join $cases hot_marked.lib]
} -result {125 1 1}

test liberty-unmarked {an unmarked 125 C Liberty is read as unmarked} -body {
    corners::liberty_marks [file join $cases hot_unmarked.lib]
} -result {125 0 0}

test liberty-comment-only {a Liberty marked in its comment alone reads the attribute as false} -body {
    corners::liberty_marks [file join $cases hot_comment_only.lib]
} -result {125 1 0}

test liberty-no-attribute {a Liberty without orcap_extrapolated fails} -body {
    corners::liberty_marks [file join $cases no_attribute.lib]
} -returnCodes error -match glob -result {*no_attribute.lib has no orcap_extrapolated attribute}

test liberty-no-temperature {a Liberty without nom_temperature fails} -body {
    corners::liberty_marks [file join $cases no_temperature.lib]
} -returnCodes error -match glob -result {*no_temperature.lib has no nom_temperature}

test liberty-no-comment {a Liberty without a header comment fails} -body {
    corners::liberty_marks [file join $cases no_comment.lib]
} -returnCodes error -match glob -result {*no_comment.lib has no header comment}

test liberty-missing {a missing Liberty fails} -body {
    corners::liberty_marks [file join $cases nothing.lib]
} -returnCodes error -match glob -result {*nothing.lib is missing}

test cv-marked {cv.csv marked on every row} -body {
    corners::cv_marked [file join $cases cv_marked.csv]
} -result 1

test cv-mixed {rows marked differently fail} -body {
    corners::cv_marked [file join $cases cv_mixed.csv]
} -returnCodes error -match glob -result {*cv_mixed.csv: extrapolated is not the same on every row}

test cv-word {a mark that is not 0 or 1 fails} -body {
    corners::cv_marked [file join $cases cv_word.csv]
} -returnCodes error -match glob -result {*cv_word.csv: extrapolated is 'yes' in *}

test cv-no-column {cv.csv without the column fails} -body {
    corners::cv_marked [file join $cases cv_no_column.csv]
} -returnCodes error -match glob -result {*cv_no_column.csv has no extrapolated column}

# a corner folder laid out as the flow writes it
proc written_case {name liberty cv datasheet} {
    global cases
    set folder [file join $::root build tests corners $name]
    file delete -force $folder
    file mkdir [file join $folder lib tt_125C_1v80_3v30] [file join $folder build]
    file copy [file join $cases $liberty] [file join $folder lib tt_125C_1v80_3v30 cell.lib]
    file copy [file join $cases $cv] [file join $folder build cv.csv]
    set channel [open [file join $folder build datasheet.md] w]
    puts $channel $datasheet
    close $channel
    set corners::passed 0
    set corners::failed 0
    corners::check_written [file join $folder lib tt_125C_1v80_3v30 cell.lib] [file join $folder build] {-40 100}
    list $corners::passed $corners::failed
}

test written-marked {125 C marked in all three files passes} -body {
    written_case marked hot_marked.lib cv_marked.csv "- Extrapolated: the device models are used at 125 C."
} -result {3 0}

test written-unmarked {125 C unmarked in the Liberty fails that item} -body {
    written_case unmarked hot_unmarked.lib cv_marked.csv "- Extrapolated: the device models are used at 125 C."
} -result {2 1}

test written-attribute {125 C with orcap_extrapolated false fails the Liberty item} -body {
    written_case attribute hot_comment_only.lib cv_marked.csv "- Extrapolated: the device models are used at 125 C."
} -result {2 1}

test written-datasheet {125 C unmarked in the datasheet fails that item} -body {
    written_case datasheet hot_marked.lib cv_marked.csv "Pin capacitance at 125 C."
} -result {2 1}

test written-room {a 25 C Liberty that says extrapolated fails} -body {
    set folder [file join $::root build tests corners room]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $cases room_marked.lib] [file join $folder cell.lib]
    lindex [corners::liberty_marks [file join $folder cell.lib]] 1
} -result 1

# The writers themselves at 125 C and 25 C, with made-up values, so that a
# writer that drops a mark fails without a simulation
proc writer_case {temperature} {
    set context [orcap::context sky130_fd_io__top_gpiov2 PAD "" $temperature "" extracted ""]
    dict set context netlist [file join $::root build tests corners nowhere netlist.spice]
    set values [dict create PAD [dict create capacitance 1.85e-12 rise_capacitance 1.67e-12 \
        fall_capacitance 1.72e-12 rise_capacitance_range {1.06e-12 1.76e-12} \
        fall_capacitance_range {1.06e-12 1.79e-12} miller_rise 38e-15 miller_fall 34e-15]]
    set grid [dict create slews {0.01 0.76 1.5} lower 20 upper 80 cv_points 2 \
        pins [dict create PAD [dict create rest 0 swings {{0 3.3} {0 1.8} {1.65 3.3}}]]]
    set results [dict create grid $grid edges {} values $values \
        cv {PAD {rising {{0.0 1.8e-12} {3.3 1.9e-12}} falling {{0.0 1.8e-12} {3.3 1.9e-12}}}}]
    set corner [dict get $context corner]
    set folder [file join $::root build tests corners writer $corner]
    file delete -force $folder
    file mkdir [file join $folder build]
    set liberty [file join $folder lib $corner cell.lib]
    orcap::liberty::write $context $results $liberty
    orcap::liberty::write_datasheet $context $results [file join $folder build datasheet.md]
    orcap::liberty::write_cv_csv $context $results [file join $folder build cv.csv]
    set corners::passed 0
    set corners::failed 0
    corners::check_written $liberty [file join $folder build] {-40 100}
    list $corners::passed $corners::failed
}

test writer-hot {the writers mark 125 C in the Liberty, datasheet and cv.csv} -body {
    writer_case 125
} -result {3 0}

test writer-room {the writers leave 25 C unmarked} -body {
    writer_case 25
} -result {3 0}

set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force [file join $root build tests corners]
catch {file delete [file join $root build tests]}
exit [expr {$failed > 0}]
