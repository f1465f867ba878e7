# Run the laygo2 export of a block, save it, flatten a copy for sign-off and write GDS.
# Inputs: $env(NAZAP_EXPORT) (laygo2's Tcl), $env(NAZAP_CELL) (top cell name), $env(NAZAP_TOP) (flat name).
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
select top cell
writeall force
flatten $env(NAZAP_TOP)
load $env(NAZAP_TOP)
select top cell
save $env(NAZAP_TOP)
gds write $env(NAZAP_TOP).gds
puts "nazap: assembled $top -> $env(NAZAP_TOP) (mag, gds)"
quit -noprompt
