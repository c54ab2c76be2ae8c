# Write a LEF abstract of one cell from its GDS
set cell $::env(CELL)
gds read build/gds/$cell.gds
load $cell
select top cell

# Only labels on pin shapes are ports, so a label that names an inner net stays a label

# Read the netlist's port table: name, direction and use
set ports {}
set file [open build/netlist/$cell.ports]
foreach line [split [read $file] "\n"] {
    if {[string match "#*" $line] || [string trim $line] eq ""} continue
    lassign $line name direction use
    if {[llength $line] != 3 || $direction ni {input output inout} || $use ni {signal power ground}} {
        puts stderr "lef: bad line in build/netlist/$cell.ports: $line"
        exit 1
    }
    lappend ports $line
}
close $file

# Refuse a port with no label in the layout, or a label of no port
set labelled {}
for {set index [port first]} {$index >= 0 && $index <= [port last]} {incr index} {
    # Magic's port numbers can skip, and a skipped one has no name
    set name [port $index name]
    if {$name ne ""} {lappend labelled $name}
}
set listed [lmap row $ports {lindex $row 0}]
if {[lsort -unique $labelled] ne [lsort $listed]} {
    puts stderr "lef: the layout labels [lsort -unique $labelled] and the netlist has [lsort $listed]"
    exit 1
}

# Give each pin its direction and use
foreach row $ports {
    lassign $row name direction use
    port $name class $direction
    port $name use $use
}

lef write build/lef/$cell.lef -hide
quit -noprompt
