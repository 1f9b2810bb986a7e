# ==========================================================================
# all.tcl
# Runs the layout procedure tests inside batch Magic
# ==========================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set lib  [file normalize [file join $here .. .. layout lib]]
foreach part {rows place wire route finish} {
    source [file join $lib $part.tcl]
}

configure -verbose e
set status 0
foreach file [lsort [glob -directory $here *.test]] {
    if {[catch {source $file} message]} {
        puts stderr "tests: [file tail $file]: $message"
        set status 1
    }
}

set failed [set ::tcltest::numTests(Failed)]
set passed [set ::tcltest::numTests(Passed)]
puts "layout tests: $passed passed, $failed failed"
if {$status || $failed > 0 || $passed == 0} {
    exit 1
}
exit 0
