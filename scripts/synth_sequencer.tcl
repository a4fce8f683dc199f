yosys -import

# ABC hangs when TMPDIR is long
set ::env(TMPDIR) /tmp

if {[info exists ::env(PDK_ROOT)]} {
    set pdk_root $::env(PDK_ROOT)
} else {
    set pdk_root /opt/pdk
}
set liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

file mkdir build

# elaborate
read_liberty -lib $liberty
read_slang rtl/csi_sequencer.sv --top csi_sequencer
hierarchy -check -top csi_sequencer
synth -top csi_sequencer -flatten

# map to sky130_fd_sc_hd
dfflibmap -liberty $liberty
opt -purge
abc -liberty $liberty
opt_clean -purge

# tie cells
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert

# phases straight from flip-flops, so no decoded phase can glitch
select -assert-count 16 o:ph_* %ci1 c:* %i t:sky130_fd_sc_hd__df* %i
select -assert-none o:ph_* %ci1 c:* %i t:sky130_fd_sc_hd__df* %d
stat -liberty $liberty

# named-port netlists
hierarchy -top csi_sequencer -purge_lib
write_verilog -noattr -noexpr build/csi_sequencer.v
write_json build/csi_sequencer.json
