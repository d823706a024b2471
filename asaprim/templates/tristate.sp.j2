tristate: on-resistance of each switch of {{ cell }} with {{ (vds * 1000) | round(1) }} mV across it, and its leakage when off
* leakage is read with gmin at 1e-15: the default 1e-12 adds about a third to the sleeping bridge (review C3)
.option gmin=1e-15
.param von={{ '{vdd}' if enable == 'high' else '0' }} voff={{ '0' if enable == 'high' else '{vdd}' }}
Vdd vdd 0 {vdd}
Vlow low 0 0
Vhigh high 0 {vdd}
Von on 0 {von}
Voff off 0 {voff}
* nfet on: OUT driven low, held just above VSS
Vn outn 0 {{ vds }}
Xn {{ 'high' if invert else 'low' }} on outn vdd 0 {{ cell }}
* pfet on: OUT driven high, held just below VDD
Vp outp 0 {vdd - {{ vds }}}
Xp {{ 'low' if invert else 'high' }} on outp vdd 0 {{ cell }}
* both off, OUT at VDD where a floating bridge settles, and at VSS
Vh outh 0 {vdd}
Xh low off outh vdd 0 {{ cell }}
Vl outl 0 0
Xl high off outl vdd 0 {{ cell }}
.control
op
let ron_n_ohm = abs({{ vds }} / i(vn))
let ron_p_ohm = abs({{ vds }} / i(vp))
let leak_high_pa = 1e12 * abs(i(vh))
let leak_low_pa = 1e12 * abs(i(vl))
let leak_pa = (leak_high_pa + leak_low_pa + abs(leak_high_pa - leak_low_pa)) / 2
print ron_n_ohm ron_p_ohm leak_high_pa leak_low_pa leak_pa
.endc
.end
