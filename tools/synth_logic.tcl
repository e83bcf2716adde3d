# dll_ctrl onto the ASAP7 LVT cells at TT, the cell set of the stock flow with ASAP7_USE_VT=LVT
# environment: RTL, LIB_DIR (the platform's lib/NLDM), OUT (folder for the netlist and log)

set libs [list \
    $::env(LIB_DIR)/asap7sc7p5t_AO_LVT_TT_nldm_211120.lib.gz \
    $::env(LIB_DIR)/asap7sc7p5t_INVBUF_LVT_TT_nldm_220122.lib.gz \
    $::env(LIB_DIR)/asap7sc7p5t_OA_LVT_TT_nldm_211120.lib.gz \
    $::env(LIB_DIR)/asap7sc7p5t_SIMPLE_LVT_TT_nldm_211120.lib.gz \
    $::env(LIB_DIR)/asap7sc7p5t_SEQ_LVT_TT_nldm_220123.lib]
set dont_use {-dont_use *x1p*_ASAP7* -dont_use *xp*_ASAP7* -dont_use SDF* -dont_use ICG*}

foreach lib $libs {
    yosys read_liberty -lib $lib
}
yosys read_slang $::env(RTL)
yosys synth -top dll_ctrl -flatten

set liberty {}
foreach lib $libs {
    lappend liberty -liberty $lib
}
yosys dfflibmap {*}$liberty {*}$dont_use
yosys opt
yosys abc {*}$liberty {*}$dont_use
yosys hilomap -singleton -hicell TIEHIx1_ASAP7_75t_L H -locell TIELOx1_ASAP7_75t_L L
yosys opt_clean -purge
yosys check -assert
yosys select -assert-none t:\$_*
yosys tee -o $::env(OUT)/stat.txt stat
yosys write_json $::env(OUT)/dll_ctrl.json

# functional models of the cells, for Icarus
yosys design -reset
foreach lib $libs {
    yosys read_liberty -ignore_miss_func $lib
}
yosys write_verilog -noattr $::env(OUT)/cells.v
