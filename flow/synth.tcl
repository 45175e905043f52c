# lna_test_ctrl onto the sg13g2 standard cells at 1.2 V, typical

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set cells_spice $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
set out build/logic
file mkdir $out

read_liberty -lib $liberty
read_slang rtl/lna_test_ctrl.sv --top lna_test_ctrl
hierarchy -check -top lna_test_ctrl

synth -top lna_test_ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# constants and shorted ports
setundef -zero
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean
yosys rename -enumerate -pattern u% t:*
yosys rename -enumerate -pattern n% w:*
check -assert -noinit

tee -q -o $out/stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr $out/lna_test_ctrl_gates.v
write_json $out/lna_test_ctrl.json

exec python3 flow/spice_netlist.py $out/lna_test_ctrl.json $cells_spice $out/lna_test_ctrl.spice
