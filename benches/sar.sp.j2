sar: conversions of thirteen codes back to back on a comparator stand-in and an ideal DAC, each input held at its code's centre
{% import "sar.j2" as sar %}
.option klu
.param lsb={0.84*vdd/1.8/512}
Vdd vdd 0 {vdd}
Vss vss 0 0
* VDDG collapsed at the operating point and switched on after CLK falls, as after a sleep
Vg vddg 0 pwl(0 0 {{ schedule[0][0] }}n 0 {{ schedule[0][0] + ramp }}n {vdd})
Viso iso 0 0
Vclk clk 0 pwl(0 {vdd}
{% for fall, rise, _ in schedule %}
+ {{ fall }}n {vdd} {{ "%g" | format(fall + edge) }}n 0 {{ rise }}n 0 {{ "%g" | format(rise + edge) }}n {vdd}
{% endfor %}
+ )
* each input from its conversion's CLK falling
Vin vin 0 pwl(0 {{ "{%g*lsb}" | format(schedule[0][2]) }}
{% for index in range(1, schedule | length) %}
+ {{ schedule[index][0] }}n {{ "{%g*lsb}" | format(schedule[index - 1][2]) }} {{ "%g" | format(schedule[index][0] + edge) }}n {{ "{%g*lsb}" | format(schedule[index][2]) }}
{% endfor %}
+ )
Xdut {{ ports | join(" ") }} sar
{{ sar.dac() }}
{{ sar.stand_in(output_delay, ready_delay, reset_delay) }}
.save{% for name in vectors %} v({{ name }}){% endfor %}

.control
set wr_vecnames
set wr_singlescale
tran {{ step }} {{ stop }}n
wrdata sar.txt{% for name in vectors %} v({{ name }}){% endfor %}

.endc
.end
