# Magic layout script to GDS

# run the layout script, then check and write the cell
if {[catch {source $env(LAYOUT_SCRIPT)} message]} {
    puts "magic: layout script $env(LAYOUT_SCRIPT) failed: $message"
    exit 1
}
load $env(CELL)
select top cell
drc on
drc check
drc catchup
set count 0
foreach {why boxes} [drc listall why] {
    puts "magic drc: $why ([llength $boxes])"
    incr count [llength $boxes]
}
puts "magic drc: $count errors in $env(CELL)"
gds write $env(GDS)
puts "magic: wrote $env(GDS)"
quit -noprompt
