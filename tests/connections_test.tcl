# Slice connection check

source [file join $here .. scripts connections.tcl]

set project [file dirname $here]
set top_netlist [file join $project spice numelt.sp]
set slice_netlist [file join $project spice bit_slice.sp]
set logic_netlist [file join $project build rtl numelt_ctrl.sp]
set work [file join $project build tests connections]
file delete -force $work
file mkdir $work

# Copy numelt.sp and apply one case to the copy
proc planted {case} {
    global here top_netlist work
    set copy [file join $work $case.sp]
    file copy -force $top_netlist $copy
    exec patch --silent --fuzz=0 $copy [file join $here cases $case.patch]
    return $copy
}

# List the mismatches in one netlist
proc mismatches {top} {
    global slice_netlist logic_netlist
    dict get [check_connections $top $slice_netlist $logic_netlist] problems
}

# Run the script, keep its exit status and last line
proc script_run {top} {
    global project slice_netlist logic_netlist
    set status 0
    if {[catch {exec tclsh [file join $project scripts connections.tcl] $top $slice_netlist $logic_netlist} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $output
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    list $status [lindex [split [string trimright $output \n] \n] end]
}

# Pass the real netlist
check "numelt.sp: 16 slices in numelt_core, no mismatch" {
    set result [check_connections $top_netlist $slice_netlist $logic_netlist]
    list [dict get $result core] [dict get $result slices] [dict get $result problems]
} [list numelt_core 16 {}]

check "the script passes numelt.sp" {
    script_run $top_netlist
} [list 0 "connections: SEL, FN, DEF and DOUT of all 16 slices match"]

check "mixed case over continuation lines passes" {
    mismatches [planted rewrite]
} {}

# Catch planted swaps
check "SEL_L5 and SEL_R5 swapped at slice 5" {
    mismatches [planted sel_swap]
} [list \
    "xbit5 SEL_L: net SEL_R5 reaches xctrl SEL_R5, expected SEL_L5" \
    "xbit5 SEL_R: net SEL_L5 reaches xctrl SEL_L5, expected SEL_R5"]

check "SEL_L9 and SEL_R9 swapped at the logic instance" {
    mismatches [planted logic_swap]
} [list \
    "xbit9 SEL_L: net SEL_L9 reaches xctrl SEL_R9, expected SEL_L9" \
    "xbit9 SEL_R: net SEL_R9 reaches xctrl SEL_L9, expected SEL_R9"]

check "FN_L2 and FN_L3 swapped" {
    mismatches [planted fn_swap]
} [list \
    "xbit2 FN_L: on net FN_L3, expected port FN_L2 of numelt_core" \
    "xbit3 FN_L: on net FN_L2, expected port FN_L3 of numelt_core"]

check "DOUT7 and DOUT8 swapped" {
    mismatches [planted dout_swap]
} [list \
    "xbit7 DOUT: on net DOUT8, expected port DOUT7 of numelt_core" \
    "xbit8 DOUT: on net DOUT7, expected port DOUT8 of numelt_core"]

check "DEF10 and DEF11 swapped" {
    mismatches [planted def_swap]
} [list \
    "xbit10 DEF: on net DEF11, expected port DEF10 of numelt_core" \
    "xbit11 DEF: on net DEF10, expected port DEF11 of numelt_core"]

# Catch missing and repeated slices
check "slice 12 missing" {
    mismatches [planted missing_slice]
} [list "bit 12: no bit_slice in numelt_core"]

check "slice 13 overwritten by a copy of slice 12" {
    mismatches [planted duplicate_bit]
} [list \
    "xbit12 at line 39: bit 12 already has xbit12 at line 38" \
    "bit 13: no bit_slice in numelt_core"]

# Fail unreadable netlists
check "conflict markers fail" {
    mismatches [planted garbled]
} "error: [file join $work garbled.sp] line 32: cannot read '<<<<<<< HEAD'"

check "a lost continuation line fails" {
    mismatches [planted lost_line]
} "error: [file join $work lost_line.sp] line 16: xctrl has 44 nets for the 60 ports of numelt_ctrl"

check "a missing netlist fails" {
    mismatches [file join $work absent.sp]
} "error: cannot read [file join $work absent.sp]"

# Check the script's exit status
check "the script exits 1 on a swap" {
    script_run [planted sel_swap]
} [list 1 "connections: 2 mismatches"]

check "the script exits 1 on a netlist it cannot read" {
    script_run [planted garbled]
} [list 1 "connections: FAIL: [file join $work garbled.sp] line 32: cannot read '<<<<<<< HEAD'"]

file delete -force $work
