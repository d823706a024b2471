sar_leak: VDD current of the SAR asleep, CLK high, ISO high and VDDG held at VSS by the clamp
.option gmin={{ gmin }}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 {vdd}
Viso iso 0 {vdd}
Vvddg vddg 0 0
Xsar clk iso vss vss vss cmpclk sample sampleb short shortb done {{ codes | join(" ") }} {{ halves | join(" ") | lower }} vdd vddg vss sar
.control
op
let sleep_leak_pa = -i(vdd) * 1e12
print sleep_leak_pa
.endc
.end
