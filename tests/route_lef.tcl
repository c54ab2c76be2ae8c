# Route one block alone from its LEF, with a top-level pin on the die's edge for each of its pins
set cell $::env(CELL)
set out $::env(OUT)
set iterations $::env(ITERATIONS)
set margin 40

# Read the supply pins as signals, because the detailed router routes no supply net
set source [open $::env(LEF)]
set text [string map {"USE POWER" "USE SIGNAL" "USE GROUND" "USE SIGNAL"} [read $source]]
close $source
set copy [open $out/$cell.lef w]
puts -nonewline $copy $text
close $copy
read_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $out/$cell.lef

# Write a top level with one net a pin
set master [[ord::get_db] findMaster $cell]
if {$master eq "NULL"} {
    puts "route: no macro $cell in $::env(LEF)"
    exit 1
}
set pins {}
foreach mterm [$master getMTerms] {
    lappend pins [$mterm getName]
}
set verilog [open $out/top.v w]
puts $verilog "module top ([join [lmap pin $pins {string tolower $pin}] {, }]);"
foreach pin $pins {
    puts $verilog "  inout [string tolower $pin];"
}
puts $verilog "  $cell u_cell ([join [lmap pin $pins {format {.%s(%s)} $pin [string tolower $pin]}] {, }]);"
puts $verilog "endmodule"
close $verilog
read_verilog $out/top.v
link_design top

# Place the cell's origin 40 um inside the die, then the pins on the die's edge
set width [expr {[$master getWidth] / 1000.0 + 2 * $margin}]
set height [expr {[$master getHeight] / 1000.0 + 2 * $margin}]
initialize_floorplan -die_area "0 0 $width $height" -core_area "0 0 $width $height" -site unithd
make_tracks
set instance [[ord::get_db_block] findInst u_cell]
$instance setOrigin [expr {$margin * 1000}] [expr {$margin * 1000}]
$instance setPlacementStatus FIRM
place_pins -hor_layers met3 -ver_layers met2

# Route, at most the given number of detailed-route iterations
global_route
detailed_route -droute_end_iter $iterations -output_drc $out/violations.rpt
puts "route: $cell: [detailed_route_num_drvs] violations"

# Count the nets left without a wire
set open 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getWire] eq "NULL"} {
        puts "route: $cell: net [$net getName] has no wire"
        incr open
    }
}
puts "route: $cell: [llength $pins] pins, $open nets without a wire"
