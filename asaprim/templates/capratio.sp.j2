capratio: capacitance of the {{ big }} group over that of the {{ small }} group of {{ cell }}, top plate held at AC ground
Vbig big 0 dc 0 ac 1
Vsmall small 0 dc 0 ac 0
Vtop top 0 0
Xdut {% for port in ports %}{{ 'big' if port in bigs else 'small' if port in smalls else 'top' if port == top else '0' }} {% endfor %}{{ cell }}
.control
ac lin 1 1meg 1meg
let c_big_ff = 1e15 * abs(imag(i(vtop))) / (2 * pi * 1e6)
alter vbig acmag = 0
alter vsmall acmag = 1
ac lin 1 1meg 1meg
let c_small_ff = 1e15 * abs(imag(i(vtop))) / (2 * pi * 1e6)
let c_big_ff = ac1.c_big_ff
let ratio_error_pct = 100 * (c_big_ff / c_small_ff / {{ nominal }} - 1)
print c_big_ff c_small_ff ratio_error_pct
.endc
.end
