sampler: on-resistance of the sampling gates and the short at mid-rail, {{ (drop * 1000) | round(1) }} mV across each, and the top plates' load in hold
.option klu
Vdd vdd 0 {vdd}
Vlow low 0 0
Vhigh high 0 {vdd}
* sampling gates on and the short off, with TP and TN at one voltage so that the short carries nothing
Vsp sp 0 {vdd / 2 + {{ drop / 2 }}}
Vsn sn 0 {vdd / 2 + {{ drop / 2 }}}
Vtp tp 0 {vdd / 2 - {{ drop / 2 }}}
Vtn tn 0 {vdd / 2 - {{ drop / 2 }}}
Xsample sp sn tp tn high low low high vdd 0 sampler
* the short on and the sampling gates off, each bridge output held at its own top plate
Vhp hp 0 {vdd / 2 + {{ drop / 2 }}}
Vhn hn 0 {vdd / 2 - {{ drop / 2 }}}
Xshort hp hn hp hn low high high low vdd 0 sampler
* sampling gates on again, both sides swept from {{ span * 1000 }} mV below mid-rail to {{ span * 1000 }} mV above it
Vmid mid 0 {vdd / 2}
Vsweep swept mid 0
Vwp wsp swept {{ drop / 2 }}
Vwn wsn swept {{ drop / 2 }}
Vwt swept wtp {{ drop / 2 }}
Xspan wsp wsn wtp wtp high low low high vdd 0 sampler
* hold: every gate off, the top plates driven apart about mid-rail and the bridge outputs at mid-rail
Vlp lp 0 {vdd / 2}
Vln ln 0 {vdd / 2}
Vlt ltp 0 {vdd / 2} ac 0.5
Vlb ltn 0 {vdd / 2} ac -0.5
Xhold lp ln ltp ltn low high low high vdd 0 sampler
.control
op
let ron_p_ohm = abs({{ drop }} / i(vsp))
let ron_n_ohm = abs({{ drop }} / i(vsn))
let ron_max_ohm = (ron_p_ohm + ron_n_ohm + abs(ron_p_ohm - ron_n_ohm)) / 2
let ron_short_ohm = abs({{ drop }} / i(vhp))
print ron_p_ohm ron_n_ohm ron_max_ohm ron_short_ohm
dc vsweep -{{ span }} {{ span }} {{ span_step }}
let span_p_ohm = vecmax(abs({{ drop }} / i(vwp)))
let span_n_ohm = vecmax(abs({{ drop }} / i(vwn)))
let ron_span_max_ohm = (span_p_ohm + span_n_ohm + abs(span_p_ohm - span_n_ohm)) / 2
print ron_span_max_ohm
ac lin 1 {{ load_frequency }} {{ load_frequency }}
let load_p_ff = 1e15 * abs(imag(i(vlt))) / (2 * pi * {{ load_frequency }} * 0.5)
let load_n_ff = 1e15 * abs(imag(i(vlb))) / (2 * pi * {{ load_frequency }} * 0.5)
print load_p_ff load_n_ff
.endc
.end
