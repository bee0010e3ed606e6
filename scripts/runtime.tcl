#!/usr/bin/env tclsh
# Bench run times

# Each run is one ngspice process on one thread, so its wall time from the
# deck being written to the log closing stands for its CPU time.
proc run_times {root} {
    set rows {}
    foreach log [glob -nocomplain -directory $root */spec/*/*/run.log */spec/*/*/*/run.log] {
        set deck [file rootname $log].sp
        if {![file exists $deck]} {
            error "no deck beside $log"
        }
        set seconds [expr {[file mtime $log] - [file mtime $deck]}]
        set parts [file split [file dirname $log]]
        set at [lsearch $parts spec]
        lappend rows [list [lindex $parts [expr {$at + 1}]] [join [lrange $parts [expr {$at + 2}] end] /] $seconds]
    }
    return $rows
}

# Sum per bench
proc report {rows} {
    set total 0
    array set bench {}
    foreach row $rows {
        lassign $row name corner seconds
        if {![info exists bench($name)]} {
            set bench($name) [list 0 0]
        }
        lassign $bench($name) sum count
        set bench($name) [list [expr {$sum + $seconds}] [expr {$count + 1}]]
        incr total $seconds
    }
    set lines {}
    foreach name [lsort [array names bench]] {
        lassign $bench($name) sum count
        lappend lines [format "%-12s %3d runs %7d s" $name $count $sum]
    }
    lappend lines [format "%-12s %3d runs %7d s" total [llength $rows] $total]
    return $lines
}

if {[info script] eq $argv0} {
    set root [lindex $argv 0]
    set rows [run_times $root]
    if {[llength $rows] == 0} {
        puts stderr "runtime: no bench runs under $root"
        exit 1
    }
    puts "== bench run times (wall time of one-thread ngspice runs)"
    puts [join [report $rows] \n]
}
