sar_wakeup: wake-up from a sleep with VDDG collapsed or part way and the latches in fixed states, then one conversion on the comparator stand-in
{% import "sar.j2" as sar %}
.option klu
.param lsb={0.84*vdd/1.8/512} sleep=0 high=0 dp=0 dn=0 token=0
.func bit(mask, index) {floor(mask / 2**index) - 2 * floor(mask / 2**(index + 1))}
Vdd vdd 0 {vdd}
Vss vss 0 0
* header: VDDG from its sleep level to vdd once CLK has fallen
Vg vddg 0 pwl(0 {sleep} {{ fall }}n {sleep} {{ fall + ramp }}n {vdd})
* isolation held in sleep and released once the power-gating latch has been set by CLK falling
Viso iso 0 pwl(0 {vdd} {{ release }}n {vdd} {{ "%g" | format(release + edge) }}n 0)
Vclk clk 0 pwl(0 {vdd} {{ fall }}n {vdd} {{ "%g" | format(fall + edge) }}n 0 {{ rise }}n 0 {{ "%g" | format(rise + edge) }}n {vdd})
Vin vin 0 {{ "{%g*lsb}" | format(input) }}
Xdut {{ ports | join(" ") }} sar
* LATCH STATES IN SLEEP
* CMPCLK is held low at the operating point only: with VDDG part way and the slices clear, the loop through
* the stand-in is a ring that has no DC solution.
.ic v(cmpclk)=0
{% for net, mask, index in latches %}
.ic v(xdut.{{ net }})={high*bit({{ mask }}, {{ index }})}
{% endfor %}
{{ sar.dac() }}
{{ sar.stand_in(output_delay, ready_delay, reset_delay) }}
.save{% for name in vectors %} v({{ name }}){% endfor %}

.control
set wr_vecnames
set wr_singlescale
{% for case in cases %}
alterparam sleep = {{ case.sleep }}
alterparam high = {{ case.high }}
alterparam dp = {{ case.dp }}
alterparam dn = {{ case.dn }}
alterparam token = {{ case.t }}
reset
tran {{ step }} {{ stop }}n
wrdata wake_{{ case.name }}.txt{% for name in vectors %} v({{ name }}){% endfor %}

destroy all
{% endfor %}
.endc
.end
