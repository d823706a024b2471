bridge: differential at -20 C, 50 C and 120 C for both DIR, rail drive when on, and the switches in sleep with the outputs open, loaded and held at VSS
* leakage is read with gmin at 1e-15: the default 1e-12 adds about a third to the sleeping bridge (review C3)
.option gmin=1e-15
Vdd vdd 0 {vdd}
Vlow low 0 0
Vhigh high 0 {vdd}
* powered, DIR = 0 and DIR = 1, each on its own supply source to read the bridge current
Vs0 s0 0 {vdd}
Xd0 low low p0 n0 s0 0 bridge
Vs1 s1 0 {vdd}
Xd1 high low p1 n1 s1 0 bridge
* asleep, for both DIR, with each output open, loaded to VSS and held at VSS
{% for sleeper, load in sleepers %}
{% set direction = sleeper[-1] %}
V{{ sleeper }} {{ sleeper }} 0 {vdd}
X{{ sleeper }} {{ 'low' if direction == '0' else 'high' }} high p{{ sleeper }} n{{ sleeper }} {{ sleeper }} 0 bridge
{% if load == 0 %}
Vp{{ sleeper }} p{{ sleeper }} 0 0
Vn{{ sleeper }} n{{ sleeper }} 0 0
{% elif load %}
Rp{{ sleeper }} p{{ sleeper }} 0 {{ load }}
Rn{{ sleeper }} n{{ sleeper }} 0 {{ load }}
{% endif %}
{% endfor %}
.control
{% for temp in temps %}
{% set tag = (temp | string) | replace('-', 'm') %}
option temp={{ temp }}
op
let d0_t{{ tag }}_mv = 1000 * (v(p0) - v(n0))
let d1_t{{ tag }}_mv = 1000 * (v(p1) - v(n1))
let ra0_t{{ tag }} = v(s0) - v(xd0.{{ probes.RA }})
let rb0_t{{ tag }} = v(xd0.{{ probes.RB }})
let i0_t{{ tag }} = abs(i(vs0))
let ra1_t{{ tag }} = v(xd1.{{ probes.RA }})
let rb1_t{{ tag }} = v(s1) - v(xd1.{{ probes.RB }})
let i1_t{{ tag }} = abs(i(vs1))
{% for sleeper, load in sleepers %}
let {{ sleeper }}_pga_t{{ tag }} = v({{ sleeper }}) - v(x{{ sleeper }}.{{ probes.PGA }})
let {{ sleeper }}_pgb_t{{ tag }} = v({{ sleeper }}) - v(x{{ sleeper }}.{{ probes.PGB }})
let {{ sleeper }}_nga_t{{ tag }} = v(x{{ sleeper }}.{{ probes.NGA }})
let {{ sleeper }}_ngb_t{{ tag }} = v(x{{ sleeper }}.{{ probes.NGB }})
let {{ sleeper }}_leak_t{{ tag }}_pa = 1e12 * abs(i(v{{ sleeper }}))
{% endfor %}
print d0_t{{ tag }}_mv d1_t{{ tag }}_mv ra0_t{{ tag }} rb0_t{{ tag }} i0_t{{ tag }} ra1_t{{ tag }} rb1_t{{ tag }} i1_t{{ tag }}
{% for sleeper, load in sleepers %}
print {{ sleeper }}_pga_t{{ tag }} {{ sleeper }}_pgb_t{{ tag }} {{ sleeper }}_nga_t{{ tag }} {{ sleeper }}_ngb_t{{ tag }} {{ sleeper }}_leak_t{{ tag }}_pa
{% endfor %}
{% endfor %}
.endc
.end
