# trim_sar on the kit's standard cells, typical Liberty view, for its leakage
# run from the repository root, with build/synth in place
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_liberty -lib $liberty
read_slang rtl/trim_sar.sv
synth -top trim_sar -flatten

# cells
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean

# The constant D of the synchroniser needs a tie cell, since the netlist has
# no supply nets of its own until the converter adds them.
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

check -assert
stat -liberty $liberty
write_json build/synth/trim_sar_cells.json
