#!/usr/bin/env tclsh
# Project script tests

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

proc check {name script expected} {
    upvar passed passed failed failed
    if {[catch {uplevel 1 $script} result]} {
        set result "error: $result"
    }
    if {$result eq $expected} {
        incr passed
        puts "pass: $name"
    } else {
        incr failed
        puts "FAIL: $name: got {$result}, expected {$expected}"
    }
}

foreach test [lsort [glob -directory $here *_test.tcl]] {
    puts "== [file tail $test]"
    source $test
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
