# Run time report

source [file join $here .. scripts runtime.tcl]

# Lay out a run tree with known times
proc fake_run {root bench corner deck_time log_time} {
    set folder [file join $root numelt spec $bench $corner]
    file mkdir $folder
    close [open [file join $folder run.sp] w]
    close [open [file join $folder run.log] w]
    file mtime [file join $folder run.sp] $deck_time
    file mtime [file join $folder run.log] $log_time
}

set root [file join [pwd] build tests runtime]
file delete -force $root
fake_run $root load tt 1000 1030
fake_run $root load ss 1000 1100
fake_run $root program tt 2000 2007

check "two benches, summed per bench" {
    report [run_times $root]
} [list "load           2 runs     130 s" "program        1 runs       7 s" "total          3 runs     137 s"]

check "unequal runs in both orders give the same sum" {
    file mtime [file join $root numelt spec load tt run.log] 1100
    file mtime [file join $root numelt spec load ss run.log] 1030
    lindex [report [run_times $root]] 0
} "load           2 runs     130 s"

check "a log without its deck fails" {
    file delete [file join $root numelt spec program tt run.sp]
    run_times $root
} "error: no deck beside [file join $root numelt spec program tt run.log]"

file delete -force $root
