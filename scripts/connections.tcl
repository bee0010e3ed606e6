#!/usr/bin/env tclsh
# Bit slice connections

set connections_root [file dirname [file dirname [file normalize [info script]]]]

# Split a file into statements
# Continuation lines join the last statement even across comment lines, as
# ngspice removes comments before it joins.
proc spice_statements {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel

    set statements {}
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub {(^|\s)\$.*$} $line "" line
        regsub {;.*$} $line "" line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $statements] == 0} {
                error "$path line $number: continuation with no statement before it"
            }
            lset statements end 1 "[lindex $statements end 1] [string range $line 1 end]"
            continue
        }
        if {![regexp {^[A-Za-z.]} $line]} {
            error "$path line $number: cannot read '$line'"
        }
        lappend statements [list $number $line]
    }
    return $statements
}

# Keep the words before the first parameter
proc connection_words {text} {
    regsub -all {\s*=\s*} $text "=" text
    set words {}
    foreach word [regexp -all -inline {\S+} $text] {
        if {[string first "=" $word] >= 0 || [string equal -nocase $word "params:"]} {
            break
        }
        lappend words $word
    }
    return $words
}

# Read the subcircuits of one file
# Names are kept as written for messages and keyed in lower case, because
# SPICE names are not case sensitive.
proc read_subckts {path} {
    set subckts [dict create]
    set open ""
    foreach statement [spice_statements $path] {
        lassign $statement number text
        set words [connection_words $text]
        if {[llength $words] == 0} {
            error "$path line $number: cannot read '$text'"
        }
        set keyword [string tolower [lindex $words 0]]
        switch -glob -- $keyword {
            .subckt {
                if {$open ne ""} {
                    error "$path line $number: .subckt inside .subckt [dict get $subckts $open name]"
                }
                if {[llength $words] < 2} {
                    error "$path line $number: .subckt without a name"
                }
                set name [lindex $words 1]
                set key [string tolower $name]
                if {[dict exists $subckts $key]} {
                    error "$path line $number: .subckt $name defined twice"
                }
                set ports [lrange $words 2 end]
                set seen {}
                foreach port $ports {
                    if {[string tolower $port] in $seen} {
                        error "$path line $number: port $port repeats in .subckt $name"
                    }
                    lappend seen [string tolower $port]
                }
                dict set subckts $key [dict create name $name ports $ports instances {}]
                set open $key
            }
            .ends {
                if {$open eq ""} {
                    error "$path line $number: .ends with no open .subckt"
                }
                set closing [lindex $words 1]
                if {$closing ne "" && ![string equal -nocase $closing [dict get $subckts $open name]]} {
                    error "$path line $number: .ends $closing closes .subckt [dict get $subckts $open name]"
                }
                set open ""
            }
            .end {
                break
            }
            .param - .model {
            }
            .* {
                error "$path line $number: [lindex $words 0] is not supported"
            }
            x* {
                if {[llength $words] < 2} {
                    error "$path line $number: instance [lindex $words 0] has no cell"
                }
                if {$open eq ""} {
                    continue
                }
                set instance [dict create name [lindex $words 0] \
                    nets [lrange $words 1 end-1] cell [lindex $words end] line $number]
                set instances [dict get $subckts $open instances]
                lappend instances $instance
                dict set subckts $open instances $instances
            }
        }
    }
    if {$open ne ""} {
        error "$path: .subckt [dict get $subckts $open name] has no .ends"
    }
    return $subckts
}

# Look up one subcircuit
proc subckt_named {subckts name path} {
    set key [string tolower $name]
    if {![dict exists $subckts $key]} {
        error "$path: no .subckt $name"
    }
    return [dict get $subckts $key]
}

# Index ports by lower-case name
proc port_positions {subckt} {
    set positions [dict create]
    set index 0
    foreach port [dict get $subckt ports] {
        dict set positions [string tolower $port] $index
        incr index
    }
    return $positions
}

