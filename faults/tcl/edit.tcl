# Apply planted-fault edits to a copy of a flat cell: lines "paint|erase <layer> x1 y1 x2 y2"
# (internal units) from $env(NAZAP_EDITS); then save the cell and rewrite its GDS.
snap internal
load $env(NAZAP_TOP)
set fh [open $env(NAZAP_EDITS) r]
while {[gets $fh line] >= 0} {
    if {[llength $line] < 6} { continue }
    lassign $line op layer x1 y1 x2 y2
    box values $x1 $y1 $x2 $y2
    $op $layer
    puts "nazap: $op $layer $x1 $y1 $x2 $y2"
}
close $fh
select top cell
save $env(NAZAP_TOP)
gds write $env(NAZAP_TOP).gds
quit -noprompt
