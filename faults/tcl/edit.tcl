# Apply planted-fault edits to a copy of a flat cell: lines "paint|erase <layer> x1 y1 x2 y2"
# (internal units) from $env(NAZAP_EDITS); then save the cell and rewrite its GDS. An empty list is the
# no-op edit of the unedited reference copy: the cell is loaded, saved and written to GDS the same way.
# Prints "nazap-edits <n>" (the operations applied) for the caller to check against the list it wrote;
# a line that is neither blank nor a well-formed operation is reported as "nazap-edit-bad" and not applied.
snap internal
load $env(NAZAP_TOP)
set applied 0
set fh [open $env(NAZAP_EDITS) r]
while {[gets $fh line] >= 0} {
    if {[string trim $line] eq ""} { continue }
    if {[llength $line] != 6 || [lindex $line 0] ni {paint erase}} {
        puts "nazap-edit-bad {$line}"
        continue
    }
    lassign $line op layer x1 y1 x2 y2
    box values $x1 $y1 $x2 $y2
    $op $layer
    incr applied
    puts "nazap: $op $layer $x1 $y1 $x2 $y2"
}
close $fh
puts "nazap-edits $applied"
select top cell
save $env(NAZAP_TOP)
gds write $env(NAZAP_TOP).gds
quit -noprompt
