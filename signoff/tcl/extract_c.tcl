# Extract a cell with parasitic C only (no R) for post-layout benches. Writes $env(NAZAP_TOP).pex.spice.
# Used where a block's generator asks for it (EXTRACTION = "c"): see the generator's reason.
snap internal
load $env(NAZAP_TOP)
select top cell
extract path extfiles
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -p extfiles -o $env(NAZAP_TOP).pex.spice
puts "nazap: extracted $env(NAZAP_TOP).pex.spice (C only)"
quit -noprompt
