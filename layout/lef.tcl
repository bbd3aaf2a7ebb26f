# magic -dnull -noconsole -rcfile sky130A.magicrc layout/lef.tcl, with GDS, CELL and LEF in the environment
if {[catch {
    gds read $::env(GDS)
    load $::env(CELL)
    lef write $::env(LEF) -hide
} message]} {
    puts stderr "lef: $message"
    exit 1
}
quit -noprompt
