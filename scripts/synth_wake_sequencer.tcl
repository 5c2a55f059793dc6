yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set mapped [lindex $argv 0]

# READ
read_liberty -lib $liberty
yosys read_slang rtl/wake_sequencer.sv --top wake_sequencer
hierarchy -check -top wake_sequencer

# GENERIC SYNTHESIS
synth -top wake_sequencer -flatten

# MAP TO SG13G2_STDCELL
dfflibmap -liberty $liberty -dont_use *sdf* -dont_use *dl*
opt
abc -liberty $liberty -dont_use *dly* -dont_use *ebufn* -dont_use *einvn* -dont_use *lgcp* -dont_use *sighold* -dont_use *antenna*
opt_clean -purge

# CONSTANTS AND CLEANUP
insbuf -buf sg13g2_buf_1 A X
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
splitnets -ports
opt_clean -purge
check -assert
tee -o [file rootname $mapped].stat stat -liberty $liberty

# OUTPUT
write_verilog -noattr -noexpr -nohex -nodec $mapped
