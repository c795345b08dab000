* lna_core_look: input match and bias of lna_core in its three Cn settings

* supplies and band select
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VSW1 SW1 0 {vdd}
VSW2 SW2 0 {vdd}

* bias reference, drawn from VDD
IREF VDD IREF 20u

* source port and off-chip DC block
VS EMF 0 dc 0 ac 1
RS EMF PORT 50 noisy=0
CBLK PORT LGIN 100n

* Lg of 22 nH, with w*L/40 at 500 MHz in series
LG LGIN LGR 22n
RLG LGR PAD 1.73

* pad and bond wire
LBOND PAD BOND 1n
RBOND BOND RFIN 0.1
CPAD RFIN VSS 100f

X1 VDD VSS RFIN LNAOUT SW1 SW2 IREF lna_core

* follower gates
CLOAD LNAOUT VSS 0.4p

.control
set numdgt = 6

* one operating point and sweep per Cn setting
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

  op
  if $setting eq 1
    let lnaout_v = v(lnaout)
    let rfin_v = v(rfin)
    * IREF is fed from VDD here, so VVDD's current already holds it
    let idd_ma = -1000 * i(vvdd)
    echo "lnaout_v = $&lnaout_v"
    echo "rfin_v = $&rfin_v"
    echo "idd_ma = $&idd_ma"
  end

  ac lin 42 470meg 880meg
  set plot_{$band} = $curplot

  * S11 at the source side of the DC block
  let zin = v(port) / ((v(emf) - v(port)) / 50)
  let s11_db = db((zin - 50) / (zin + 50))
  let fmhz = real(frequency) / 1e6
  let count = length(fmhz)

  * spot figures
  * A point missing from the grid stops the run with an error, because the
  * last setting's value would otherwise be printed under this one's name.
  foreach fspot 470 550 630 700 760 800 880
    let found = 0
    let k = 0
    while k lt count
      if abs(fmhz[k] - $fspot) lt 1e-3
        let spot_db = s11_db[k]
        let found = 1
      end
      let k = k + 1
    end
    if found eq 0
      echo "Error: no point at $fspot MHz"
      quit 1
    end
    echo "s11_{$band}_{$fspot} = $&spot_db"
  end

  * deepest point and the contiguous band around it
  let kmin = 0
  let k = 1
  while k lt count
    if s11_db[k] lt s11_db[kmin]
      let kmin = k
    end
    let k = k + 1
  end
  let s11_min_db = s11_db[kmin]
  let s11_min_mhz = fmhz[kmin]
  echo "s11_{$band}_min_db = $&s11_min_db"
  echo "s11_{$band}_min_mhz = $&s11_min_mhz"

  if s11_min_db le -10
    let klow = kmin
    while klow gt 0
      if s11_db[klow - 1] gt -10
        break
      end
      let klow = klow - 1
    end
    let khigh = kmin
    while khigh lt count - 1
      if s11_db[khigh + 1] gt -10
        break
      end
      let khigh = khigh + 1
    end
    let band_low_mhz = fmhz[klow]
    let band_high_mhz = fmhz[khigh]
    echo "s11_{$band}_band_low_mhz = $&band_low_mhz"
    echo "s11_{$band}_band_high_mhz = $&band_high_mhz"
  else
    echo "s11_{$band}: no frequency at or below -10 dB"
  end

  if $setting eq 1
    let found = 0
    let k = 0
    while k lt count
      if abs(fmhz[k] - 500) lt 1e-3
        let av_500_db = db(v(lnaout)[k] / v(emf)[k])
        let found = 1
      end
      let k = k + 1
    end
    if found eq 0
      echo "Error: no point at 500 MHz"
      quit 1
    end
    echo "av_500_db = $&av_500_db"
  end
end

* best of the three settings at each frequency, worst over the band
setplot $plot_low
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
let s11_best_worst_db = best_db[kworst]
let s11_best_worst_mhz = fmhz[kworst]
echo "s11_best_worst_db = $&s11_best_worst_db"
echo "s11_best_worst_mhz = $&s11_best_worst_mhz"
.endc

.end
