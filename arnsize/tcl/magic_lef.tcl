# GDS to LEF abstract

# read the GDS that the layout script drew, then write its abstract
gds read $env(GDS)
load $env(CELL)
select top cell
lef write $env(LEF)
puts "magic: wrote $env(LEF)"
quit -noprompt
