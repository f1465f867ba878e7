# Extract a cell without parasitics: devices and connectivity for LVS ($env(NAZAP_TOP).lvs.spice).
snap internal
load $env(NAZAP_TOP)
select top cell
extract path extfiles
extract all
ext2spice lvs
ext2spice -p extfiles -o $env(NAZAP_TOP).lvs.spice
puts "nazap: extracted $env(NAZAP_TOP).lvs.spice"
quit -noprompt
