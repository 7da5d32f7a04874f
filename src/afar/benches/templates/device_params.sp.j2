* {{ title }}
* One MOS (source at 0), mirrored for PMOS by sign s={{ s }}: every bias below is s*magnitude.
* Writes |Id| for the linear (per body bias), saturation and output sweeps, and Cgg and the drain junction capacitance (capbd) from the
* small-signal operating point along DC sweeps.
.lib {{ model_lib }} {{ corner.process }}
.temp {{ corner.temp_c }}
.options reltol=1e-5 abstol=1e-15 gmin=1e-15

{{ device_line }}
VD d 0 0
VG g 0 dc 0 ac 1
VB b 0 0

.control
save i(vd) @{{ inst }}[cgg] @{{ inst }}[capbd]
{% for vsb in vsb_list %}alter VB dc={{ '%g' % (-s * vsb) }}
alter VD dc={{ '%g' % (s * vds_lin) }}
dc VG 0 {{ '%g' % (s * vmax) }} {{ '%g' % (s * vstep) }}
wrdata lin_{{ loop.index0 }}.txt i(vd)
{% endfor %}alter VB dc=0
alter VD dc={{ '%g' % (s * vds_sat) }}
dc VG 0 {{ '%g' % (s * vmax) }} {{ '%g' % (s * vstep) }}
wrdata sat.txt i(vd)
{% for vg in vg_out %}alter VG dc={{ '%g' % (s * vg) }}
dc VD 0 {{ '%g' % (s * vmax) }} {{ '%g' % (s * vstep) }}
wrdata out_{{ loop.index0 }}.txt i(vd)
{% endfor %}alter VD dc=0
dc VG 0 {{ '%g' % (s * vmax) }} {{ '%g' % (s * vstep) }}
wrdata cgg.txt @{{ inst }}[cgg]
alter VG dc=0
dc VD 0 {{ '%g' % (s * vmax) }} {{ '%g' % (s * vstep) }}
wrdata cj.txt @{{ inst }}[capbd]
* gate-drain (overlap) capacitance: device off, drain at AC ground, 1 V AC on the gate
alter VD dc={{ '%g' % (s * vds_ac) }}
ac lin 1 {{ freq }} {{ freq }}
wrdata cgd.txt i(vd)
.endc
.end
