# Magic full DRC of one GDS cell. Env: GDS, CELL, OUT (result file).
# OUT lines: "count N", then per violated rule "why<TAB>message<TAB>number of boxes<TAB>first boxes (Magic internal units, 0.005 um here)".
gds read $env(GDS)
load $env(CELL)
select top cell
drc style drc(full)
drc check
drc catchup
set n [drc list count total]
set f [open $env(OUT) w]
puts $f "count $n"
foreach {msg boxes} [drc listall why] {
    puts $f "why\t$msg\t[llength $boxes]\t[lrange $boxes 0 4]"
}
close $f
quit -noprompt
