* {{ title }}: S11 in three Cn settings, S21 and S22 at 500 MHz
{{ header }}

* source port
VS EMF 0 dc 0 ac 1
RS EMF PORT 50 noisy=0
{{ source }}

{{ dut }}

* load port, driven only for S22
RL RFOUT OUTEMF 50 noisy=0
VOUTP OUTEMF 0 dc 0 ac 0

.control
set numdgt = 6

* low, mid and high settings, 470 to 880 MHz in 10 MHz steps
set names = ( low mid high )
foreach setting 1 2 3
  set band = $names[$setting]
  if $setting eq 2
    alter vsw2 dc = 0
  end
  if $setting eq 3
    alter vsw1 dc = 0
    alter vsw2 dc = 0
  end
  ac lin 42 470meg 880meg
  set plot_{$band} = $curplot
  let s11_db = db(2 * v(port) / v(emf) - 1)
  let fmhz = real(frequency) / 1e6
end

* best of the three settings at each frequency, worst over the band
setplot $plot_low
let count = length(fmhz)
let best_db = s11_db
let other_mid = {$plot_mid}.s11_db
let other_high = {$plot_high}.s11_db
let k = 0
while k lt count
  if other_mid[k] lt best_db[k]
    let best_db[k] = other_mid[k]
  end
  if other_high[k] lt best_db[k]
    let best_db[k] = other_high[k]
  end
  let k = k + 1
end
let kworst = 0
let k = 1
while k lt count
  if best_db[k] gt best_db[kworst]
    let kworst = k
  end
  let k = k + 1
end
let s11_db_worst = best_db[kworst]
let s11_mhz = fmhz[kworst]
echo "s11_db = $&s11_db_worst"
echo "s11_mhz = $&s11_mhz"

* S21 and S22 at 500 MHz in the low setting
alter vsw1 dc = {{ vdd }}
alter vsw2 dc = {{ vdd }}
ac lin 1 500meg 500meg
let s21_db = db(2 * v(rfout) / v(emf))
echo "s21_db = $&s21_db"
alter vs acmag = 0
alter voutp acmag = 1
ac lin 1 500meg 500meg
let s22_db = db(2 * v(rfout) / v(outemf) - 1)
echo "s22_db = $&s22_db"
.endc

.end
