yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_liberty -lib $liberty
read_slang rtl/hr_counter.sv
synth -top hr_counter -flatten

# MAP ONTO THE KIT CELLS
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert

# OUTPUTS
tee -o build/rtl/hr_counter.stat stat -liberty $liberty
write_verilog -noattr build/rtl/hr_counter.v
write_json build/rtl/hr_counter.json
