# Extract a cell without parasitic R: devices and connectivity for LVS ($env(NAZAP_TOP).lvs.spice), or,
# with $env(NAZAP_OUT) = pex, also every parasitic C ($env(NAZAP_TOP).pex.spice, the C-only view).
snap internal
load $env(NAZAP_TOP)
select top cell
extract path extfiles
extract all
ext2spice lvs
set out lvs
if {[info exists env(NAZAP_OUT)] && $env(NAZAP_OUT) eq "pex"} {
    ext2spice cthresh 0
    set out pex
}
ext2spice -p extfiles -o $env(NAZAP_TOP).$out.spice
puts "nazap: extracted $env(NAZAP_TOP).$out.spice"
quit -noprompt
