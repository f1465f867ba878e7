# Extract a cell with parasitic R and C for post-layout benches. Writes $env(NAZAP_TOP).pex.spice.
snap internal
load $env(NAZAP_TOP)
select top cell
extract path extfiles
extract do resistance
extract all
ext2sim labels on
ext2sim -p extfiles
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -p extfiles -o $env(NAZAP_TOP).pex.spice
puts "nazap: extracted $env(NAZAP_TOP).pex.spice"
quit -noprompt
