# ============================================================================
# wrap.tcl: Magic batch wrapper for one layout script
# ============================================================================
# Magic exits 0 on a Tcl error in a plain script, so catch it and exit 1.
if {[catch {source $env(MAGIC_SCRIPT)} e]} {
    puts stderr "layout script failed: $e"
    exit 1
}
quit -noprompt
