# Analog control circuit

The ACC is not built yet. This note holds the rules that its design must meet, as they were found before the circuit exists.

## The handover must keep the gain rising

The ACC moves the follower sink current from one path to the next as VCTRL rises. The plan splits one tail into four branches, so the sum of the sinks is constant. That alone does not make the gain monotonic. Near the end of each handover the outgoing follower still adds its own path's signal in phase at little current, while the incoming follower's gain is already flat in current, so the sum of the two paths is larger than the incoming path alone.

We ran the MB2 to MB1 handover with four nfet_03v3_nvt followers (100/0.5 um, gates AC-coupled and biased at 0.8 V), their DC blocks, the three R-2R ladders at R = 150 ohm and 50 ohm at RFOUT, at tt and 27 C. The sweep moves 3 mA from MB2 to MB1 in 30 uA steps.

| Handover | S21 with MB2 alone | S21 with MB1 alone | Largest fall as VCTRL rises |
|---|---|---|---|
| Constant sum (I2 = 3 mA less I1) | -26.65 dB | -11.30 dB | 0.585 dB, from I1 = 2.34 mA to 3 mA |
| I2 held at 3 mA up to I1 = 2.7 mA, then ramped out | -26.65 dB | -11.30 dB | 0.799 dB, from I1 = 2.76 mA to 3 mA |

The gain_monotonic row allows 0.01 dB, so the rule for the ACC is that the gain must be the quantity that rises, not the sum of currents. One way is to stop the handover where the constant-sum curve peaks (I1 = 2.34 mA and I2 = 0.66 mA here) and never fully turn the outgoing follower off at the top of the range. That costs some IIP3 at full gain and has not been run at other corners, for the other three paths, or with other follower sizes.

The figures come from `make study-handover`, which runs benches/studies/handover.sp in ngspice with the kit's tt models. The ladder in that deck is a 300 ohm shunt then a 150 ohm series resistor in each section, which puts the MB2 path 15.4 dB below MB1 rather than the nominal 10 dB.
