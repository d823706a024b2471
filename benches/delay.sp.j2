delay: comparator decisions at two LSB, alternating in sign
.param vhalf={4*0.42*vdd/1.8/512}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} {{ t_first }} 50p 50p {{ t_high }} {{ period }})
Vinp inp 0 pulse({vdd/2 + vhalf/2} {vdd/2 - vhalf/2} {{ t_input }} 50p 50p {{ period }} {{ period2 }})
Vinn inn 0 pulse({vdd/2 - vhalf/2} {vdd/2 + vhalf/2} {{ t_input }} 50p 50p {{ period }} {{ period2 }})
Xdut inp inn clk outp outn rdy vdd vss comparator
Cload_p outp 0 {{ c_load }}
Cload_n outn 0 {{ c_load }}
Cload_r rdy 0 {{ c_load }}
.tran {{ step }} {{ t_stop }} 0 {{ step }}
.control
run
wrdata delay.txt v(clk) v(rdy) v(outp) v(outn)
.endc
.end
