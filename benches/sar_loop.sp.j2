sar_loop: nine decisions of the SAR with the comparator and the DAC, VDDG through a stand-in for the header
.option klu
.param vin={{ vin_lsb }}*0.84*vdd/1.8/512
Vdd vdd 0 {vdd}
Vss vss 0 0
Viso iso 0 0
* header stand-in and the decoupling of the VDDG domain
Rheader vdd vddg {{ header_ohm }}
Cvddg vddg 0 {{ vddg_cap }}
Vclk clk 0 pwl(0 {vdd} {{ t_fall }} {vdd} {{ t_fall_end }} 0 {{ t_rise }} 0 {{ t_rise_end }} {vdd})
* bridge outputs as ideal sources into the sampling switches
Vsp sp 0 {vdd/2 + vin/2}
Vsn sn 0 {vdd/2 - vin/2}
Xsampler sp sn tp tn sample sampleb short shortb vdd vss sampler
Xsar clk iso rdy outp outn cmpclk sample sampleb short shortb done {{ codes | join(" ") }} {{ halves | join(" ") | lower }} vdd vddg vss sar
Xcmp tp tn cmpclk outp outn rdy vddg vss comparator
Xdac {{ halves | join(" ") | lower }} tp tn vss dac
.save v(clk) v(done) v(cmpclk) v(rdy) v(vddg) v(outp) {{ saved }} i(vdd)
.control
tran {{ step }} {{ stop }} 0 {{ step }}
wrdata sar_loop.txt v(clk) v(done) v(cmpclk) v(rdy) v(vddg) v(outp) {{ saved }} i(vdd)
.endc
.end
