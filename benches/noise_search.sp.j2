noise: bias over the first cycle at zero input, and the threshold by bisection
{% import "threshold.j2" as threshold %}
.include "{{ header }}"
.include "{{ netlist }}"
.option klu
.param lsb={0.84*vdd/1.8/512} centre=0
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} {{ first }} 50p 50p {{ high }} {{ period }})
Vinp inp 0 {vdd/2 + centre*lsb/2}
Vinn inn 0 {vdd/2 - centre*lsb/2}
Xdut inp inn clk outp outn rdy vdd 0 {{ cell }}
Cload_p outp 0 5f
Cload_n outn 0 5f
Cload_r rdy 0 5f
.control
tran {{ step }} {{ hold }} 0 {{ step }}
wrdata bias.txt {{ vectors }}
destroy all

{{ threshold.search("centre", steps, decided, read, step, "search.txt") -}}
.endc
.end
