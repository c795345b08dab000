* {{ title }}: {% if stage == "grid" %}S21 at 500 MHz up the VCTRL grid to {{ target }} dB{% else %}S21 bisected to {{ target }} dB inside one grid interval, then the noise figure there{% endif %}, low setting
{{ header }}

* source port, noiseless, so that only the block and the bench parts add noise
VS EMF 0 dc 0 ac 1
RS EMF PORT 50 noisy=0
{{ source }}

{{ dut }}

* load port, noiseless, with the gain_ctrl bench's microvolt that gives MX1 a definite drain
RL RFOUT OUTEMF 50 noisy=0
VOUTP OUTEMF 0 dc 1u ac 0

.control
* the gain_ctrl bench's tolerances, so that both read the same curve
option reltol = 1e-5 vntol = 1e-9 abstol = 1e-15
* S21 is rounded to 0.1 mdB, a number that echo prints in full, so that this deck and baflin/noise_low.py
* decide on exactly the same values
let target = {{ target }}
* vectors are named apart from the deck's nodes, because after an ac a node's vector hides a vector of the
* same name (vctrl would read VCTRL's AC voltage, 0)
{% if stage == "grid" %}
compose grid values {{ grid | join(" ") }}
let index = 0
while index < length(grid)
  let grid_v = grid[index]
  alter vvctrl dc = grid_v
  ac lin 1 500meg 500meg
  let s21_db = nint(1e4 * db(2 * v(rfout) / v(emf))) / 1e4
  echo "step $&index $&grid_v $&s21_db"
  if s21_db >= target
    break
  end
  let index = index + 1
  destroy all
end
{% else %}
let tolerance = {{ tolerance }}

* the crossing interval of the grid run, split into {{ parts }} parts
let low_v = {{ low_v }}
let high_v = {{ high_v }}
let low_part = 0
let high_part = {{ parts }}
let low_db = {{ low_db }}
let high_db = {{ high_db }}

* an end within the tolerance is the point, the lower end first
let found_part = -1
let found_db = 0
if abs(low_db - target) <= tolerance
  let found_part = low_part
  let found_db = low_db
else
  if abs(high_db - target) <= tolerance
    let found_part = high_part
    let found_db = high_db
  end
end

* bisection
let count = 0
while found_part < 0 & count < {{ steps }}
  let count = count + 1
  let part = (low_part + high_part) / 2
  let probe_v = (low_v * ({{ parts }} - part) + high_v * part) / {{ parts }}
  alter vvctrl dc = probe_v
  ac lin 1 500meg 500meg
  let s21_db = nint(1e4 * db(2 * v(rfout) / v(emf))) / 1e4
  echo "probe $&count $&part $&s21_db"
  if abs(s21_db - target) <= tolerance
    let found_part = part
    let found_db = s21_db
  else
    if s21_db >= target
      let high_part = part
    else
      let low_part = part
    end
  end
  destroy all
end

* operating point and noise figure at the point, the noise short bench's way
if found_part >= 0
  let vctrl_v = (low_v * ({{ parts }} - found_part) + high_v * found_part) / {{ parts }}
  echo "point $&found_part"
  echo "vctrl_v = $&vctrl_v"
  echo "s21_db = $&found_db"
  alter vvctrl dc = vctrl_v
  op
  let idd_ma = -1000 * i(vvdd)
  let ib1_ua = 1e6 * i(vib1)
  let ib2_ua = 1e6 * i(vib2)
  let ib3_ua = 1e6 * i(vib3)
  let ib4_ua = 1e6 * i(vib4)
  let iso_v = v(iso)
  let isob_v = v(isob)
  echo "idd_ma = $&idd_ma"
  echo "ib1_ua = $&ib1_ua"
  echo "ib2_ua = $&ib2_ua"
  echo "ib3_ua = $&ib3_ua"
  echo "ib4_ua = $&ib4_ua"
  echo "iso_v = $&iso_v"
  echo "isob_v = $&isob_v"

  ac lin 1 500meg 500meg
  let gain = mag(v(rfout) / v(emf))
  set plot_gain = $curplot
  noise v(rfout) vs lin 1 500meg 500meg
  setplot noise1
  let density = onoise_spectrum
  let gain = {$plot_gain}.gain
  * F = 1 + N_out / (|H|^2 4 k T0 Rs), with T0 = 290 K at every corner
  let factor = 1 + density ^ 2 / (gain ^ 2 * 4 * 1.380649e-23 * 290 * 50)
  let nf_db = 10 * log10(factor)
  let gain_emf_db = db(gain)
  echo "nf_db = $&nf_db"
  echo "gain_emf_db = $&gain_emf_db"
end
{% endif %}
.endc

.end
