{% macro dac() %}
* IDEAL DAC: the differential at the comparator, vin plus each bit's halves against their presets
Bdiff diff 0 V = v(vin) + lsb / max(v(vddg), 0.2) * (
{% for bit in range(8) %}
+ {{ 2 ** bit / 2 }} * ((v(p{{ bit }}h) - v(vddg)) + v(p{{ bit }}l) - (v(n{{ bit }}h) - v(vddg)) - v(n{{ bit }}l)){{ " +" if not loop.last }}
{% endfor %}
+ )
{% endmacro %}

{% macro stand_in(output_delay, ready_delay, reset_delay) %}
* COMPARATOR STAND-IN
* It takes the sign of the differential at CMPCLK rising, with its clock threshold at half of VDDG, the
* comparator's supply. Its outputs swing to vdd: outputs scaled by VDDG through B sources stop the extracted
* run at its first time point.
Bclock clock_level 0 V = v(cmpclk) / max(v(vddg), 0.1)
aclock [clock_level] [clock_event] clock_bridge
.model clock_bridge adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
asign [diff] [sign_event] sign_bridge
.model sign_bridge adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
adecide sign_event clock_event null null positive_event negative_event decision
* d_dff adds its rise and fall delays, 1 ns unless set, to the clock delay
.model decision d_dff(clk_delay={{ output_delay }} rise_delay=1p fall_delay=1p set_delay=1p reset_delay=1p)
aready clock_event ready_event ready
.model ready d_buffer(rise_delay={{ ready_delay }} fall_delay={{ reset_delay }})
aout [positive_event negative_event ready_event] [outp outn rdy] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
{% endmacro %}
