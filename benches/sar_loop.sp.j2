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
* bridge outputs as ideal sources, the sampling and short gates as switches of the sampler row's limits
Vsp sp 0 {vdd/2 + vin/2}
Vsn sn 0 {vdd/2 - vin/2}
Ssp sp tp sample 0 swsample
Ssn sn tn sample 0 swsample
Sshort tp tn short 0 swshort
.model swsample sw(vt={vdd/2} vh=0.1 ron={{ sample_ohm }} roff=1e12)
.model swshort sw(vt={vdd/2} vh=0.1 ron={{ short_ohm }} roff=1e12)
Xsar clk iso rdy outp outn cmpclk sample sampleb short shortb done {{ codes | join(" ") }} {{ halves | join(" ") | lower }} vdd vddg vss sar
Xcmp tp tn cmpclk outp outn rdy vddg vss comparator
Xdac {{ halves | join(" ") | lower }} tp tn vss dac
.save v(clk) v(done) v(cmpclk) v(rdy) v(vddg) v(outp) {{ saved }} i(vdd)
.control
tran {{ step }} {{ stop }} 0 {{ step }}
wrdata sar_loop.txt v(clk) v(done) v(cmpclk) v(rdy) v(vddg) v(outp) {{ saved }} i(vdd)
.endc
.end
