# Run the laygo2 export of a block, save it, flatten a copy for sign-off and write GDS.
# Inputs: $env(NAZAP_EXPORT) (laygo2's Tcl), $env(NAZAP_CELL) (top cell name), $env(NAZAP_TOP) (flat name),
# $env(NAZAP_LABELS) (net labels), $env(NAZAP_PORTS) (the cell's ports, one name per line, in the cell's order).
snap internal
source $env(NAZAP_EXPORT)
set top $env(NAZAP_CELL)
load $top
# net labels from the generator: "<name> <layer> <x> <y>" per line (internal units)
if {[file exists $env(NAZAP_LABELS)]} {
    set fh [open $env(NAZAP_LABELS) r]
    while {[gets $fh line] >= 0} {
        if {[llength $line] < 4} { continue }
        lassign $line name layer x y
        box values $x $y $x $y
        label $name c $layer
    }
    close $fh
}
# the port order is the cell's own (laygo2 numbers the pins alphabetically): port i is the i-th name of the list;
# extraction writes the subcircuit's ports in this order, and sign-off holds it against the schematic's
set fh [open $env(NAZAP_PORTS) r]
set order [split [string trim [read $fh]] "\n"]
close $fh
set i 0
foreach name $order { port $name index [incr i] }
select top cell
writeall force
flatten $env(NAZAP_TOP)
load $env(NAZAP_TOP)
select top cell
# the flat cell's ports read back (Magic only warns of a name without a port): build.py holds them against the order
set names {}
for {set k 1} {$k <= [port last]} {incr k} { lappend names [port $k name] }
puts "nazap-ports $names"
save $env(NAZAP_TOP)
gds write $env(NAZAP_TOP).gds
puts "nazap: assembled $top -> $env(NAZAP_TOP) (mag, gds)"
quit -noprompt
