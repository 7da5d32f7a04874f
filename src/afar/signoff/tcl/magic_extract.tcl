# Magic extraction of one GDS cell. Env: GDS, CELL, DIR (output folder), RC (1 = also write the R+C netlist),
# EXTRESIST_TOLERANCE (extresist tolerance) and CTHRESH (ext2spice cthresh, fF), both from spec [views.extracted].
gds read $env(GDS)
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
