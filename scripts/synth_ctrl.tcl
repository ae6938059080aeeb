yosys -import

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output [expr {[info exists ::env(CTRL_SYN_OUT)] ? $::env(CTRL_SYN_OUT) : "build/ctrl/ldo_ctrl_syn.v"}]

# cells that carry no logic or only add delay
set dont_use {}
foreach cell {sg13g2_decap_* sg13g2_fill_* sg13g2_antennanp sg13g2_sighold sg13g2_dlygate*} {
    lappend dont_use -dont_use $cell
}

read_liberty -lib $liberty
read_verilog -sv -DSYNTHESIS rtl/ldo_ctrl_clock_gate.sv rtl/ldo_ctrl.sv
hierarchy -check -top ldo_ctrl
synth -top ldo_ctrl -flatten

# the clock-gate cell is the only latch
select -assert-none t:\$dlatch t:\$_DLATCH_*

dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
splitnets -ports
opt_clean -purge

# a port driven by another port needs its own buffer in SPICE
insbuf -buf sg13g2_buf_1 A X
check -assert
tee -o [file rootname $output].stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output
