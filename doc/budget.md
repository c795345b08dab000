# Signal path at maximum gain

At maximum gain the whole follower current sits in MB1's sink, and the signal runs from RFIN through the input pair to LNAOUT, through MB1 and its DC block to RFOUT. The three idle followers still hang on LNAOUT through their gate capacitors, and their ladders still load RFOUT. This page describes the two cells behind the input pair, `buffers` and `attenuator`, the short benches that measure the path, the first sizing of the path with the extracted `lna_core` in front of the two schematics, and the first look that came before it.

## buffers

The cell holds the four native followers MB1 to MB4. Each follower has its own gate capacitor from LNAOUT, its own gate resistor from the bias level, its own sink mirror and its own DC block to its output. The sink mirrors take their reference currents through IB1 to IB4, which the ACC will drive. Until it exists the benches feed them.

| Port | Level | Purpose |
|---|---|---|
| VDD, VSS | 1.2 V, 0 V | Supply and ground |
| LNAOUT | 0.26 to 0.55 V DC | Input, the pair's output |
| IBIAS | 0.62 V at tt and 27 C, falling with temperature | Reference current into the level diode MV, whose voltage biases every follower gate |
| IB1 to IB4 | one VGS of the mirror | Reference currents into the four sink mirrors, 1:60 |
| OUT1 to OUT4 | 0 V DC | Outputs behind the DC blocks, OUT1 to RFOUT and the others to the ladders |

| Device | Kind | Size | Role |
|---|---|---|---|
| CG1 to CG4 | cap_mim_m3_1 | 2 units of 22.2 x 22.2 um, 2.0 pF | Gate coupling from LNAOUT (top plate) |
| RG1 to RG4 | res_xhigh_po | 0.35 x 13.6 um, 100 kOhm | Gate bias from IBIAS |
| MB1 | nfet_03v3_nvt | 6 instances of 100/0.5 um (10 fingers) | Follower of the 0 dB path |
| MB2 to MB4 | nfet_03v3_nvt | 1 instance of 100/0.5 um | Followers of the ladder paths |
| MS1 to MS4 | nfet_01v8_lvt | 300/0.5 um (60 fingers of 5 um) | Sinks |
| MR1 to MR4 | nfet_01v8_lvt | 5/0.5 um | Mirror references, diode-connected on IB1 to IB4 |
| CD1 | cap_mim_m3_1 | 7 units of 29.1 x 29.1 um, 12.0 pF | MB1's DC block |
| CD2 to CD4 | cap_mim_m3_1 | 3 units of 25.7 x 25.7 um, 4.0 pF | DC blocks of the ladder paths |
| MV | pfet_01v8_lvt | 13.5/1 um (2 fingers), its well on its source | Level diode from IBIAS to VSS, 0.62 V at 10 uA at tt and 27 C |

The gate level is the VSG of the diode MV at the IBIAS reference, so it does not follow LNAOUT, whose DC moves from 0.36 V at ss and -40 C to 0.58 V at ff and 125 C. The level falls with temperature and is highest at ss, which is what the follower needs: at -40 C and at ss its sink needs the headroom, and at 125 C and at ff, where the native threshold is lowest and MB1's source sits highest, MB1 needs it. The first look used a resistor RL of 80 kOhm for a constant 0.80 V. A follower whose sink carries no current has no DC path, so its source floats up towards VDD and it passes only feedthrough. In the first look the idle sinks have 1.14 to 1.17 V between their VDS and vdsat.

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

The two-tone run puts 500 and 510 MHz tones of -47 and then -42 dBm each, as available power, into the source port. With the first sizing each tone then leaves RFOUT at -24.3 dBm at the highest-gain corner (ss, -40 C). The first look below used -45 and -40 dBm, which put the tones at -22.3 dBm there once the sizing raised the gain. RFOUT is read on a 20 ps grid over the last 100 ns, one period of the 10 MHz spacing, after 20 ns of settling, so every tone and third-order product falls on an exact bin. The post script takes the mean of the two fundamentals and the larger of the two products, reports the lower of the two intercepts as iip3_dbm, and exits with an error when the two differ by more than 1 dB. On the first look, a settling time of 100 ns moved the intercept at tt and 27 C from -14.03 to -13.97 dBm.

Each kind of figure is held to a hand calculation in tests/test_short.py:

