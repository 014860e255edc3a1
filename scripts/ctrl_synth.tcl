# Control logic synthesis to sky130_fd_sc_hd
# Run from the repository root as: yosys -c scripts/ctrl_synth.tcl

if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
    set pdk_root $::env(PDK_ROOT)
} else {
    set pdk_root /opt/pdk
}
set liberty [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set source rtl/cerastep_ctrl.sv
set outdir build/ctrl
foreach path [list $liberty $source] {
    if {![file readable $path]} {
        puts stderr "ctrl_synth: cannot read $path"
        exit 1
    }
}
file mkdir $outdir

# Check the source with slang
puts "ctrl_synth: checking $source"
yosys read_slang $source
yosys design -reset

# Elaborate with the built-in frontend
# slang lowers the clear into the latch gate and data (a race when rst_n rises with load low),
# while the built-in frontend keeps it as the latch's own asynchronous reset.
puts "ctrl_synth: synthesising cerastep_ctrl"
yosys read_verilog -sv $source
yosys read_liberty -lib $liberty
yosys scratchpad -set proc.latches info
yosys synth -top cerastep_ctrl -flatten

# Map latches and gates to the kit
yosys dfflibmap -liberty $liberty -dont_use *lpflow*
yosys abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
yosys opt_clean -purge

# Buffer the mode pins that pass straight through, because a subcircuit can't show one net as two ports
yosys insbuf -buf sky130_fd_sc_hd__buf_2 A X

# Refuse any latch or gate left unmapped, and any latch without its clear
yosys select -assert-none t:\$*
yosys select -assert-count 7 t:sky130_fd_sc_hd__dlrtp_*
yosys check -assert

# Write the netlists and the cell count
yosys tee -q -o $outdir/cell_count.txt stat -liberty $liberty
yosys write_blif $outdir/cerastep_ctrl.blif
yosys write_verilog -noattr $outdir/cerastep_ctrl.v
set handle [open $outdir/cerastep_ctrl.blif]
set cell_total [regexp -all -line {^\.subckt } [read $handle]]
close $handle
puts "ctrl_synth: wrote $outdir/cerastep_ctrl.blif and $outdir/cerastep_ctrl.v ($cell_total cells)"
