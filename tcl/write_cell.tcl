set cell $::env(CELL)
set build $::env(BUILD)
source $build/tcl/$cell.tcl
select top cell
drc style drc(full)
drc check
drc catchup
set count [drc listall count]
if {$count ne ""} {
    foreach {why boxes} [drc listall why] { puts stderr "magic drc: $why ([llength $boxes])" }
    puts stderr "magic drc: $cell has errors"
    exit 1
}
file mkdir $build/mag $build/gds
gds write $build/gds/$cell.gds
set here [pwd]
cd $build/mag
save $cell
cd $here
puts "wrote $build/mag/$cell.mag $build/gds/$cell.gds"
quit -noprompt
