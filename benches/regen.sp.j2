regen: StrongARM latch regeneration from a small input about the threshold
{% import "threshold.j2" as threshold %}
.option klu
.param lsb={0.84*vdd/1.8/512} trial=0
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} {{ t_rise }} 20p 20p {{ t_high }} {{ period }})
Vinp inp 0 {vdd/2 + trial*lsb/2}
Vinn inn 0 {vdd/2 - trial*lsb/2}
Xdut inp inn clk outp outn rdy vdd vss comparator
Cload_p outp 0 {{ c_load }}
Cload_n outn 0 {{ c_load }}
Cload_r rdy 0 {{ c_load }}
.control
{{ threshold.search("trial", steps, t_decided, t_read, search_step, "regen_search.txt") }}
let value = $threshold + {{ vin }}
set value = "$&value"
alterparam trial = $value
reset
tran {{ step }} {{ stop }}
wrdata regen.txt v(clk) v(xdut.ap) v(xdut.an)
.endc
.end
