* {{ title }}
* The limiter alone on the rectifier's output node: storage capacitor, RL and a current source standing in for the
* rectifier (DC operating point first, so the loop starts settled); the source steps up and back by {{ '%g' % (1e6 * di) }} uA.
.lib {{ model_lib }} {{ corner.process }}
.temp {{ corner.temp_c }}
.options reltol=1e-4
{{ netlist }}
{{ dut }}
{% for b in range(3) %}VT{{ b }} trim{{ b }} 0 dc {{ trim[b] }}
{% endfor %}CST vout 0 {{ '%g' % c_store }}
RL vout 0 {{ '%g' % r_load }}
IIN 0 vout pwl(0 {{ '%g' % i0 }} {{ '%g' % t_up }} {{ '%g' % i0 }} {{ '%g' % (t_up + t_edge) }} {{ '%g' % (i0 + di) }} {{ '%g' % t_down }} {{ '%g' % (i0 + di) }} {{ '%g' % (t_down + t_edge) }} {{ '%g' % i0 }})
.control
tran {{ '%g' % t_step }} {{ '%g' % t_stop }}
wrdata step.txt v(vout)
.endc
.end
