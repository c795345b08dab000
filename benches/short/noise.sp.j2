* {{ title }}: noise figure at 500 MHz in the low setting
{{ header }}

* source port, noiseless, so that only the block and the bench parts add noise
VS EMF 0 dc 0 ac 1
RS EMF PORT 50 noisy=0
{{ source }}

{{ dut }}

* load port, noiseless, because the specification leaves out the load's own noise
RL RFOUT 0 50 noisy=0

.control
set numdgt = 6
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
.endc

.end
