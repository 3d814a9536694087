# Synthesis of the phase controller onto sg13g2_stdcell (run with yosys -c)

set root [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

yosys read_slang $root/rtl/phase_controller.sv --top phase_controller
yosys read_liberty -lib $liberty
yosys synth -top phase_controller -flatten

# registers
yosys dfflegalize -cell {$_DFF_PN0_} 01 -cell {$_DFF_PN1_} 01 -cell {$_DFF_NN0_} 01 -cell {$_DFF_NN1_} 01
yosys techmap -map $root/scripts/sg13g2_set_flops.v
yosys techmap
yosys dfflibmap -liberty $liberty
yosys opt -purge

# logic
yosys abc -liberty $liberty
yosys opt_clean -purge
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys splitnets -ports
yosys opt_clean -purge

yosys tee -o $root/build/phase_controller_cells.txt stat -liberty $liberty
yosys write_verilog -noattr -noexpr $root/build/phase_controller_synth.v
