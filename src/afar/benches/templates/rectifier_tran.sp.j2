* {{ title }}
* Differential drive at {{ freq }} Hz from two antiphase ideal sources; input power = delivered power
* (ideal conjugate match). Load RL, DC pre-charge on every storage node, late integer cycles saved.
.lib {{ model_lib }} {{ corner.process }}
.temp {{ corner.temp_c }}
.options {{ options }}

{{ netlist }}

{{ dut }}
VISO iso vout 0
VP rfp 0 sin(0 {{ amplitude }} {{ freq }} 0 0 0)
VN rfn 0 sin(0 {{ amplitude }} {{ freq }} 0 0 180)
RL vout 0 {{ load_ohms }}
{% if load_amps %}IL vout 0 {{ load_amps }}
{% endif %}{% for node, volts in precharge.items() %}.ic v({{ node }})={{ '%.6f' % volts }}
{% endfor %}
.control
tran {{ tstep }} {{ tstop }} {{ tstart }} {{ tstep }}
linearize
set wr_singlescale
set wr_vecnames
wrdata out.txt v(rfp) v(rfn) i(vp) i(vn) v(vout){% for node in precharge if node != 'vout' %} v({{ node }}){% endfor %}
.endc
.end
