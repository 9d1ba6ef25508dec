# OCAB test register synthesis

# check arguments
if {[llength $::argv] != 2} {
    puts stderr "usage: yosys -c rtl/ocab_testreg.tcl -- LIBERTY OUT.json"
    exit 1
}
lassign $::argv liberty json_path
if {![file exists $liberty]} {
    puts stderr "ocab_testreg: missing Liberty file $liberty"
    exit 1
}
set script_dir [file dirname [file normalize [info script]]]

# read the cells as black boxes and the register
yosys read_liberty -lib $liberty
yosys read_slang $script_dir/ocab_testreg.sv
yosys hierarchy -check -top ocab_testreg

# map to generic gates and flip-flops
yosys synth -top ocab_testreg -flatten
yosys opt_clean -purge

# map flip-flops, then logic, to kit cells
# Keep out the cells that the kit's own flow does not use.
set dont_use {sg13g2_lgcp_1 sg13g2_slgcp_1 sg13g2_sighold sg13g2_dfrbp_2 sg13g2_sdfbbp_1}
set dont_use_args {}
foreach cell $dont_use {
    lappend dont_use_args -dont_use $cell
}
yosys dfflibmap -liberty $liberty {*}$dont_use_args
yosys opt
yosys abc -liberty $liberty {*}$dont_use_args
yosys opt_clean -purge

# replace constants with tie cells and keep port nets apart
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys splitnets -ports
yosys insbuf -buf sg13g2_buf_1 A X
yosys opt_clean -purge

# check and write
yosys check -assert
yosys stat -liberty $liberty
yosys write_json $json_path
