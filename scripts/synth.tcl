# Numelt logic synthesis

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set netlist build/rtl/numelt_ctrl.v
file mkdir [file dirname $netlist]

# Read and elaborate
puts "synth: reading rtl/numelt_ctrl.sv"
read_liberty -lib $liberty
read_slang rtl/numelt_ctrl.sv --top numelt_ctrl
hierarchy -check -top numelt_ctrl

# Map to the kit cells
synth -top numelt_ctrl -flatten
dfflibmap -liberty $liberty
# Area mapping is enough at 20 MHz and keeps the transistor count low
abc -liberty $liberty -script "+strash;dch,-f;map,-a"
opt_clean -purge

# Tie constants and buffer outputs that share a net
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# Report and write
check -assert
set report build/rtl/numelt_ctrl.stat
tee -q -o $report stat -liberty $liberty
set channel [open $report r]
set statistics [read $channel]
close $channel
set cells 0
set flops 0
regexp {(\d+)\s+\S+\s+cells} $statistics -> cells
foreach {match count} [regexp -all -inline {(\d+)\s+\S+\s+sg13g2_dfrbpq_1} $statistics] {
    incr flops $count
}
puts "synth: $cells cells, $flops flip-flops"
write_verilog -noattr -noexpr -nohex -nodec $netlist
puts "synth: wrote $netlist"
