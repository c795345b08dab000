* {{ title }}: supply current and DC headroom
{{ header }}

RS PORT 0 50
{{ source }}

{{ dut }}

RL RFOUT 0 50

.control
set numdgt = 6
op

* every reference is drawn from VDD, so VVDD's current holds them all
let idd_ma = -1000 * i(vvdd)
echo "idd_ma = $&idd_ma"
{% for line in probes -%}
{{ line }}
{% endfor -%}
.endc

.end