| Figure | Known circuit | Agreement required |
|---|---|---|
| IIP3 and tone power | y = 4x - 5333x^3 behind a matched input, against the exact two-tone amplitudes | 0.02 dB |
| NF | matched 6 dB and 10 dB T-pads at 27 and 125 C, F = 1 + (L - 1) T / 290 | 0.01 dB |
| S11 best and worst, S21, S22 | a parallel RLC whose C the two switches step, a gain of 3 behind 75 ohm | 0.01 dB, same frequency |
| Supply, level, sink current and source voltage | the design at tt and 27 C: the references times the mirror ratios, the pair's ratio corrected for ML1's drain voltage against MR's by the fitted Early voltage, MV's VSG at IBIAS from the device tables, the level less MB1's VGS from the device tables | 5 %, 2 %, 5 % and 40 mV |

The post script is also given missing and garbled run folders, a run with no third-order product, and two powers 0.99 and 1.01 dB apart, and fails where it must.

## First sizing

`make size` (baflin/sizing.py) writes the sizing file from the current budget, the hand match, the hand equations of the back end and the extracted cell. It follows these rules:

- The pair's current budget is 1.6 mA, so ML1 gets 1.6 mA / 20 uA = 80 fingers of its 2.5/0.15 um finger. The bias's replica takes four of those fingers for MR and the same share of ML2 for MRP (lna_core page, "Pair bias").
- The bias's reference (MO's and MI's widths) puts the pair at 1.26 mA at tt and 27 C, where the first sizing had it, and takes the largest slope with temperature at which the worst supply of the 125 C corners, with the ACC's 0.4 mA added, is 5.5 mA. Each round runs the bias bench on the schematic at tt_27 and the three 125 C corners and solves the two conditions on a linear model of the two widths. The worst supply is at ss and 125 C. The pair then rises as about T^1.4 between -40 and 125 C. The bias bench then runs at the seven corners and both 1.14 V crossings, and any bias transistor out of saturation stops the sizing.
- Each sink reference is one finger of its sink, 1:60.
- Lg is the hand match's best gain at 500 MHz among those that cover 470 to 880 MHz at -13 dB (baflin/match.py). That gives Lg of 22 nH, with Rf of 3.16 kOhm. Where the sizing file holds levers chosen together (`python -m baflin.levers`), its Lg stays and its Rf is the ceiling instead.
- Rf is res_high_po, because ngspice gives the body of a res_xhigh_po no noise (design review, "Changes made in this project"). It steps down from the hand match's value in 200 ohm steps until the extracted bands meet S11 of -10.5 dB at every corner, with the Cn steps set again at each step. The 0.5 dB is kept for what the seven corners leave out. With the bias the worst S11 went -9.68, -10.02, -9.51, -10.20 and -10.51 dB (ff, 125 C every time) in steps from 3.0 to 2.2 kOhm, which is the value now. Rf's noise is now counted, and it is 8.5 % of the output noise at ss and 125 C (Noise figure by hand, "Comparison with ngspice").
- The ladders' R is the least, in 10 ohm steps, at which the three idle ladders take at most 0.5 dB from MB1's path at every corner, by the hand equations of the back end (baflin/equations.py). Half a dB is half of the room between the aim of 13 dB and the 12 dB limit. With six instances of MB1 that gives 540 ohm. The test holds the hand figure at 600 ohm to a plain divider, three ladders of 2R each in parallel at RFOUT, within 0.1 dB.
- The Cn steps are set on the extracted cell. Each round lays lna_core out, extracts it, and finds the deepest S11 of each setting at tt and 27 C with the back end on LNAOUT, over 400 to 1200 MHz so that a setting far off its target still shows its deepest point. The setting's capacitance then moves by the node's own capacitance at that frequency, 1 / (w^2 (Lg + 1 nH)), times (f / target)^2 - 1. The targets split 450 to 900 MHz into three equal steps of log frequency (505, 636 and 802 MHz). With the bias's hotter pair the low setting's match at ff and 125 C is shallow (-11.5 dB at its deepest), and with the former 460 MHz edge no Rf from 3.0 down to 1.2 kOhm met -10.5 dB there (best -10.35 dB). A step that the kit cannot draw (a MIM under 2 um a side) stops the rounds and names the setting, the step it would need and what RFIN already holds besides Cn. The rounds start from the steps that the sizing file already holds, because rounds that start elsewhere can settle on other steps inside the 10 MHz tolerance.
- MV sets the gate level of the followers. The dc bench runs at the seven corners, the level at tt and 27 C moves by half the difference between the sink's and MB1's margins there, and MV's width for the new level comes from the device tables, until the two margins agree within 20 mV. MB1's source then sits midway between the two saturation edges at the typical corner, and the diode's fall with temperature shares the headroom at the extremes. The level is 0.62 V at tt and 27 C with 13.5 um of pfet_01v8_lvt. The least margins are 0.38 V for the sink (ff, 125 C) and 0.42 V for MB1 (ss, -40 C).
- MB1 is the most instances, up to six, that keep S21 at 13 dB at every corner on the sparam bench. A wider follower is more linear, but its gate capacitance loads LNAOUT through CG1, so S21 falls with its width. Six instances give 13.11 dB at ff and 125 C.
- A change of MB1 moves the load on LNAOUT, so the ladders, the Cn steps, MV and MB1 are set again until MB1 stays put.

A test runs `make size` in a copy of the project and requires the committed sizing file back. Another runs the Cn rounds on the review's probe of the pfet's share (ML2 of fifty fingers with CN0 cut to 15.1 um, tests/cases/sizings/probe_ml2_50.json), which now converge in three rounds with CN0 at 0.19 pF. Before a small plate could take a narrow RFIN riser, the same rounds stopped in the layout script.

### Back end

`python benches/studies/back_end_sweep.py` runs the short benches over MB1's instance count, R and a sink gate capacitor on the extracted lna_core of the day. The first table was made before the layout change of the lna_core page ("Cn straps") and before the level diode, with RL giving 0.80 V, by

    python benches/studies/back_end_sweep.py --counts 2,3,4 --ohms 300,600 --gate-pf 0 --benches sparam,noise,dc ss_m40 ff_125 tt_27 ff_m40
    python benches/studies/back_end_sweep.py --counts 5,6,8 --ohms 600 --gate-pf 0 --benches sparam ss_m40 ff_125 tt_27 ff_m40 ss_125 tt_125 tt_m40 -j 1
    python benches/studies/back_end_sweep.py --counts 2,3,4 --ohms 600 --gate-pf 0 --benches iip3 ss_m40 ff_125
    python benches/studies/back_end_sweep.py --counts 5,6,8 --ohms 600 --gate-pf 0 --benches iip3 ss_m40 -j 3

| MB1 | R (ohm) | S21 at ff_125 (dB) | S21 at ss_m40 (dB) | IIP3 at ss_m40 (dBm) | IIP3 at ff_125 (dBm) | S22 at ff_m40 (dB) |
|---|---|---|---|---|---|---|
| 2 | 300 | 13.06 | 17.59 | -16.72 | -15.13 | -8.25 |
| 2 | 600 | 13.49 | 18.02 | -16.43 | -14.95 | -8.03 |
| 3 | 600 | 13.86 | 18.29 | -15.43 | -15.09 | -7.08 |
| 4 | 300 | 13.41 | 17.84 | -14.9 | -14.9 | -6.89 |
| 4 | 600 | 13.81 | 18.22 | -14.58 | -14.82 | -6.65 |
| 5 | 600 | 13.61 | 18.06 | -14.17 | | -6.40 |
| 6 | 600 | 13.34 | 17.85 | -14.07 | | -6.23 |
| 8 | 600 | 12.75 | 17.37 | -14.10 | | -6.04 |

The four-instance, 300 ohm row is the first sizing ("Seven corners" of that sizing). R of 600 ohm adds 0.4 dB of S21 at every corner and 0.1 to 0.3 dB of IIP3. Fewer instances cost IIP3 quickly, 2.3 dB from four to two, although the hand equations of the follower predicted the opposite sign (Open rows and attempts). From four to six instances IIP3 rises by 0.5 dB and S21 falls by 0.4 to 0.5 dB, and eight gain nothing more. NF moves by less than 0.1 dB over the whole table, and S22 gets worse with every instance, because MB1's 1/gm falls further below 50 ohm.

The earlier sweep on the first look's cell at ss and 125 C found that a 2 pF capacitor on each sink gate gives 0.25 dB of S21 and 0.13 dB of NF, and 5 pF gives 0.31 and 0.14 dB. The sizing leaves the sink gate undecoupled for now, because four such capacitors cost 4,600 um2 of MIM.

### Seven corners

Made with the committed sizing and MB1's series switch closed (its gate at VDD), after `make extract`: `python -m baflin.short --benches sparam,noise,dc -j 2` and `python -m baflin.short --benches iip3 --corners ss_125,ss_m40 -j 1` (tones of -47 and -42 dBm). The intercepts marked * are from the run before the switch (commit 8ad15c0, `python -m baflin.short --benches iip3 -j 7`) and were not run again. The sink references are the bench's ideal 50 uA; the gain_ctrl bench with the ACC is on the Analog control circuit page.

