#!/usr/bin/env tclsh
# Link-opening sweep table

set sweep_figures {peak_ratio unselected_max_ua fsource_rise_v fsource_open_v fsource_slope_vus t_15ma_us hold_min_ma}

# Read the named figures that one program run printed
proc run_figures {folder names} {
    set logs [glob -nocomplain -directory $folder spec/*/*/run.log]
    if {[llength $logs] != 1} {
        error "expected one run log under $folder, found [llength $logs]"
    }
    set log [lindex $logs 0]
    set handle [open $log]
    set lines [split [read $handle] \n]
    close $handle

    foreach line $lines {
        set line [string trim $line]
        if {[regexp -nocase {\merror\M|timestep too small|aborted} $line]} {
            error "simulator error in $log: $line"
        }
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[info exists found($name)]} {
            error "$name printed twice in $log"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "$name is not a number in $log: $value"
        }
        set found($name) $value
    }

    set values {}
    foreach name $names {
        if {![info exists found($name)]} {
            error "$name missing from $log"
        }
        lappend values $found($name)
    }
    return $values
}

# One row per run folder, named topen_VALUE
proc sweep_rows {folders names} {
    set rows {}
    foreach folder $folders {
        if {![regexp {^topen_(.+)$} [file tail $folder] -> topen]} {
            error "run folder $folder is not named topen_VALUE"
        }
        puts "opening_sweep: reading $folder"
        lappend rows [linsert [run_figures $folder $names] 0 $topen]
    }
    return $rows
}

# Lay the rows out as a fixed-width table
proc sweep_table {rows names} {
    set header [linsert $names 0 topen]
    set widths {}
    foreach name $header {
        lappend widths [expr {max(8, [string length $name])}]
    }
    set lines {}
    foreach row [linsert $rows 0 $header] {
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format "%-*s" $width $cell]
        }
        lappend lines [string trimright [join $cells "  "]]
    }
    return $lines
}

if {[info script] eq $argv0} {
    if {[llength $argv] < 2} {
        puts stderr "usage: opening_sweep.tcl OUTPUT RUN_FOLDER..."
        exit 2
    }
    set output [lindex $argv 0]
    if {[catch {sweep_rows [lrange $argv 1 end] $sweep_figures} rows]} {
        puts stderr "opening_sweep: $rows"
        exit 1
    }
    set handle [open $output w]
    puts $handle [join [sweep_table $rows $sweep_figures] \n]
    close $handle
    puts "opening_sweep: wrote [llength $rows] runs to $output"
}
