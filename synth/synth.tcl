yosys -import

if {[info exists ::env(PDK_ROOT)]} {
    set pdk_root $::env(PDK_ROOT)
} else {
    set pdk_root /opt/pdk
}
set liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# probe and low-power cells are the flow's dont-use set
set dont_use {}
foreach pattern {sky130_fd_sc_hd__probe* sky130_fd_sc_hd__lpflow_*} {
    lappend dont_use -dont_use $pattern
}

read_liberty -lib $liberty
read_slang rtl/eupcram_ctrl.sv --top eupcram_ctrl
hierarchy -check -top eupcram_ctrl
synth -top eupcram_ctrl -flatten
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# scalar inner nets and no port aliases, so the netlist maps one to one
splitnets -format _
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge
check -assert
stat -liberty $liberty

file mkdir build/ctrl
write_verilog -noattr -noexpr -nohex -nodec build/ctrl/eupcram_ctrl.v
