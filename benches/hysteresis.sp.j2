hysteresis: comparator threshold on a ramp up and the same ramp down
.param vspan={{ span }}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} {{ t_first }} 50p 50p {{ t_high }} {{ period }})
Vinp inp 0 pwl(0 {vdd/2 - vspan/4} {{ t_ramp }} {vdd/2 + vspan/4} {{ t_stop }} {vdd/2 - vspan/4})
Vinn inn 0 pwl(0 {vdd/2 + vspan/4} {{ t_ramp }} {vdd/2 - vspan/4} {{ t_stop }} {vdd/2 + vspan/4})
Xdut inp inn clk outp outn rdy vdd vss comparator
Cload_p outp 0 {{ c_load }}
Cload_n outn 0 {{ c_load }}
Cload_r rdy 0 {{ c_load }}
.tran {{ step }} {{ t_stop }} 0 {{ step }}
.control
run
wrdata hysteresis.txt v(clk) v(inp)-v(inn) v(outp)
.endc
.end
