# Test runner

package require tcltest 2
set root [file dirname [file dirname [file normalize [info script]]]]
::tcltest::configure -singleproc 1
eval ::tcltest::configure $argv

# Keep the totals that each summary reports, because the summary resets them
rename ::tcltest::cleanupTests ::tcltest::cleanupTestsOriginal
proc ::tcltest::cleanupTests {args} {
    set ::totals [list $::tcltest::numTests(Passed) $::tcltest::numTests(Failed)]
    uplevel 1 [list ::tcltest::cleanupTestsOriginal {*}$args]
}

# Run the measurement procedures' tests, then the datasheet generator's
set failedFiles 0
set passed 0
set failed 0
foreach folder {measure datasheet} {
    puts "== tests in $folder/"
    set ::totals {0 0}
    ::tcltest::configure -testdir [file join $root $folder]
    if {[::tcltest::runAllTests]} {
        set failedFiles 1
    }
    incr passed [lindex $::totals 0]
    incr failed [lindex $::totals 1]
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $failedFiles}]
