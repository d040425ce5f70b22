yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set source [lindex $argv 0]
set netlist [lindex $argv 1]

# Cells that abc must not pick: clock gates are placed by hand, the rest are not logic.
set dont_use {
    sg13g2_lgcp_1 sg13g2_slgcp_1 sg13g2_sighold sg13g2_antennanp
    sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1
    sg13g2_dfrbp_2 sg13g2_sdfbbp_1
}

# READ
read_liberty -lib $liberty
read_slang $source --top thoramp_seq_column
hierarchy -check -top thoramp_seq_column

# SYNTHESIS
synth -top thoramp_seq_column -flatten
dfflibmap -liberty $liberty
set abc_dont_use {}
foreach cell $dont_use { lappend abc_dont_use -dont_use $cell }
abc -liberty $liberty {*}$abc_dont_use
opt_clean -purge

# CONSTANTS AND NAMES
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert
stat -liberty $liberty

write_verilog -noattr -noexpr -nohex -nodec $netlist
