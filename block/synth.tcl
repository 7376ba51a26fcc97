# Yosys synthesis of the wake-up block, hierarchy kept per domain: yosys -c block/synth.tcl
# with KIT_LIB, LUMORA_LIB and OUT set
yosys -import

set kit_lib $::env(KIT_LIB)
set lumora_lib $::env(LUMORA_LIB)
set out $::env(OUT)

# AON_L's don't-use list, one glob a line
set aon_l_dont_use {}
set list [open block/aon_l.dont_use]
foreach line [split [read $list] "\n"] {
    set line [string trim $line]
    if {$line ne "" && [string index $line 0] ne "#"} {
        lappend aon_l_dont_use -dont_use $line
    }
}
close $list

# The kit platform's don't-use cells for the 1.2 V domains
set dont_use {-dont_use sg13g2_lgcp_1 -dont_use sg13g2_sighold -dont_use sg13g2_slgcp_1 -dont_use sg13g2_dfrbp_2}

read_liberty -lib $kit_lib
read_liberty -lib $lumora_lib
read_verilog -sv block/rtl/wakeup.v
hierarchy -check -top wakeup

synth -top wakeup

dfflibmap -liberty $kit_lib {*}$aon_l_dont_use aon_l
abc -liberty $kit_lib {*}$aon_l_dont_use aon_l
dfflibmap -liberty $kit_lib {*}$dont_use aon_h sw
abc -liberty $kit_lib {*}$dont_use aon_h sw
opt_clean -purge

check -assert
tee -q -o $out/synth_stat.txt stat -liberty $kit_lib -liberty $lumora_lib
write_verilog -noattr $out/wakeup.v
write_json $out/wakeup.json
