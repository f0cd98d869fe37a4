# magic -dnull -noconsole -rcfile RC tiler/build.tcl TILEFILE OUTDIR

set tile_file [lindex $argv end-1]
set outdir [lindex $argv end]
if {[catch {
    source tiler/tiler.tcl
    set ::tiler::outdir $outdir
    source $tile_file
} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt
