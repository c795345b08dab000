# Signal path at maximum gain

At maximum gain the whole follower current sits in MB1's sink, and the signal runs from RFIN through the input pair to LNAOUT, through MB1 and its DC block to RFOUT. The three idle followers still hang on LNAOUT through their gate capacitors, and their ladders still load RFOUT. This page describes the two cells behind the input pair, `buffers` and `attenuator`, the short benches that measure the path, and the first look at the seven corners with the extracted `lna_core` in front of the two schematics.

## buffers

The cell holds the four native followers MB1 to MB4. Each follower has its own gate capacitor from LNAOUT, its own gate resistor from the bias level, its own sink mirror and its own DC block to its output. The sink mirrors take their reference currents through IB1 to IB4, which the ACC will drive. Until it exists the benches feed them.

| Port | Level | Purpose |
|---|---|---|
| VDD, VSS | 1.2 V, 0 V | Supply and ground |
| LNAOUT | 0.26 to 0.55 V DC | Input, the pair's output |
| IBIAS | about 0.8 V | Reference current into the level resistor RL, whose voltage biases every follower gate |
| IB1 to IB4 | one VGS of the mirror | Reference currents into the four sink mirrors, 1:60 |
| OUT1 to OUT4 | 0 V DC | Outputs behind the DC blocks, OUT1 to RFOUT and the others to the ladders |

| Device | Kind | Size | Role |
|---|---|---|---|
| CG1 to CG4 | cap_mim_m3_1 | 2 units of 22.2 x 22.2 um, 2.0 pF | Gate coupling from LNAOUT (top plate) |
| RG1 to RG4 | res_xhigh_po | 0.35 x 13.6 um, 100 kOhm | Gate bias from IBIAS |
| MB1 | nfet_03v3_nvt | 4 instances of 100/0.5 um (10 fingers) | Follower of the 0 dB path |
| MB2 to MB4 | nfet_03v3_nvt | 1 instance of 100/0.5 um | Followers of the ladder paths |
| MS1 to MS4 | nfet_01v8_lvt | 300/0.5 um (60 fingers of 5 um) | Sinks |
| MR1 to MR4 | nfet_01v8_lvt | 5/0.5 um | Mirror references, diode-connected on IB1 to IB4 |
| CD1 | cap_mim_m3_1 | 7 units of 29.1 x 29.1 um, 12.0 pF | MB1's DC block |
| CD2 to CD4 | cap_mim_m3_1 | 3 units of 25.7 x 25.7 um, 4.0 pF | DC blocks of the ladder paths |
| RL | res_xhigh_po | 0.35 x 10.9 um, 79.8 kOhm | Level, 0.80 V at 10 uA |

The gate level is made by a reference current through RL, so it does not follow LNAOUT, whose DC moves from 0.26 V at ss and -40 C to 0.55 V at ff and 125 C. A follower whose sink carries no current has no DC path, so its source floats up towards VDD and it passes only feedthrough. In the first look the idle sinks have 1.14 to 1.17 V between their VDS and vdsat.

## attenuator

The cell holds the three R-2R ladders of two, four and six sections for MB2, MB3 and MB4. Each section is a 2R leg to VSS followed by R in series towards RFOUT, so the ladders also hold RFOUT at 0 V DC. R is free in the sizing file. Both R and 2R are single res_high_po resistors of 5.73 um width, 4.11 um long for R and 9.42 um for 2R, which gives 300 and 600 ohm at 27 C by the kit's typical section. In ngspice R comes to 305.6 ohm at tt and 27 C and moves 7 % from -40 to 125 C. res_high_po has a tenth of the temperature coefficient of res_xhigh_po.

| Port | Purpose |
|---|---|
| VSS | Ground of the shunt legs |
| IN2, IN3, IN4 | Ladder inputs, from OUT2 to OUT4 of `buffers` |
| RFOUT | Output, joined to OUT1 |

Both cells are written by the Hdl21 generator from design/vglna.sizing.json and design/vglna.cells.json, like `lna_core`, and a wide follower is written as repeated instances because the nvt model refuses more than 100 um in one. The cells have no layout yet.

## Short benches

The short benches are jinja2 templates in benches/short/, rendered by `baflin.short` into plain ngspice decks with a title line. A template holds the ports and the measurement, and the caller supplies the source side and the circuit under test, so the same measurement runs on the design and on the known circuits of the tests. On the design the source side is the one of the lna_core page: an off-chip DC block, Lg of 22 nH with w*L/40 at 500 MHz in series, and the pad model. The references are ideal sources drawn from VDD: IREF 20 uA, IBIAS 10 uA, 50 uA into IB1 and nothing into IB2 to IB4.

| Bench | Analysis | Figures |
|---|---|---|
| sparam | AC from 470 to 880 MHz in 10 MHz steps in each Cn setting, then AC at 500 MHz in the low setting | s11_db (best of the three settings at each frequency, worst frequency) and s11_mhz, s21_db, s22_db |
| noise | AC and .noise at 500 MHz in the low setting | nf_db, gain_emf_db |
| iip3 | two .tran runs, post script benches/iip3_fft.py | iip3_dbm, iip3_low_dbm, iip3_high_dbm, tone_out_low_dbm, tone_out_high_dbm |
| dc | operating point | idd_ma, lnaout_v, level_v, sink1_ma, sink1_v, sink1_margin_v to sink4_margin_v, follower1_margin_v |

Both ports are 50 ohm resistors written with noisy=0. S11 and S22 are taken as 2 V/E - 1 at the driven port, and S21 as 2 V(RFOUT)/E. NF is F = 1 + N_out / (|H|^2 4k 290 K 50 ohm) with H from the source EMF to RFOUT, as the specification defines it. A sink margin is the sink's VDS less BSIM4's vdsat, and the follower margin is MB1's VDS less its vdsat.

The two-tone run puts 500 and 510 MHz tones of -45 and then -40 dBm each, as available power, into the source port. RFOUT is read on a 20 ps grid over the last 100 ns, one period of the 10 MHz spacing, after 20 ns of settling, so every tone and third-order product falls on an exact bin. The post script takes the mean of the two fundamentals and the larger of the two products, reports the lower of the two intercepts as iip3_dbm, and exits with an error when the two differ by more than 1 dB. A settling time of 100 ns moved the intercept at tt and 27 C from -14.03 to -13.97 dBm.

Each kind of figure is held to a hand calculation in tests/test_short.py:

| Figure | Known circuit | Agreement required |
|---|---|---|
| IIP3 and tone power | y = 4x - 5333x^3 behind a matched input, against the exact two-tone amplitudes | 0.02 dB |
| NF | matched 6 dB and 10 dB T-pads at 27 and 125 C, F = 1 + (L - 1) T / 290 | 0.01 dB |
| S11 best and worst, S21, S22 | a parallel RLC whose C the two switches step, a gain of 3 behind 75 ohm | 0.01 dB, same frequency |
| Supply, level, sink current and source voltage | the design at tt and 27 C: the references times the mirror ratios, IBIAS times RL, the level less MB1's VGS from the device tables | 5 %, 2 %, 5 % and 40 mV |

The post script is also given missing and garbled run folders, a run with no third-order product, and two powers 0.99 and 1.01 dB apart, and fails where it must.

## First look at the seven corners

The present `lna_core` (extracted by `signoff extract`, resistors and capacitors) drives the two schematics, with MB1 as four 100/0.5 um instances at 3 mA and R = 300 ohm, all at maximum gain. The table was made by `make budget`, which runs `python -m baflin.short -j 4` after the extraction.

