# Link-opening sweep table

source [file join $here .. scripts opening_sweep.tcl]

# Write a program run log under a run folder
proc fake_sweep_run {root topen lines} {
    set folder [file join $root topen_$topen]
    file mkdir [file join $folder spec program tt_vddh_3.0_topen_$topen]
    set handle [open [file join $folder spec program tt_vddh_3.0_topen_$topen run.log] w]
    puts $handle [join $lines \n]
    close $handle
    return $folder
}

set names {peak_ratio unselected_max_ua fsource_rise_v fsource_open_v t_15ma_us hold_min_ma}
set good {
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
    "strobe              =  3.012520e-07"
    "t_15ma_us = 0.350594"
    "hold_min            =  1.512646e-02 at=  6.533420e-07"
    "hold_min_ma = 15.1265"
    "peak_ratio = 1.00208"
    "peak                =  6.128769e-07 at=  4.045360e-06"
    "unselected_max_ua = 0.612877"
    "fsource_rise_v = 0.973"
    "fsource_open_v = 2.91"
}

set root [file join [pwd] build tests opening_sweep]
file delete -force $root
set fast [fake_sweep_run $root 20n [lreplace $good 7 7 "unselected_max_ua = 2.4"]]
set slow [fake_sweep_run $root 1u $good]

check "figures come out in the order asked, padded measures skipped" {
    run_figures $slow $names
} {1.00208 0.612877 0.973 2.91 0.350594 15.1265}

check "each run keeps its own figures, in both orders" {
    list [lindex [sweep_rows [list $fast $slow] $names] 0 2] [lindex [sweep_rows [list $slow $fast] $names] 0 2]
} {2.4 0.612877}

check "table has a header and one row per run" {
    sweep_table [sweep_rows [list $fast] {peak_ratio t_15ma_us}] {peak_ratio t_15ma_us}
} [list "topen     peak_ratio  t_15ma_us" "20n       1.00208     0.350594"]

check "a missing figure fails" {
    run_figures [fake_sweep_run $root 50n [lreplace $good 4 4]] $names
} "error: hold_min_ma missing from [file join $root topen_50n spec program tt_vddh_3.0_topen_50n run.log]"

check "a garbled figure fails" {
    run_figures [fake_sweep_run $root 100n [lreplace $good 5 5 "peak_ratio = 1.0o2"]] $names
} "error: peak_ratio is not a number in [file join $root topen_100n spec program tt_vddh_3.0_topen_100n run.log]: 1.0o2"

check "a figure printed as nan fails" {
    run_figures [fake_sweep_run $root 100n [lreplace $good 5 5 "peak_ratio = nan"]] $names
} "error: peak_ratio is not a number in [file join $root topen_100n spec program tt_vddh_3.0_topen_100n run.log]: nan"

check "a figure printed twice fails" {
    run_figures [fake_sweep_run $root 200n [linsert $good end "t_15ma_us = 0.4"]] $names
} "error: t_15ma_us printed twice in [file join $root topen_200n spec program tt_vddh_3.0_topen_200n run.log]"

check "a simulator stop fails" {
    run_figures [fake_sweep_run $root 500n [linsert $good 2 "doAnalyses: TRAN:  Timestep too small; time = 2.6e-06"]] $names
} "error: simulator error in [file join $root topen_500n spec program tt_vddh_3.0_topen_500n run.log]: doAnalyses: TRAN:  Timestep too small; time = 2.6e-06"

check "a run without a log fails" {
    file mkdir [file join $root topen_2u]
    sweep_rows [list [file join $root topen_2u]] $names
} "error: expected one run log under [file join $root topen_2u], found 0"

check "a folder without its opening time fails" {
    file mkdir [file join $root program]
    sweep_rows [list [file join $root program]] $names
} "error: run folder [file join $root program] is not named topen_VALUE"

file delete -force $root
