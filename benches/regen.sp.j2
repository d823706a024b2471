regen: StrongARM latch regeneration from a small input
.param vin={{ vin }}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} {{ t_rise }} 20p 20p {{ t_high }} {{ period }})
Vinp inp 0 {vdd/2 + vin/2}
Vinn inn 0 {vdd/2 - vin/2}
Xdut inp inn clk outp outn rdy vdd vss comparator
Cload_p outp 0 {{ c_load }}
Cload_n outn 0 {{ c_load }}
Cload_r rdy 0 {{ c_load }}
.tran {{ step }} {{ stop }}
.control
run
wrdata regen.txt v(clk) v(xdut.ap) v(xdut.an)
.endc
.end
