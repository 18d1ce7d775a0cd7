# thermo_ctrl onto sky130_fd_sc_hd, for the transistor-level active-current bench
set liberty $::env(LIBERTY)
yosys read_liberty -lib $liberty
yosys read_slang rtl/thermo_ctrl.sv
yosys synth -top thermo_ctrl -flatten
yosys dfflibmap -liberty $liberty -dont_use *lpflow*
yosys abc -liberty $liberty -dont_use *lpflow*
yosys hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge
yosys tee -o build/synth/thermo_ctrl.stat stat -liberty $liberty
yosys write_json build/synth/thermo_ctrl.json
