# Full DRC of a cell with Magic: prints "nazap-drc <count>" and one "nazap-drc-rule <rule> <n>" per rule.
# Input: $env(NAZAP_TOP), the cell (a .mag in the current folder).
snap internal
load $env(NAZAP_TOP)
select top cell
box grow c 2um
drc style drc(full)
drc check
drc catchup
set total 0
foreach {why boxes} [drc listall why] {
    set n [llength $boxes]
    incr total $n
    puts "nazap-drc-rule {$why} $n"
    foreach b [lrange $boxes 0 3] { puts "nazap-drc-box {$why} $b" }
}
puts "nazap-drc $total"
select top cell
puts "nazap-bbox [box values]"
quit -noprompt
