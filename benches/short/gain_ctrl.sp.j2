* {{ title }}: S21 and S22 at 500 MHz against VCTRL, low setting
{{ header }}

* source port
VS EMF 0 dc 0 ac 1
RS EMF PORT 50 noisy=0
{{ source }}

{{ dut }}

* load port, driven only for S22. Its microvolt gives MX1 a definite drain: BSIM4 picks drain and source
* by the sign of VDS, which at exactly 0 V follows rounding noise; with both switches open at 125 C the
* open MX1's unequal charges then move S21 by up to 1.4 dB, and Y1 above OUT1 makes the curve fall.
* The microvolt puts Y1 below OUT1.
RL RFOUT OUTEMF 50 noisy=0
VOUTP OUTEMF 0 dc 1u ac 0

.control
set numdgt = 7
* the idle followers hold their sources with nanoamperes, and the default tolerances let the AC
* analysis settle on a point 0.008 dB away from its neighbours
option reltol = 1e-5 vntol = 1e-9 abstol = 1e-15
{% for vctrl in grid %}
alter vvctrl dc = {{ vctrl }}
op
let idd_ma = -1000 * i(vvdd)
let ib1_ua = 1e6 * i(vib1)
let ib2_ua = 1e6 * i(vib2)
let ib3_ua = 1e6 * i(vib3)
let ib4_ua = 1e6 * i(vib4)
let iso_v = v(iso)
let isob_v = v(isob)
set dc_figures = "$&idd_ma $&ib1_ua $&ib2_ua $&ib3_ua $&ib4_ua $&iso_v $&isob_v"
{% for name, probe in margins -%}
let m_{{ name }} = {{ probe }}
{% endfor -%}
echo "margins {{ loop.index0 }}{% for name, probe in margins %} $&m_{{ name }}{% endfor %}"
ac lin 1 500meg 500meg
let s21_db = db(2 * v(rfout) / v(emf))
set s21 = $&s21_db
alter vs acmag = 0
alter voutp acmag = 1
ac lin 1 500meg 500meg
let s22_db = db(2 * v(rfout) / v(outemf) - 1)
alter vs acmag = 1
alter voutp acmag = 0
echo "step {{ loop.index0 }} {{ vctrl }} $s21 $&s22_db $dc_figures"
destroy all
{% endfor %}
* feedthrough floor: VCTRL at 0 V with the four sink references cut
alter vvctrl dc = 0
alter rib1 = 1e12
alter rib2 = 1e12
alter rib3 = 1e12
alter rib4 = 1e12
ac lin 1 500meg 500meg
let floor_db = db(2 * v(rfout) / v(emf))
echo "floor $&floor_db"
.endc

.end
