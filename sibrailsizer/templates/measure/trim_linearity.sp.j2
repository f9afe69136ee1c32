dc vselect 0 {{ codes - 1 }} 1
let vcodes = v(vout)
let count = length(vcodes)

* end-point LSB; a sweep short of every code prints nothing
if count = {{ codes }}
  let lsb = (vcodes[{{ codes - 1 }}] - vcodes[0]) / {{ codes - 1 }}
  let steps = vcodes[1,{{ codes - 1 }}] - vcodes[0,{{ codes - 2 }}]
  let dnl = steps / lsb - 1
  let dnl_lsb = vecmax(abs(dnl))
  let monotonic = vecmin(steps) gt 0
  print monotonic dnl_lsb
{%- for code in range(codes) %}
  let vout_code{{ code }} = vcodes[{{ code }}]
{%- endfor %}
  print{% for code in range(codes) %} vout_code{{ code }}{% endfor %}
else
  echo "trim_linearity: $&count codes swept, not {{ codes }}"
end