| Corner | S11 worst (dB) | at MHz | S21 (dB) | NF (dB) | IIP3 (dBm) | IIP3 apart (dB) | S22 (dB) | Supply (mA) | LNAOUT (V) | Sink margin (V) | MB1 margin (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | -12.99 | 720 | 14.93 | 3.48 | -11.63* | 0.03* | -7.3 | 4.41 | 0.48 | 0.48 | 0.47 |
| tt_m40 | -12.39 | 730 | 15.38 | 2.86 | -11.35* | 0.12* | -6.2 | 3.97 | 0.48 | 0.55 | 0.45 |
| tt_125 | -12.37 | 880 | 13.81 | 4.45 | -12.30* | 0.05* | -8.9 | 4.97 | 0.49 | 0.40 | 0.48 |
| ss_m40 | -12.01 | 750 | 15.50 | 2.98 | -12.0 | 0.36 | -6.4 | 3.92 | 0.40 | 0.58 | 0.42 |
| ss_125 | -12.91 | 720 | 14.26 | 4.52 | -13.5 | 0.03 | -9.1 | 4.94 | 0.41 | 0.41 | 0.45 |
| ff_m40 | -12.84 | 700 | 14.55 | 2.86 | -10.93* | 0.01* | -5.9 | 4.01 | 0.55 | 0.52 | 0.49 |
| ff_125 | -10.57 | 880 | 12.62 | 4.52 | -11.12* | 0.07* | -8.7 | 5.02 | 0.55 | 0.38 | 0.51 |

The bias lowers the pair current at -40 C (0.84 mA against 1.04 mA at ss) and raises it at 125 C (1.84 mA against 1.38 mA at ss). The cold corners lose gain and the hot ones gain it, so the S21 spread is 2.9 dB, and the highest-gain corner, ss and -40 C, has 15.50 dB and an intercept of -12.0 dBm. The worst intercept is -13.5 dBm at ss and 125 C. MB1's switch took 0.45 to 0.56 dB of S21 at every corner against the run before it, and moved S11 by at most 0.13 dB and NF by at most 0.01 dB. The supply includes the bias's own 0.1 to 0.16 mA and the bench's 60 uA of follower references.

Against the aims of the noise issue:

| Row | Aim | Worst corner | Result |
|---|---|---|---|
| NF at 125 C | 3.2 dB | ss and ff, 125 C | 4.52 dB, missed (the limit of 3.5 dB is missed by 1.0 dB) |
| IIP3 at its highest-gain corner | -13 dBm | ss, -40 C | -12.0 dBm, met (-13.5 dBm at worst, ss and 125 C) |
| S21 | at least 12.5 dB with MB1's switch (13 dB before it) | ff, 125 C | 12.62 dB, met |
| S11 | -10.5 dB or better | ff, 125 C, 880 MHz | -10.57 dB, met |
| Supply, with the ACC | at most 5.5 mA | ff, 125 C | 5.35 mA over the gain_ctrl grid, met |

### Crossings

Made by `python -m baflin.short --crossings --benches sparam,noise,dc -j 6` and `python -m baflin.short --crossings --corners ss_m40_vdd_low,ss_m40_rc_low --benches iip3 -j 2`, the same benches at the corners of signoff/crossings.toml. A crossing loads the kit's section of its process with the resistor and capacitor files of its res and cap swapped in.

| Corner | S11 worst (dB) | at MHz | S21 (dB) | NF (dB) | S22 (dB) | Supply (mA) | LNAOUT (V) | Sink margin (V) |
|---|---|---|---|---|---|---|---|---|
| tt_rc_low | -11.8 | 880 | 15.1 | 3.1 | -7.3 | 4.9 | 0.42 | 0.48 |
| tt_rc_high | -11.1 | 880 | 15.2 | 4.0 | -8.2 | 4.1 | 0.53 | 0.48 |
| ss_m40_rc_low | -11.3 | 780 | 16.0 | 2.6 | -6.3 | 4.3 | 0.35 | 0.58 |
| ff_125_rc_high | -8.4 | 880 | 13.0 | 5.1 | -9.8 | 4.6 | 0.61 | 0.38 |
| ff_125_vdd_low | -10.6 | 880 | 12.9 | 4.6 | -9.3 | 4.9 | 0.51 | 0.38 |
| ss_m40_vdd_low | -11.7 | 750 | 15.4 | 3.2 | -6.8 | 3.8 | 0.36 | 0.58 |

The intercept was run at the two crossings at ss and -40 C, where the gain is highest: -11.9 dBm at 1.14 V and -12.4 dBm with resistors and capacitors low, against -11.85 dBm at ss and -40 C. "Apart" is the difference between the intercepts of the two tone levels (0.29 and 0.12 dB). The other four crossings were not run for IIP3.

The resistor corners now move the pair current, because RC sets the bias's PTAT share and the reference subtracts a constant share of IREF from it, which multiplies RC's spread by about 1.7. At tt with resistors and capacitors low the supply rises to 4.9 mA, and with them high NF at tt and 27 C rises from 3.48 to 4.0 dB. With resistors and capacitors high at ff and 125 C the high setting still stops short of 880 MHz (-8.4 dB, a listed miss of the crossings since before the bias), and NF is 5.1 dB there. At 1.14 V and ff, 125 C, S21 is 12.9 dB, under the sizing's 13 dB aim and above the 12 dB limit.

### Schematic at 125 C

Made by `python -m baflin.short --schematic --corners tt_125,ss_125,ff_125,tt_27 --benches sparam,noise,dc -j 4`. The match is set for the extraction, so the schematic sits off its bands.

| Corner | S11 worst (dB) | at MHz | S21 (dB) | NF (dB) | S22 (dB) | Supply (mA) | LNAOUT (V) |
|---|---|---|---|---|---|---|---|
| tt_125 | -11.5 | 770 | 15.6 | 3.7 | -9.4 | 5.0 | 0.49 |
| ss_125 | -10.8 | 790 | 16.2 | 3.7 | -9.5 | 5.1 | 0.41 |
| ff_125 | -11.9 | 470 | 14.2 | 3.8 | -9.2 | 5.0 | 0.57 |
| tt_27 | -11.2 | 790 | 16.6 | 2.8 | -7.6 | 4.4 | 0.48 |

Extraction still costs 0.7 to 0.8 dB of NF and 1.1 to 1.4 dB of S21 at 125 C. The schematic itself now misses 3.5 dB at 125 C, because Rf's noise is counted.

### Against the architecture's budget

| Item | Architecture's budget | This sizing |
|---|---|---|
| Input pair current | 1.8 mA | 0.83 to 1.84 mA over the corners, 1.26 mA at tt and 27 C (schematic, lna_core page, "Pair bias") |
| Follower sinks | 3.0 mA, all in MB1 | about 3 mA |
| ACC and mirrors | 0.4 mA | set aside, not built |
| References | 0.02 mA (IREF) | 0.08 mA (IREF, and the bench's 10 uA into IBIAS and 50 uA into IB1, which the ACC will take over), and the pair bias's own 0.10 to 0.16 mA |
| Supply current | 5.2 mA, limit 6 mA | 3.9 to 5.0 mA measured, 4.3 to 5.4 mA with the ACC's 0.4 mA |
| S21 at its lowest corner | 13 dB, limit 12 dB | 13.11 dB (ff, 125 C) |
| S21 spread | at most 2 dB | 2.9 dB |
| NF | 2.2 dB in the trial | 2.9 to 4.5 dB, limit 3.5 dB |
| IIP3 at the highest-gain corner | -13 dBm, limit -14 dBm | -11.85 dBm (ss, -40 C, S21 of 15.98 dB) |
| Area | 0.049 mm2 | lna_core laid out at 16,304 um2 (the figure of `signoff run` in .ci/run at commit b82db02), the rest not laid out |

## Open rows and attempts

### NF at 125 C: 4.4 to 4.5 dB against 3.5 dB

ML1's channel is 52 % of the output noise at ss and 125 C. The Cn switches and the buffers take about 9 % each, Rf 8.5 %, ML2 6.5 % and the wiring of RFIN, VSS and the rest about 10 % (Noise figure by hand, "Comparison with ngspice"). The gate gets almost no passive gain from the source EMF, so the pair's noise is referred to the source almost one to one, and the schematic cell alone gives 3.7 to 3.8 dB at 125 C now that Rf's noise is counted.

The figures of the earlier attempts below were made while Rf was a res_xhigh_po, whose body ngspice leaves noiseless. They read about 0.2 dB low against today's benches, as the hand model showed by putting that noise back (4.45 against 4.23 dB at ss and 125 C on the sizing of commit 9e37915).

| Attempt | NF at 125 C | What it cost | Made by |
|---|---|---|---|
| First look, sixteen ML1 fingers, narrow gate path | 7.0 to 7.1 dB | | `make budget` at commit 7428b83 |
| Gate path: both ends of every finger contacted, wide RFIN and VSS metal | 6.2 dB (ss) | S11 margin 1.5 dB | lna_core page, "Gate and source paths" |
| Eighty ML1 fingers at the same current, tracking mirror, Cn set again | 4.6 to 4.7 dB | S11 margin 2 dB at ff | `make budget` at commit 714cbe6 |
| Lg of 27 nH with Rf of 7.95 kOhm (a higher Q), on that sizing | 4.1 to 4.2 dB | S11 of -10.7 dB, S21 of 19.3 dB at ss and -40 C | `python benches/studies/sizing_variants.py 460 900 -11` at commit 714cbe6 |
| Pair bias from IREF (beta multiplier), first look | 0.3 to 0.6 dB worse | | Pair bias page |
| Sink gate capacitor of 2 pF on the first look | 0.1 dB better | 4,600 um2 of MIM for four | `python benches/studies/back_end_sweep.py` |
| Cn straps, wide Cn taps and a wider VSS return | 4.1 to 4.2 dB | narrower bands, S11 of -9.5 dB at ff until Rf was lowered | lna_core page, "Cn straps" |
| Cn targets over 450 to 900 MHz | 0.3 dB worse | S21 0.3 dB | this page, "First sizing" |
| Rf from 3.8 down to 3.0 kOhm for the bands | 4.2 to 4.3 dB, within 0.05 dB | S21 0.1 to 0.3 dB | `make size` |
| IREF at 24 and 28 uA | 4.15 and 4.00 dB at ss (4.34 dB at 20 uA) | 0.22 and 0.43 mA, LNAOUT at ss and -40 C down to 0.33 and 0.31 V | `python benches/studies/sizing_patch.py sparam,noise,dc ss_125,ss_m40,tt_27 1 iref24='{"bench.iref_ua": 24}' iref28='{"bench.iref_ua": 28}'` |
| IREF falling to 16 uA at -40 C and rising to 25 uA at 125 C, as a PTAT bias would | 4.0 to 4.1 dB | 0.27 to 0.34 mA at 125 C | `python benches/studies/sizing_patch.py sparam,noise,dc tt_125,ss_125,ff_125 1 ptat_hot='{"bench.iref_ua": 25}'` and the same at the -40 C corners with 16 uA |
| Pair bias built in the cell, Rf as res_high_po with its noise counted, targets over 460 to 900 MHz, Rf of 3.0 kOhm | 4.2 to 4.3 dB | S11 of -10.35 dB at ff and 125 C, and no Rf down to 1.2 kOhm reached -10.5 dB there | `python -m baflin.short --benches sparam,noise,dc -j 7` at commit 65caf04, and `make size` in a copy |
| The same with targets over 450 to 900 MHz, Rf of 2.2 kOhm (committed) | 4.44 to 4.51 dB | S21 0.4 dB at 125 C, S11 -10.51 dB | this page, "Seven corners" |
| Levers chosen together, best hand prediction measured: Lg 27 nH, Rf 3.5 kOhm, switches twice as wide, ML2 of 20 fingers | 3.37 dB | S11 -8.7 dB, so out | `python -m baflin.levers --measure 4` at commit e612889 |
| Lg 22 nH, Rf 3.0 kOhm, switches twice as wide, ML2 of 10 and of 20 fingers | 4.03 and 3.86 dB | S11 -9.4 and -9.0 dB | a measurement of those points with the levers' functions at commit e612889 |
| Lg 27 nH, Rf 3.0 kOhm, switches and ML2 as committed | 3.73 dB | S11 -9.2 dB | the same |
| Lg 27 nH, switches twice as wide, with the Rf rule over 450 to 900 MHz | | no Rf down to 2.4 kOhm reached better than -8.6 dB at ff and 125 C | `make size` on that point in a copy |
| Lg 22 nH, switches twice as wide, with the Rf rule over 450 to 900 MHz | | no Rf down to 1.4 kOhm reached -10.5 dB (best -10.27 dB) | the same |
| ML2 of 20 fingers with its replica, Lg 27 nH | | the bias's MBR out of saturation by 26 mV at ss, -40 C and 1.14 V, because VR rises with the wider ML2 | the same |

The levers were chosen together by `python -m baflin.levers`: 162 points of Lg (22, 27, 33 nH), Rf (2.5 to 6 kOhm), the switches' width (x1, x1.5, x2) and ML2's fingers (10, 20, 30) were predicted by the hand model with their Cn set again by hand, 31 kept S11 by hand and 16 found no Cn that reaches the targets. The four best were laid out and measured:

| Levers | Hand NF at 125 C (dB) | Hand S11 (dB) | NF at 125 C (dB) | S11 (dB) | S21 (dB) | Supply (mA) |
|---|---|---|---|---|---|---|
| Lg 27 nH, Rf 5 kOhm, switches x2, ML2 30 fingers | 3.17 | -10.6 | | | | |
| Lg 27 nH, Rf 5 kOhm, switches x1.5, ML2 30 fingers | 3.26 | -10.7 | | | | |
| Lg 27 nH, Rf 4 kOhm, switches x2, ML2 20 fingers | 3.26 | -10.9 | | | | |
| Lg 27 nH, Rf 3.5 kOhm, switches x2, ML2 20 fingers | 3.33 | -10.7 | 3.37 | -8.7 | 14.7 | 5.07 |

The first two stopped in the Cn rounds: RFIN held 1.47 pF besides Cn with the wider ML2 and switches, and the high setting would have needed CN0 of -0.07 pF to reach its target. The third stopped in the layout script, whose small CN0 had no room for a wide RFIN riser (since mended, tests/test_layout.py). The fourth met the hand's NF within 0.04 dB but missed its S11 by 2 dB. The hand model predicts NF well and S11 poorly, because the extracted bands are narrower than the hand's and move with what the layout adds at RFIN, as the review's finding 23 says.

What each lever can still give, from the hand model on the committed sizing (Noise figure by hand, "Levers", each lever alone at ss and 125 C): the match's Q 0.8 dB (Lg 27 nH with Rf 7.95 kOhm) with no point of the Lg and Rf grid within S11 by hand, switches four times as wide 0.43 dB, all RFIN, Cn and VSS wiring at zero 0.36 dB as an upper bound, another 20 % of PTAT tilt 0.21 dB, and ML2 of fifty fingers 0.18 dB. Their sum would reach the limit, but every one of them narrows the bands or adds capacitance at RFIN, and the measured points show that three Cn settings cannot keep S11 across 470 to 880 MHz at ff and 125 C once the Q is high enough. The binding trade is therefore S11 coverage against NF at 125 C, and NF stays an open row with 4.51 dB as the best figure that meets S11, S21, IIP3 and the supply.

### IIP3: met at the seven corners

The bias lowers the cold pair current, so LNAOUT at ss and -40 C rises from 0.36 to 0.40 V and the gain there falls by 1.7 dB. The intercept at the highest-gain corner is -11.85 dBm, and the worst over the seven corners is -13.62 dBm at ss and 125 C. The row still stands on the pending list, because signoff has no iip3 bench of the block yet.

| Attempt | IIP3 at worst | S21 spread | Made by |
|---|---|---|---|
| First look | -16.9 dBm (ss, -40 C) | 4.3 dB | `make budget` at commit 7428b83 |
| Eighty ML1 fingers at the same current | -14.9 dBm (ss, -40 C) | 4.4 dB | `make budget` at commit 714cbe6 |
| Constant-gm or PTAT pair current from IREF, first look | spread 4.1 to 6.6 dB | | Pair bias page |
| Lower pair current (8 to 12 uA into MR on the first look) | -12.6 dBm at ss, -40 C | 4.8 to 5.2 dB, NF 0.3 to 0.6 dB worse | Pair bias page |
| Ladders' R of 600 ohm, MB1 of six instances | -14.07 dBm at ss, -40 C (S21 at ff, 125 C of 13.34 dB) | | this page, "Back end" |
| Cn straps, and RL centring the level at 0.555 V | -15.77 dBm (ss, -40 C), -12.1 to -14.8 dBm elsewhere | 4.5 dB | `make budget` at commit 9f8680e |
| Level diode MV, Rf of 3.0 kOhm (committed) | -14.02 dBm (ss, -40 C), -11.6 to -13.0 dBm elsewhere | 4.1 dB | this page, "Seven corners" |
| IREF of 16 uA at ss and -40 C, as a PTAT bias would give | -13.27 dBm at ss, -40 C (S21 of 17.27 dB, NF of 2.44 dB there) | 3.4 dB with the 125 C corners at 25 uA | `python benches/studies/sizing_patch.py iip3 ss_m40 1 ptat_cold='{"bench.iref_ua": 16}'` |
| Pair bias in the cell (committed) | -13.62 dBm (ss, 125 C), -11.85 dBm at the highest-gain corner | 2.9 dB | this page, "Seven corners" |

### S11 at ff, 125 C with resistors and capacitors high

| Attempt | That crossing | Worst at the seven corners | S21 at ff, 125 C | Made by |
|---|---|---|---|---|
| Targets over 460 to 900 MHz, hand target -13 dB | -9.0 dB | -11.1 dB | 13.4 dB | `make size` at commit 714cbe6 |
| Targets over 450 to 920 MHz | -9.5 dB | -11.6 dB | 13.0 dB | `python benches/studies/sizing_variants.py 450 920 -13` at commit 714cbe6 |
| Hand target -14 dB (Rf lower, wider bands) | -9.3 dB | -12.2 dB | 11.7 dB | `python benches/studies/sizing_variants.py 460 900 -14` at commit 714cbe6 |
| Both, targets over 445 to 930 MHz | -10.3 dB | -12.7 dB | 11.4 dB | `python benches/studies/sizing_variants.py 445 930 -14` at commit 714cbe6 |
| Cn straps, Rf of 3.0 kOhm for the bands (committed) | -8.5 dB | -10.7 dB | 13.6 dB | this page, "Crossings" |
| Rf of 2.8 kOhm, at commit 7ce71bb with its sizing rules | -8.0 dB | -10.5 dB | 13.5 dB | `python benches/studies/sizing_variants.py 460 900 -13` with Rf held at 2.8 kOhm in a scratch copy |

Only the fourth covered the crossing, and it missed S21 at ff and 125 C. Since the Cn straps the bands are narrower, and the crossing moves further out of reach. The crossing is a study outside the specification's corners, so the committed sizing keeps S21 and lists the crossing as missed.

## Things to know

- In ngspice the kit's res_xhigh_po does not change with temperature. Its body is a voltage-dependent resistor, and ngspice-45 drops the temperature coefficients of its model card (Device tables). RG, RB1, RB2 and RF therefore hold one value at every corner in these benches, while the kit's coefficients would move them by +17 % at -40 C and -22 % at 125 C. The followers' level no longer rests on a resistor, so this moves only the gate resistors' corner and Rf's value. Rf then falls at 125 C in silicon, which widens the bands and lowers the gain there. res_high_po keeps its coefficient in ngspice.
- The sink's gate is not decoupled. A 10 pF capacitor on IB1 recovered 0.36 dB of S21 in the study above, and 2 pF recovered 0.26 dB, for 1,150 um2 of MIM per follower.

## First look before the sizing

The `lna_core` of commit 7428b83 (sixteen ML1 fingers, the narrow gate path, extracted by `signoff extract` with resistors and capacitors) drove the two schematics, with MB1 as four 100/0.5 um instances at 3 mA and R = 300 ohm, all at maximum gain. The table was made by `make budget` at that commit, which ran `python -m baflin.short -j 4` after the extraction, with tones of -45 and -40 dBm.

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

The IIP3 figure is not the follower's alone. At ss and -40 C, S21 is the same as at tt and 27 C, but the intercept is 2.9 dB lower, and LNAOUT sits at 0.26 V there. The pair study below (Pair bias) found the cause in the pair: with less pair current LNAOUT rises and the intercept there rose from -16.9 to -12.6 dBm. At the hot corners the two powers give intercepts up to 0.73 dB apart, which is inside the 1 dB check but shows the tones are near the edge of the third-order region.

With the schematic of `lna_core` in place of its extraction (`python -m baflin.short --schematic`), S21 is 13.2 to 17.4 dB and NF 2.0 to 4.3 dB over the corners, while S11 misses (-7.7 to -9.4 dB), because the match was tuned on the extraction. So the extraction of the input cell costs about 2.4 to 2.8 dB of NF and 2.4 to 2.9 dB of S21 here, much as the review estimate found, although the schematic runs off its match.

## Against the review estimate

The review estimate (Baflin architecture, "After the first extracted cell", n = 4 and R = 300 ohm) put an ideal sink, ideal capacitors, an ideal 0.8 V gate bias and ideal ladder resistors behind the same extracted cell. Our cells come out about 0.4 dB lower in S21 and 0.1 to 0.3 dB higher in NF. The study benches/studies/budget_gap.py swaps one group of kit devices at a time back to the estimate's ideal element, and finds that the whole gap is the sink.

| Corner | Review S21 | Our S21 | All ideal | Ideal sink only | Review NF | Our NF | All ideal NF |
|---|---|---|---|---|---|---|---|
| tt_27 | 14.0 dB | 13.57 dB | 13.95 dB | 14.01 dB | 5.4 dB | 5.51 dB | 5.35 dB |
| tt_m40 | 15.2 dB | 14.83 dB | 15.25 dB | 15.31 dB | 4.3 dB | 4.40 dB | 4.28 dB |
| ss_125 | 11.1 dB | 10.76 dB | 11.11 dB | 11.16 dB | 6.8 to 6.9 dB | 7.12 dB | 6.86 dB |

Ideal capacitors, an ideal level and ideal ladder resistors each moved S21 by less than 0.05 dB. With every part ideal the estimate is reproduced within 0.05 dB. The sink costs 0.4 to 0.5 dB because its gate is not decoupled. MS1's gate-drain capacitance couples the follower's source back onto its own gate, whose only load is the small reference device MR1, so the sink's current follows the signal and loads RFOUT. A 10 pF capacitor from IB1 to VSS in the same study recovered 0.36 of the 0.44 dB at tt and 27 C (13.93 dB). That capacitor would cost about 5,800 um2 of MIM for each follower, so the first sizing has to choose between it, a gate filter, a longer sink and the area row.
