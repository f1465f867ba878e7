# Generate the device primitives of a block with Magic's parametric generators.
# Input: $env(NAZAP_PRIMS), one line per cell: "<cell> <device> <key> <value> ...".
# Each cell gets one generated device instance; files are written to the current folder.
snap internal
set fh [open $env(NAZAP_PRIMS) r]
while {[gets $fh line] >= 0} {
    if {[string trim $line] eq ""} { continue }
    set cell [lindex $line 0]
    set device [lindex $line 1]
    set params [lrange $line 2 end]
    load $cell
    box 0 0 0 0
    magic::gencell sky130::$device dev {*}$params
    puts "nazap: generated $cell ($device $params)"
}
close $fh
writeall force
quit -noprompt
