# The kit platform's power grid on a small core, with the rows and every box of the
# via stacks that pdngen drops on VDD and VSS written to GRID_PADS_OUT.

set kit_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set here [file dirname [file normalize [info script]]]

read_lef $kit_lef/sg13g2_tech.lef
read_lef $kit_lef/sg13g2_stdcell.lef
read_verilog $here/top.v
link_design grid_pads
initialize_floorplan -die_area {0 0 120 120} -core_area {20 20 100 100} -site CoreSite
source $platform/pdn.tcl
pdngen

set block [ord::get_db_block]
set out [open $::env(GRID_PADS_OUT) w]
puts $out "DBU [$block getDbUnitsPerMicron]"
set core [$block getCoreArea]
puts $out "CORE [$core xMin] [$core yMin] [$core xMax] [$core yMax]"
foreach row [$block getRows] {
    set box [$row getBBox]
    puts $out "ROW [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
}

# one line a via box, in database units, numbered by the via it belongs to
set index 0
foreach name {VDD VSS} {
    foreach swire [[$block findNet $name] getSWires] {
        foreach sbox [$swire getWires] {
            if {![$sbox isVia]} continue
            set via [$sbox getBlockVia]
            if {$via eq "NULL"} { set via [$sbox getTechVia] }
            lassign [$sbox getViaXY] x y
            incr index
            foreach box [$via getBoxes] {
                set layer [$box getTechLayer]
                if {$layer eq "NULL"} continue
                puts $out "VIA $index $name [$layer getName] [expr {[$box xMin] + $x}] [expr {[$box yMin] + $y}]\
                    [expr {[$box xMax] + $x}] [expr {[$box yMax] + $y}]"
            }
        }
    }
}
puts $out END
close $out
