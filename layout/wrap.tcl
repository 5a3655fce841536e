# ============================================================================
# wrap.tcl: Magic batch wrapper for one layout script
# ============================================================================
# The cell is named after its script and drawn in the current folder.
set cell [file rootname [file tail $env(MAGIC_SCRIPT)]]
units microns

# The kit's search path holds SRAM macro cells named sense_amp and
# write_driver: read cells from this folder only.
path search .

# Delete the previous run's files, or load would read its shapes back.
file delete -force $cell.mag $cell.gds
load $cell

# Magic exits 0 on a Tcl error in a plain script, so catch it and exit 1.
if {[catch {source $env(MAGIC_SCRIPT)} e]} {
    puts stderr "layout script failed: $e"
    exit 1
}
quit -noprompt
