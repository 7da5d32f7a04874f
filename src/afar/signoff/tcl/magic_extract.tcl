# Magic extraction of one GDS cell. Env: GDS, CELL, DIR (output folder), RC (1 = also write the R+C netlist),
# EXTRESIST_TOLERANCE (extresist tolerance) and CTHRESH (ext2spice cthresh, fF), both from spec [views.extracted].
# A GDS that is not there or does not hold CELL writes no netlist (`load` would make an empty cell to extract).
if {![file readable $env(GDS)]} {
    puts stderr "error GDS $env(GDS) is not readable"
    quit -noprompt
}
gds read $env(GDS)
if {[lsearch -exact [cellname list allcells] $env(CELL)] < 0} {
    puts stderr "error cell $env(CELL) is not in $env(GDS) (cells: [cellname list allcells])"
    quit -noprompt
}
load $env(CELL)
select top cell
cd $env(DIR)
extract path .
extract all
ext2spice lvs
ext2spice -o $env(CELL).spice
ext2spice lvs
ext2spice cthresh $env(CTHRESH)
ext2spice -o $env(CELL)_c.spice
if {$env(RC) == 1} {
    extract do resistance
    extract all
    ext2sim labels on
    ext2sim
    extresist tolerance $env(EXTRESIST_TOLERANCE)
    extresist all
    ext2spice lvs
    ext2spice cthresh $env(CTHRESH)
    ext2spice extresist on
    ext2spice -o $env(CELL)_rc.spice
}
quit -noprompt
