# ==========================================================================
# build.tcl
# Draws one cell in batch Magic and writes its views
# ==========================================================================

# Run as: CELL=bo_fa_1 BUILD=<folder> magic -dnull -noconsole -rcfile <kit magicrc> build.tcl

set status 0
if {[catch {
    foreach name {CELL BUILD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "layout: $name is not set"
        }
    }
    set here [file dirname [file normalize [info script]]]
    foreach part {rows place wire route finish} {
        source [file join $here $part.tcl]
    }
    source [bo::cell_source $::env(CELL)]
} message]} {
    puts stderr $message
    set status 1
}

if {$status == 0} {
    puts "layout: $::env(CELL) written to $::env(BUILD)"
}
exit $status
