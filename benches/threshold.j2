{% macro search(parameter, steps, stop, at, step, record, max_step=none) %}
* threshold by bisection over the full scale, +-256 LSB
set low = -256
set high = 256
let count = 0
while count < {{ steps }}
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam {{ parameter }} = $middle
  reset
  tran {{ step }} {{ stop }} 0 {{ max_step or step }}
  meas tran high_p find v(outp) at={{ at }}
  meas tran high_n find v(outn) at={{ at }}
  if high_p > high_n
    set high = $middle
  else
    set low = $middle
  end
  destroy all
  let count = count + 1
end
echo $low $high > {{ record }}
let threshold = ($low + $high) / 2
set threshold = "$&threshold"
{% endmacro %}
