# ==============================================================================
# all.tcl  --  runs every Tcl test file of the project
# ==============================================================================

package require tcltest 2.5
namespace import tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -tmpdir [pwd] -singleproc 1
set failed [runAllTests]
exit [expr {$failed ? 1 : 0}]
