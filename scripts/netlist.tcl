# Logic netlist to SPICE

set source  [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/rtl/numelt_ctrl.v"}]
set target  [expr {[llength $argv] > 1 ? [lindex $argv 1] : "build/rtl/numelt_ctrl.sp"}]
set kit     $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
set top     numelt_ctrl

# Subcircuit ports, buses flattened from bit 0
set ports {CLK PRST_N RST_N RD_REQ PGM_REQ PGM TR0 TR1 ADDR0 ADDR1 ADDR2 ADDR3 DIN FS_LOW VALID FS_EN}
foreach bus {SEL_L SEL_R} {
    for {set bit 0} {$bit < 16} {incr bit} {
        lappend ports $bus$bit
    }
}
lappend ports LOAD TEST REF_L REF_R SAE VALID_SET BUSY SLEEP RD_ACK PGM_ACK
set supplies {VDD VSS}

proc fail {message} {
    puts stderr "netlist: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Read the kit cells
# Continuation lines are joined first, because some cells spread their ports.
puts "netlist: reading $kit"
set kit_text [regsub -all {\n\+} [read_text $kit] " "]
set cell_ports [dict create]
set cell_devices [dict create]
set current ""
foreach line [split $kit_text "\n"] {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] == 0} continue
    set keyword [string tolower [lindex $words 0]]
    if {$keyword eq ".subckt"} {
        set current [lindex $words 1]
        dict set cell_ports $current [lrange $words 2 end]
        dict set cell_devices $current 0
    } elseif {$keyword eq ".ends"} {
        set current ""
    } elseif {$current ne "" && [string match -nocase "x*" $keyword]} {
        dict incr cell_devices $current
    }
}
if {[dict size $cell_ports] == 0} {
    fail "no cells found in $kit"
}

# Map a Verilog net to a SPICE node
# Port bits become PORTn. Internal names are made plain so that no node
# can collide with a port.
proc node_name {net} {
    global port_width
    set net [string trim $net]
    if {[string index $net 0] eq "\\"} {
        set net [string range $net 1 end]
    }
    set net [string map {" " ""} $net]
    if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\[([0-9]+)\]$} $net -> base bit]} {
        if {[dict exists $port_width $base]} {
            return $base$bit
        }
        return "n_${base}_$bit"
    }
    if {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $net]} {
        if {[dict exists $port_width $net]} {
            if {[dict get $port_width $net] != 1} {
                fail "bus $net connected whole"
            }
            return $net
        }
        return "n_$net"
    }
    if {[regexp {^[0-9]+'[bh]} $net]} {
        fail "constant $net left in the netlist"
    }
    fail "cannot map net '$net'"
}

# Read the synthesised netlist
puts "netlist: reading $source"
set verilog [read_text $source]
regsub -all {/\*.*?\*/} $verilog "" verilog
regsub -all {//[^\n]*} $verilog "" verilog

if {![regexp "module\\s+$top\\s*\\(" $verilog]} {
    fail "module $top not found in $source"
}

set port_width [dict create]
foreach {match direction range name} [regexp -all -inline \
        {(input|output|inout)\s+(\[[0-9]+:[0-9]+\])?\s*([A-Za-z_][A-Za-z0-9_]*)\s*;} $verilog] {
    set width 1
    if {[regexp {\[([0-9]+):([0-9]+)\]} $range -> high low]} {
        set width [expr {abs($high - $low) + 1}]
    }
    dict set port_width $name $width
}

# Check that the module ports match the subcircuit ports
set declared {}
dict for {name width} $port_width {
    if {$width == 1} {
        lappend declared $name
    } else {
        for {set bit 0} {$bit < $width} {incr bit} {
            lappend declared $name$bit
        }
    }
}
if {[lsort $declared] ne [lsort $ports]} {
    fail "module ports differ from the subcircuit ports"
}

if {[regexp {\massign\M} $verilog]} {
    fail "assign statements are not supported, buffer them in synthesis"
}

# Collect the cell instances
set body [string range $verilog [string first ";" $verilog] end]
set instances {}
foreach {match cell instance connections} [regexp -all -inline \
        {(sg13g2_[A-Za-z0-9_]+)\s+(\\?\S+)\s*\(((?:[^;])*?)\)\s*;} $body] {
    if {![dict exists $cell_ports $cell]} {
        fail "cell $cell is not in the kit"
    }
    set pins [dict create]
    foreach {pin_match pin net} [regexp -all -inline {\.([A-Za-z0-9_]+)\s*\(([^()]*)\)} $connections] {
        dict set pins $pin [node_name $net]
    }
    lappend instances [list $cell $instance $pins]
}
if {[llength $instances] == 0} {
    fail "no cell instances in $source"
}

# Write the subcircuit
set lines {}
lappend lines "* $top netlist"
set header ".subckt $top"
set width [string length $header]
foreach port [concat $ports $supplies] {
    if {$width + [string length $port] > 100} {
        lappend lines $header
        set header "+"
        set width 1
    }
    append header " $port"
    incr width [expr {[string length $port] + 1}]
}
lappend lines $header

set flops 0
set devices 0
set used [dict create]
foreach item $instances {
    lassign $item cell instance pins
    set name "x[regsub -all {[^A-Za-z0-9_]} [string trimleft $instance \\] _]"
    if {[dict exists $used $name]} {
        fail "instance name $name repeats"
    }
    dict set used $name 1
    set nodes {}
    foreach pin [dict get $cell_ports $cell] {
        if {$pin in $supplies} {
            lappend nodes $pin
        } elseif {[dict exists $pins $pin]} {
            lappend nodes [dict get $pins $pin]
        } else {
            lappend nodes "n_open_${name}_$pin"
        }
    }
    lappend lines "$name [join $nodes] $cell"
    if {[string match "sg13g2_df*" $cell] || [string match "sg13g2_sdf*" $cell]} {
        incr flops
    }
    incr devices [dict get $cell_devices $cell]
}
lappend lines ".ends $top"

file mkdir [file dirname $target]
set channel [open $target w]
puts $channel [join $lines "\n"]
close $channel

puts "netlist: [llength $instances] cells, $flops flip-flops, $devices transistors"
puts "netlist: wrote $target"
