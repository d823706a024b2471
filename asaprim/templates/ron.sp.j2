ron: on-resistance of {{ cell }} as a bridge switch, {{ vds * 1000 | round(1) }} mV across it
Vdd vdd 0 {vdd}
{% if polarity == "n" %}
Vd d 0 {{ vds }}
Xdut d vdd 0 0 {{ cell }}
{% else %}
Vd d vdd {{ -vds }}
Xdut d 0 vdd vdd {{ cell }}
{% endif %}
.control
op
let ron_ohm = abs({{ vds }} / i(vd))
print ron_ohm
.endc
.end
