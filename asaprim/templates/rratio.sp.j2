rratio: ratio of R1 and R2 of {{ cell }}, VDD/2 across each as in the bridge
V1 r1a 0 {vdd/2}
V2 r2a 0 {vdd/2}
Xdut {% for port in ports %}{{ port | lower if port in ("R1A", "R2A") else "0" }} {% endfor %}{{ cell }}
.control
op
let r1_ohm = v(r1a) / abs(i(v1))
let r2_ohm = v(r2a) / abs(i(v2))
let ratio_error_pct = 100 * abs(r1_ohm / r2_ohm - 1)
print r1_ohm r2_ohm ratio_error_pct
.endc
.end
