# C-only extraction of one kit pad layout into build/
# Run by orcap::extract from a copy in the extraction folder as
# magic -dnull -noconsole -rcfile <kit magicrc> extract.tcl, with ORCAP_CELL
# and ORCAP_EXTRACT_DIR set.

# The folder stays relative so that no path of the project reaches Magic
set cell $::env(ORCAP_CELL)
set outdir $::env(ORCAP_EXTRACT_DIR)
file mkdir $outdir

# the kit is read-only to us, so every .ext file goes under build/
extract path $outdir

# A Magic that finds a cell locked by another one opens it read-only, and
# its netlist then came out with other net names.
locking disable

load $cell -dereference
select top cell
expand

extract style ngspice
extract do capacitance
extract do coupling
extract no resistance
extract no length
extract do local
extract all

ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice hierarchy on
ext2spice subcircuit top on
ext2spice format ngspice
ext2spice -p $outdir -o [file join $outdir $cell.spice.tmp] $cell
file rename -force [file join $outdir $cell.spice.tmp] [file join $outdir $cell.spice]

quit -noprompt
