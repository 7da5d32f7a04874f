# Magic extraction of one GDS cell. Env: GDS, CELL, DIR (output folder), RC (1 = also write the R+C netlist).
gds read $env(GDS)
load $env(CELL)
select top cell
cd $env(DIR)
extract path .
extract all
ext2spice lvs
ext2spice -o $env(CELL).spice
ext2spice lvs
ext2spice cthresh 0
ext2spice -o $env(CELL)_c.spice
if {$env(RC) == 1} {
    extract do resistance
    extract all
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -o $env(CELL)_rc.spice
}
quit -noprompt