| Corner | S11 worst (dB) | at MHz | S21 (dB) | NF (dB) | IIP3 (dBm) | IIP3 apart (dB) | S22 (dB) | Supply (mA) | LNAOUT (V) | Sink margin (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | -13.3 | 630 | 13.6 | 5.5 | -14.0 | 0.04 | -8.4 | 4.8 | 0.42 | 0.61 |
| tt_m40 | -12.9 | 620 | 14.8 | 4.4 | -13.4 | 0.01 | -7.2 | 4.6 | 0.38 | 0.60 |
| tt_125 | -12.9 | 630 | 11.5 | 7.0 | -14.7 | 0.73 | -10.1 | 4.9 | 0.48 | 0.64 |
| ss_m40 | -13.2 | 610 | 13.5 | 4.4 | -16.9 | 0.41 | -7.2 | 4.8 | 0.26 | 0.56 |
| ss_125 | -13.2 | 630 | 10.8 | 7.1 | -15.2 | 0.20 | -10.3 | 5.0 | 0.38 | 0.59 |
| ff_m40 | -13.3 | 610 | 14.0 | 4.5 | -10.9 | 0.23 | -7.0 | 4.6 | 0.47 | 0.64 |
| ff_125 | -13.1 | 620 | 10.5 | 7.1 | -13.5 | 0.73 | -9.6 | 5.0 | 0.55 | 0.69 |

Against the specification, S11 and the supply current pass at every corner. S21 misses the 12 dB limit at the three 125 C corners (10.5 to 11.5 dB), NF misses 3.5 dB everywhere (4.4 to 7.1 dB), and IIP3 misses -14 dBm at ss and -40 C (-16.9 dBm), at both ss and tt at 125 C, and sits on the limit at tt and 27 C. S22, a stretch row, reaches -10 dB only at the hot corners. The idle sinks have 1.14 to 1.17 V of margin, and MB1's own margin falls to 0.16 V at ff and 125 C, where its source sits highest.

The IIP3 figure is not the follower's alone. At ss and -40 C, S21 is the same as at tt and 27 C, but the intercept is 2.9 dB lower, and LNAOUT sits at 0.26 V there. The pair's own headroom is the likely cause, but no run has yet separated the two stages at that corner. At the hot corners the two powers give intercepts up to 0.73 dB apart, which is inside the 1 dB check but shows the tones are near the edge of the third-order region.

With the schematic of `lna_core` in place of its extraction (`python -m baflin.short --schematic`), S21 is 13.2 to 17.4 dB and NF 2.0 to 4.3 dB over the corners, while S11 misses (-7.7 to -9.4 dB), because the match was tuned on the extraction. So the extraction of the input cell costs about 2.4 to 2.8 dB of NF and 2.4 to 2.9 dB of S21 here, much as the review estimate found, although the schematic runs off its match.

## Against the review estimate

The review estimate (Baflin architecture, "After the first extracted cell", n = 4 and R = 300 ohm) put an ideal sink, ideal capacitors, an ideal 0.8 V gate bias and ideal ladder resistors behind the same extracted cell. Our cells come out about 0.4 dB lower in S21 and 0.1 to 0.3 dB higher in NF. The study benches/studies/budget_gap.py swaps one group of kit devices at a time back to the estimate's ideal element, and finds that the whole gap is the sink.

| Corner | Review S21 | Our S21 | All ideal | Ideal sink only | Review NF | Our NF | All ideal NF |
|---|---|---|---|---|---|---|---|
| tt_27 | 14.0 dB | 13.57 dB | 13.95 dB | 14.01 dB | 5.4 dB | 5.51 dB | 5.35 dB |
| tt_m40 | 15.2 dB | 14.83 dB | 15.25 dB | 15.31 dB | 4.3 dB | 4.40 dB | 4.28 dB |
| ss_125 | 11.1 dB | 10.76 dB | 11.11 dB | 11.16 dB | 6.8 to 6.9 dB | 7.12 dB | 6.86 dB |

Ideal capacitors, an ideal level and ideal ladder resistors each moved S21 by less than 0.05 dB. With every part ideal the estimate is reproduced within 0.05 dB. The sink costs 0.4 to 0.5 dB because its gate is not decoupled. MS1's gate-drain capacitance couples the follower's source back onto its own gate, whose only load is the small reference device MR1, so the sink's current follows the signal and loads RFOUT. A 10 pF capacitor from IB1 to VSS in the same study recovered 0.36 of the 0.44 dB at tt and 27 C (13.93 dB). That capacitor would cost about 5,800 um2 of MIM for each follower, so the first sizing has to choose between it, a gate filter, a longer sink and the area row.

## Notes for the first sizing

- The 125 C corners need about 1 dB more S21 and the NF needs 1 to 3.6 dB at every corner. The decoupled sink gives 0.3 to 0.4 dB of S21 and 0.1 to 0.2 dB of NF for no current. The rest is the input cell's wire resistance and the match (design review, finding 20).
- The intercept at ss and -40 C needs the stage that compresses there to be found first.
- In ngspice the kit's res_xhigh_po does not change with temperature. Its body is a voltage-dependent resistor, and ngspice-45 drops the temperature coefficients of its model card (Device tables). RL, RG, RB1, RB2 and RF therefore hold one value at every corner in these benches, while the kit's coefficients would move them by +17 % at -40 C and -22 % at 125 C. For RL that would move the gate level from 0.94 to 0.62 V, and since the native threshold falls with temperature too, the follower's source would move less than the level. res_high_po keeps its coefficient in ngspice.
