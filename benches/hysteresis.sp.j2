hysteresis: comparator threshold on a ramp up and the same ramp down, about the threshold
{% import "threshold.j2" as threshold %}
.option klu
.param lsb={0.84*vdd/1.8/512} centre=0 span=0
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} {{ t_first }} 50p 50p {{ t_high }} {{ period }})
Vinp inp 0 pwl(0 {vdd/2 + (centre - span/2)*lsb/2} {{ t_ramp }} {vdd/2 + (centre + span/2)*lsb/2} {{ t_stop }} {vdd/2 + (centre - span/2)*lsb/2})
Vinn inn 0 pwl(0 {vdd/2 - (centre - span/2)*lsb/2} {{ t_ramp }} {vdd/2 - (centre + span/2)*lsb/2} {{ t_stop }} {vdd/2 - (centre - span/2)*lsb/2})
Xdut inp inn clk outp outn rdy vdd vss comparator
Cload_p outp 0 {{ c_load }}
Cload_n outn 0 {{ c_load }}
Cload_r rdy 0 {{ c_load }}
.save v(clk) v(inp) v(inn) v(outp) v(outn)
.control
{{ threshold.search("centre", steps, t_decided, t_read, step, "hysteresis_search.txt", max_step) -}}

* ramps up and down about the threshold
alterparam centre = $threshold
alterparam span = {{ span }}
reset
tran {{ step }} {{ t_stop }} 0 {{ max_step }}
wrdata hysteresis.txt v(clk) v(inp)-v(inn) v(outp)
.endc
.end
