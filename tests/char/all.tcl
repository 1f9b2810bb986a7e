# ==========================================================================
# all.tcl
# Runs the characteriser procedure tests
# ==========================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $root char characterise.tcl]

# Scratch folders
set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $base char-tests-[pid]]
file delete -force $scratch
configure -verbose e -tmpdir $scratch

set status 0
foreach file [lsort [glob -directory $here *.test]] {
    if {[catch {source $file} message]} {
        puts stderr "tests: [file tail $file]: $message"
        set status 1
    }
}
file delete -force $scratch

set failed [set ::tcltest::numTests(Failed)]
set passed [set ::tcltest::numTests(Passed)]
puts "char tests: $passed passed, $failed failed"
if {$status || $failed > 0 || $passed == 0} {
    exit 1
}
exit 0
