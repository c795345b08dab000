* {{ title }}: two tones at 500 and 510 MHz, two input powers 5 dB apart
{{ header }}
.param tone = {{ tone_low }}

* two equal tones from a 50 ohm source, amplitudes as EMF
VS EMF TONE dc 0 sin(0 {tone} 500meg)
VTONE TONE 0 dc 0 sin(0 {tone} 510meg)
RS EMF PORT 50 noisy=0
{{ source }}

{{ dut }}

RL RFOUT 0 50 noisy=0

.options reltol=1e-6 abstol=1e-15 vntol=1e-10
.control
set numdgt = 8
set wr_singlescale
set wr_vecnames
echo "iip3_f1_hz = 500e6"
echo "iip3_f2_hz = 510e6"
echo "iip3_step_s = {{ step }}"

* one window of 100 ns, the period of the 10 MHz spacing, after the settling time
echo "iip3_emf_low_v = {{ tone_low }}"
tran {{ step }} {{ stop }} {{ settle }} {{ step }}
linearize v(rfout)
wrdata iip3_low.txt v(rfout)

alterparam tone = {{ tone_high }}
reset
echo "iip3_emf_high_v = {{ tone_high }}"
tran {{ step }} {{ stop }} {{ settle }} {{ step }}
linearize v(rfout)
wrdata iip3_high.txt v(rfout)
.endc

.end
