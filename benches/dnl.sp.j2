dnl: top-plate change of the DAC as each half steps alone from its reset level, the top plates floating
.option klu
* rshunt gives a DC path to nodes on capacitors alone, as the sub-array's top plate, whose operating point
* is singular without it; at 1e20 Ohm the top plates sit 10 ppm under vdd/2 and lose no charge in the run
.option rshunt=1e20
Vss vss 0 0
Vmid mid 0 {vdd/2}
* top plates held at vdd/2 for the operating point, floating through the steps
Rtp tp mid 1e15
Rtn tn mid 1e15
{% for half, start, settled in steps %}
{% if half.endswith("H") %}
V{{ half | lower }} {{ half | lower }} 0 pwl(0 {vdd} {{ "%.6g" | format(start) }} {vdd} {{ "%.6g" | format(start + edge) }} 0)
{% else %}
V{{ half | lower }} {{ half | lower }} 0 pwl(0 0 {{ "%.6g" | format(start) }} 0 {{ "%.6g" | format(start + edge) }} {vdd})
{% endif %}
{% endfor %}
Xdut {{ ports | join(" ") | lower }} tp tn vss dac
.save v(tp) v(tn)
.control
tran {{ step }} {{ "%.6g" | format(stop) }} 0 {{ step }}
wrdata dnl.txt v(tp) v(tn)
.endc
.end
