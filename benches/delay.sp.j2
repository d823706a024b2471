delay: comparator decisions after an opposite decision, from two LSB down to 0.001 LSB about the threshold
{% import "threshold.j2" as threshold %}
.option klu
.param lsb={0.84*vdd/1.8/512} trial=0 lead=0
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} {{ t_first }} 50p 50p {{ t_high }} {{ period }})
Vinp inp 0 pwl(0 {vdd/2 + (trial + lead)*lsb/2} {{ t_input }} {vdd/2 + (trial + lead)*lsb/2} {{ t_step }} {vdd/2 + trial*lsb/2})
Vinn inn 0 pwl(0 {vdd/2 - (trial + lead)*lsb/2} {{ t_input }} {vdd/2 - (trial + lead)*lsb/2} {{ t_step }} {vdd/2 - trial*lsb/2})
Xdut inp inn clk outp outn rdy vdd vss comparator
Cload_p outp 0 {{ c_load }}
Cload_n outn 0 {{ c_load }}
Cload_r rdy 0 {{ c_load }}
.save v(clk) v(rdy) v(outp) v(outn)
.control
* The prior input leads the trial by 2 LSB, so it sits 2 LSB past the threshold whatever the offset.
foreach prior 2 -2
  alterparam lead = $prior
{{ threshold.search("trial", steps, t_decided, t_read, step, "delay_search_{$prior}.txt", max_step) | indent(2, first=true) }}
  echo threshold after a prior of $prior LSB: $threshold LSB
  foreach delta {{ deltas | join(' ') }}
    let value = $threshold - $prior / 2 * $delta
    let lead = $prior + $prior / 2 * $delta
    set value = "$&value"
    set lead = "$&lead"
    alterparam trial = $value
    alterparam lead = $lead
    reset
    tran {{ step }} {{ t_stop }} 0 {{ max_step }}
    wrdata delay_{$prior}_{$delta}.txt v(clk) v(rdy) v(outp) v(outn)
    destroy all
  end
end
.endc
.end
