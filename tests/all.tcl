# Magic's interpreter has the clock subcommands but no clock command, which tcltest calls.
if {[info commands ::clock] eq ""} {
    namespace eval ::tcl::clock {
        namespace ensemble create -command ::clock \
            -subcommands {add clicks format microseconds milliseconds scan seconds}
    }
}
package require tcltest
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path $root
package require aegra

# TOTALS
# The last call of the hook comes from runAllTests itself, with the totals of every file.
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals [array get numTests]
}

# RUN FOLDER
# Each run writes under its own folder, so two runs at once never share one.
set scratch [file join $root build tests run[pid]]
file delete -force $scratch
file mkdir $scratch
set files *.test
if {[info exists ::env(TESTS)] && $::env(TESTS) ne ""} {
    set files $::env(TESTS)
}
tcltest::configure -testdir [file join $root tests] -tmpdir $scratch -file $files -singleproc 1
tcltest::runAllTests

# The totals stay in the dict that the hook set last, since a test body runs
# at global level and may leave a variable of any name behind.
set passed [dict get $::totals Passed]
set failed [expr {[dict get $::totals Failed] + [dict get $::totals Skipped]}]
puts "$passed passed, $failed failed"
# A test skipped for want of Magic is a test that did not run.
if {$failed > 0 || [dict get $::totals Total] == 0} {
    exit 1
}
file delete -force $scratch
exit 0