# Check every bit_slice instance against the logic and the core ports
proc check_connections {top_path slice_path logic_path} {
    set top [read_subckts $top_path]
    set slice [subckt_named [read_subckts $slice_path] bit_slice $slice_path]
    set logic [subckt_named [read_subckts $logic_path] numelt_ctrl $logic_path]

    # Find the slices and the logic
    set holders {}
    dict for {key subckt} $top {
        foreach instance [dict get $subckt instances] {
            if {[string equal -nocase [dict get $instance cell] bit_slice] && $key ni $holders} {
                lappend holders $key
            }
        }
    }
    if {[llength $holders] != 1} {
        error "$top_path: bit_slice instances in [llength $holders] subcircuits, expected 1"
    }
    set core [dict get $top [lindex $holders 0]]
    set core_name [dict get $core name]
    set slices {}
    set controls {}
    foreach instance [dict get $core instances] {
        switch -- [string tolower [dict get $instance cell]] {
            bit_slice { lappend slices $instance }
            numelt_ctrl { lappend controls $instance }
        }
    }
    if {[llength $controls] != 1} {
        error "$top_path: $core_name holds [llength $controls] numelt_ctrl instances, expected 1"
    }
    set control [lindex $controls 0]
    set control_name [dict get $control name]
    set logic_ports [dict get $logic ports]
    if {[llength [dict get $control nets]] != [llength $logic_ports]} {
        error "$top_path line [dict get $control line]: $control_name has [llength [dict get $control nets]] nets for the [llength $logic_ports] ports of numelt_ctrl"
    }

    # Count bits from the logic's select outputs
    set logic_positions [port_positions $logic]
    set width 0
    while {[dict exists $logic_positions sel_l$width]} {
        if {![dict exists $logic_positions sel_r$width]} {
            error "$logic_path: numelt_ctrl has SEL_L$width but no SEL_R$width"
        }
        incr width
    }
    if {$width == 0} {
        error "$logic_path: numelt_ctrl has no SEL_L0"
    }

    # Map each net of the logic instance to its ports
    set reached [dict create]
    foreach net [dict get $control nets] port $logic_ports {
        dict lappend reached [string tolower $net] $port
    }

    set slice_positions [port_positions $slice]
    foreach port {SEL_L SEL_R FN_L FN_R DEF DOUT} {
        if {![dict exists $slice_positions [string tolower $port]]} {
            error "$slice_path: bit_slice has no port $port"
        }
    }
    set core_ports [dict create]
    foreach port [dict get $core ports] {
        dict set core_ports [string tolower $port] $port
    }

    set problems {}
    set owners [dict create]
    foreach instance $slices {
        set name [dict get $instance name]
        set nets [dict get $instance nets]

        # Read the bit from the instance name
        if {![regexp {([0-9]+)$} $name -> digits]} {
            lappend problems "$name: no bit number at the end of the name"
            continue
        }
        scan $digits %d bit
        if {$bit >= $width} {
            lappend problems "$name: bit $bit, but numelt_ctrl selects bits 0 to [expr {$width - 1}]"
            continue
        }
        if {[dict exists $owners $bit]} {
            lappend problems "$name at line [dict get $instance line]: bit $bit already has [dict get $owners $bit]"
            continue
        }
        dict set owners $bit "$name at line [dict get $instance line]"
        if {[llength $nets] != [llength [dict get $slice ports]]} {
            lappend problems "$name: [llength $nets] nets for the [llength [dict get $slice ports]] ports of bit_slice"
            continue
        }

        # Follow the select lines through the logic
        foreach port {SEL_L SEL_R} {
            set net [lindex $nets [dict get $slice_positions [string tolower $port]]]
            set expected $port$bit
            set ports {}
            if {[dict exists $reached [string tolower $net]]} {
                set ports [dict get $reached [string tolower $net]]
            }
            if {[llength $ports] == 0} {
                lappend problems "$name $port: net $net does not reach $control_name, expected $expected"
            } elseif {[llength $ports] > 1 || ![string equal -nocase [lindex $ports 0] $expected]} {
                lappend problems "$name $port: net $net reaches $control_name [join $ports], expected $expected"
            }
        }

        # Check fuse nodes, default and output at the core ports
        foreach port {FN_L FN_R DEF DOUT} {
            set net [lindex $nets [dict get $slice_positions [string tolower $port]]]
            set expected $port$bit
            if {![dict exists $core_ports [string tolower $expected]]} {
                lappend problems "$name $port: $core_name has no port $expected"
            } elseif {![string equal -nocase $net $expected]} {
                lappend problems "$name $port: on net $net, expected port $expected of $core_name"
            }
        }
    }

    for {set bit 0} {$bit < $width} {incr bit} {
        if {![dict exists $owners $bit]} {
            lappend problems "bit $bit: no bit_slice in $core_name"
        }
    }
    return [dict create core $core_name slices [llength $slices] problems $problems]
}

if {[info exists argv0] && [info script] eq $argv0} {
    # Fill in default paths
    set defaults [list \
        [file join $connections_root spice numelt.sp] \
        [file join $connections_root spice bit_slice.sp] \
        [file join $connections_root build rtl numelt_ctrl.sp]]
    if {[llength $argv] > 3} {
        puts stderr "usage: connections.tcl ?top.sp? ?bit_slice.sp? ?numelt_ctrl.sp?"
        exit 2
    }
    lassign [concat $argv [lrange $defaults [llength $argv] end]] top_path slice_path logic_path

    # Check and report
    puts "connections: $top_path against $slice_path and $logic_path"
    if {[catch {check_connections $top_path $slice_path $logic_path} result]} {
        puts "connections: FAIL: $result"
        exit 1
    }
    puts "connections: [dict get $result slices] slices in [dict get $result core]"
    set problems [dict get $result problems]
    foreach problem $problems {
        puts "connections: FAIL: $problem"
    }
    if {[llength $problems] == 1} {
        puts "connections: 1 mismatch"
        exit 1
    } elseif {[llength $problems] > 1} {
        puts "connections: [llength $problems] mismatches"
        exit 1
    }
    puts "connections: SEL, FN, DEF and DOUT of all [dict get $result slices] slices match"
}
