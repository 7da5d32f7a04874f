# Magic full DRC of one GDS cell. Env: GDS, CELL, OUT (result file).
# OUT lines: "error <why>" when the GDS or the cell is not there (nothing else follows); else "bbox x0 y0 x1 y1"
# (microns: what Magic loaded, held against the GDS by afar.signoff.drc), "count N", then per violated rule
# "why<TAB>message<TAB>number of boxes<TAB>first boxes (Magic internal units, 0.005 um here)".
set f [open $env(OUT) w]
if {![file readable $env(GDS)]} {
    puts $f "error GDS $env(GDS) is not readable"
    close $f
    quit -noprompt
}
gds read $env(GDS)
# `load` of a name the GDS does not hold makes a new empty cell, whose DRC count is 0: refuse it
if {[lsearch -exact [cellname list allcells] $env(CELL)] < 0} {
    puts $f "error cell $env(CELL) is not in $env(GDS) (cells: [cellname list allcells])"
    close $f
    quit -noprompt
}
load $env(CELL)
select top cell
units microns
puts $f "bbox [box values]"
drc style drc(full)
drc check
drc catchup
set n [drc list count total]
puts $f "count $n"
foreach {msg boxes} [drc listall why] {
    puts $f "why\t$msg\t[llength $boxes]\t[lrange $boxes 0 4]"
}
close $f
quit -noprompt
