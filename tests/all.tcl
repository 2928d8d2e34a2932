# ==========================================================================================
# all.tcl  the project's Tcl tests
# ==========================================================================================
package require tcltest
tcltest::configure -testdir [file dirname [file normalize [info script]]] -file test_*.tcl
exit [tcltest::runAllTests]
