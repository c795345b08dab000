# What the extraction of lna_core costs

The extracted lna_core carries about 10,500 wiring resistors and 126 wiring capacitors from Magic. With the buffers and the attenuator behind it, the short benches give an NF of 4.6 to 4.7 dB at the 125 C corners on the extracted cell, against 3.4 dB on the schematic cell, and an S21 that is 1.7 to 2.3 dB lower. This page splits that loss by net, so that the layout can be changed where it pays.

Every figure here is from the short benches at maximum gain (NF and S21 at 500 MHz in the low setting, S11 as the worst best-of-three over 470 to 880 MHz), with the schematic buffers and attenuator and the committed sizing. The extraction is the one in the build tree at the time of writing, with both ends of every ML1 finger contacted and the 1.6 um RFIN bus.

## Net groups

Magic names each piece of a net after the net (`RFIN__label1xt63`, `gp__a_1725_2513t2`), so every parasitic element can be put in a group by the part of its node names before `__`. Every wiring resistor lies within one group. A capacitor between two groups counts for both.

| Group | Nets | Wiring resistors | What it is |
|---|---|---|---|
| rfin | RFIN | 1367 | ML1's gates, the RFIN bus and track, the top plates of CN0 to CN2, CC and CF |
| vss | VSS | 8684 | ML1's sources and body, CN0's bottom plate, MS1 and MS2 sources |
| lnaout | LNAOUT | 203 | ML1's and ML2's drains, RF, RB2 |
| vdd | VDD | 152 | ML2's sources |
| gp | gp | 50 | ML2's gates and the bottom plates of CC |
| fb | fb | 1 | between CF and RF |
| cn | x1, x2 | 36 | bottom plates of CN1 and CN2 and the drains of MS1 and MS2 |
| sw | SW1, SW2 | 28 | MS1's and MS2's gates |
| iref | IREF | 7 | MR and RB1 |

Since the pair's bias moved into the cell, the study also has a group bias for its twelve internal nets (NG to NB), and RB1 is found by its RFIN end. The tables on this page were made before that.

## Variants

Each variant is a copy of the extracted netlist. In `no_r` every wiring resistor is set to 1 mOhm and its nodes are kept, in `no_c` every wiring capacitor is removed, and `no_r_G` and `no_c_G` do the same for group G alone. The schematic row runs the schematic lna_core in place of the extraction. The tables were made with

    .venv/bin/python benches/studies/extraction_split.py variants --corners tt_27,ss_125,tt_125,ff_125 --jobs 4

which runs every variant through the S-parameter and noise benches, four ngspice processes at a time, each in its own folder under build/study_extraction_split.

NF (dB):

| Variant | tt, 27 C | ss, 125 C | tt, 125 C | ff, 125 C |
|---|---|---|---|---|
| schematic | 2.31 | 3.42 | 3.38 | 3.40 |
| full | 3.38 | 4.70 | 4.61 | 4.60 |
| no_r | 2.42 | 3.66 | 3.53 | 3.49 |
| no_c | 3.27 | 4.55 | 4.46 | 4.45 |
| no_r_rfin | 3.11 | 4.41 | 4.31 | 4.29 |
| no_c_rfin | 3.29 | 4.58 | 4.49 | 4.48 |
| no_r_vss | 3.21 | 4.51 | 4.41 | 4.40 |
| no_c_vss | 3.34 | 4.66 | 4.56 | 4.55 |
| no_r_lnaout | 3.36 | 4.68 | 4.58 | 4.55 |
| no_c_lnaout | 3.35 | 4.66 | 4.56 | 4.56 |
| no_r_vdd | 3.35 | 4.67 | 4.57 | 4.56 |
| no_c_vdd | 3.38 | 4.70 | 4.60 | 4.59 |
| no_r_gp | 3.31 | 4.62 | 4.53 | 4.52 |
| no_c_gp | 3.37 | 4.69 | 4.59 | 4.58 |
| no_r_fb | 3.38 | 4.70 | 4.61 | 4.60 |
| no_c_fb | 3.38 | 4.70 | 4.61 | 4.60 |
| no_r_cn | 3.04 | 4.34 | 4.24 | 4.22 |
| no_c_cn | 3.32 | 4.62 | 4.53 | 4.52 |
| no_r_sw | 3.38 | 4.70 | 4.61 | 4.60 |
| no_c_sw | 3.38 | 4.70 | 4.61 | 4.60 |
| no_r_iref | 3.38 | 4.71 | 4.61 | 4.60 |
| no_c_iref | 3.38 | 4.70 | 4.61 | 4.60 |

S21 (dB):

| Variant | tt, 27 C | ss, 125 C | tt, 125 C | ff, 125 C |
|---|---|---|---|---|
| schematic | 18.20 | 17.20 | 16.50 | 15.15 |
| full | 16.32 | 14.95 | 14.52 | 13.41 |
| no_r | 17.31 | 15.96 | 15.57 | 14.53 |
| no_c | 17.07 | 15.81 | 15.27 | 14.01 |
| no_r_rfin | 16.54 | 15.17 | 14.74 | 13.64 |
| no_c_rfin | 16.66 | 15.30 | 14.85 | 13.72 |
| no_r_vss | 16.55 | 15.20 | 14.76 | 13.65 |
| no_c_vss | 16.57 | 15.24 | 14.78 | 13.62 |
| no_r_lnaout | 16.39 | 15.04 | 14.64 | 13.60 |
| no_c_lnaout | 16.99 | 15.75 | 15.19 | 13.90 |
| no_r_vdd | 16.37 | 15.02 | 14.57 | 13.46 |
| no_c_vdd | 16.39 | 15.05 | 14.60 | 13.47 |
| no_r_gp | 16.34 | 14.97 | 14.54 | 13.44 |
| no_c_gp | 16.42 | 15.05 | 14.61 | 13.49 |
| no_r_fb | 16.30 | 14.94 | 14.50 | 13.40 |
| no_c_fb | 16.34 | 14.97 | 14.54 | 13.43 |
| no_r_cn | 16.67 | 15.29 | 14.86 | 13.77 |
| no_c_cn | 16.38 | 15.02 | 14.59 | 13.50 |
| no_r_sw | 16.32 | 14.95 | 14.52 | 13.41 |
| no_c_sw | 16.32 | 14.95 | 14.52 | 13.41 |
| no_r_iref | 16.31 | 14.95 | 14.51 | 13.41 |
| no_c_iref | 16.32 | 14.95 | 14.52 | 13.41 |

Worst S11 (dB):

| Variant | tt, 27 C | ss, 125 C | tt, 125 C | ff, 125 C |
|---|---|---|---|---|
| schematic | -10.2 | -10.3 | -9.4 | -7.9 |
| full | -13.6 | -13.0 | -12.6 | -11.1 |
| no_r | -10.9 | -10.8 | -10.1 | -8.5 |
| no_c | -11.7 | -11.1 | -11.0 | -10.0 |
| no_r_rfin | -12.8 | -12.4 | -11.8 | -10.3 |
| no_c_rfin | -11.8 | -10.9 | -10.8 | -10.0 |
| no_r_vss | -13.1 | -12.7 | -12.1 | -10.5 |
| no_c_vss | -12.6 | -11.8 | -12.3 | -11.1 |
| no_r_lnaout | -13.5 | -13.0 | -12.9 | -11.4 |
| no_c_lnaout | -13.0 | -12.3 | -12.0 | -10.6 |
| no_r_vdd | -13.4 | -13.1 | -12.7 | -11.1 |
| no_c_vdd | -13.5 | -13.0 | -12.8 | -11.2 |
| no_r_gp | -13.4 | -13.0 | -12.6 | -11.0 |
| no_c_gp | -13.4 | -12.7 | -12.3 | -11.0 |
| no_r_fb | -13.6 | -13.0 | -12.7 | -11.1 |
| no_c_fb | -13.4 | -12.6 | -12.6 | -11.1 |
| no_r_cn | -12.1 | -11.8 | -11.2 | -9.7 |
| no_c_cn | -13.3 | -12.5 | -12.2 | -10.8 |
| no_r_sw | -13.6 | -13.0 | -12.6 | -11.1 |
| no_c_sw | -13.6 | -12.9 | -12.6 | -11.1 |
| no_r_iref | -13.6 | -13.0 | -12.6 | -11.1 |
| no_c_iref | -13.6 | -13.0 | -12.6 | -11.1 |


At ss and 125 C the extraction costs 1.28 dB of NF. Shorting every wiring resistor gives back 1.04 dB and removing every wiring capacitor 0.15 dB. The same split holds at tt and ff at 125 C (1.07 to 1.11 dB from resistance, 0.15 dB from capacitance). Even with no wiring resistance the NF is 3.49 to 3.66 dB at 125 C, so layout alone brings the 125 C corners only to the edge of 3.5 dB. The 0.24 dB that remains at ss against the schematic comes from the wiring capacitance and from the extracted device geometry, which this study does not separate.

The resistance is shared among four groups, and their single gains add up to the total within 0.1 dB:

| Group's wiring resistance shorted | NF gained, ss / tt / ff at 125 C | S21 gained, ss / tt / ff at 125 C | Worst S11 at ff and 125 C |
|---|---|---|---|
| cn (CN1 and CN2 to their switches) | 0.36 / 0.37 / 0.38 dB | 0.34 / 0.35 / 0.36 dB | -9.7 dB |
| rfin | 0.29 / 0.30 / 0.31 dB | 0.22 / 0.22 / 0.23 dB | -10.3 dB |
| vss | 0.19 / 0.19 / 0.20 dB | 0.25 / 0.25 / 0.24 dB | -10.5 dB |
| gp | 0.09 / 0.08 / 0.07 dB | 0.02 / 0.02 / 0.03 dB | -11.0 dB |
| lnaout and vdd, together | 0.05 / 0.06 / 0.09 dB | 0.16 / 0.18 / 0.23 dB | -11.4 dB and -11.1 dB |
| sw, iref, fb | none | none | -11.1 dB |

S21 loses 2.25 dB at ss and 125 C, about evenly to resistance (1.01 dB) and capacitance (0.86 dB). Almost all of the capacitive part is on LNAOUT: removing the capacitors that touch LNAOUT gives back 0.80 dB at ss and 125 C and 0.48 dB at ff and 125 C, for 0.05 dB of NF. LNAOUT carries 55 fF to VSS, 18 fF to VDD and 14 fF to RFIN. The last one sits across ML1 from gate to drain, so the pair's gain multiplies it.

Note that every row that removes loss makes S11 worse, mostly at 470 MHz. Lg, RF and the Cn steps were set on this extraction, whose wiring resistance broadens the bands. The schematic cell has an S11 of -7.9 dB at ff and 125 C, and shorting the cn resistance alone takes that corner from -11.1 to -9.7 dB. Every layout change below therefore has to be followed by setting the Cn steps again on the new extraction.

## Noise budget at 500 MHz

The table of this section was made before the Cn straps and with the study's former groups. The budget now comes from baflin/noise.py in the groups of the hand model, and its figures on the present extraction are in "Noise figure by hand", "Comparison with ngspice".

ngspice's noise analysis with one summary point prints each generator's output noise density, and `set sqrnoise` gives them in V^2/Hz. The study keeps each device's total, groups the totals, and stops if they do not add up to the output noise within 1 % or if a generator has no group. The column "NF without it" is the noise figure with that group's output noise taken away at the same gain, from F = 1 + N_out / (|H|^2 4 k T0 50). The table was made with

    .venv/bin/python benches/studies/extraction_split.py budget --corners ss_125,tt_27

on the full extraction.

| Noise source | Share ss_125 | NF without it ss_125 | Share tt_27 | NF without it tt_27 |
|---|---|---|---|---|
| ML1 channel | 56.2 % | 2.69 dB | 54.5 % | 1.87 dB |
| back end: buffers | 8.3 % | 4.46 dB | 7.2 % | 3.21 dB |
| Cn switches MS1, MS2 | 7.4 % | 4.49 dB | 6.1 % | 3.24 dB |
| ML2 | 7.4 % | 4.49 dB | 6.8 % | 3.22 dB |
| parasitic R on rfin | 5.9 % | 4.53 dB | 7.4 % | 3.21 dB |
| parasitic R on cn | 5.4 % | 4.54 dB | 7.0 % | 3.22 dB |
| parasitic R on vss | 3.2 % | 4.61 dB | 4.0 % | 3.29 dB |
| parasitic R on gp | 2.5 % | 4.63 dB | 2.7 % | 3.32 dB |
| Lg loss resistor | 2.4 % | 4.63 dB | 3.0 % | 3.31 dB |
| parasitic R on vdd | 0.4 % | 4.69 dB | 0.5 % | 3.37 dB |
| back end: attenuator | 0.4 % | 4.69 dB | 0.3 % | 3.37 dB |
| RF feedback resistor | 0.2 % | 4.70 dB | 0.2 % | 3.38 dB |
| bond wire | 0.1 % | 4.70 dB | 0.2 % | 3.38 dB |
| parasitic R on lnaout | 0.1 % | 4.70 dB | 0.1 % | 3.38 dB |
| parasitic R on fb | 0.0 % | 4.70 dB | 0.0 % | 3.38 dB |
| ML1 model series and body resistors | 0.0 % | 4.70 dB | 0.0 % | 3.38 dB |
| MR mirror | 0.0 % | 4.70 dB | 0.0 % | 3.38 dB |
| parasitic R on sw | 0.0 % | 4.70 dB | 0.0 % | 3.38 dB |
| RB2 (ML2 gate bias) | 0.0 % | 4.70 dB | 0.0 % | 3.38 dB |
| parasitic R on iref | 0.0 % | 4.70 dB | 0.0 % | 3.38 dB |
| RB1 (ML1 gate bias) | 0.0 % | 4.70 dB | 0.0 % | 3.38 dB |
| All sources | 100 % | 4.70 dB | 100 % | 3.38 dB |

ML1's channel is just over half of the output noise. The parasitic resistance adds up to 17.5 % at ss and 125 C, and the noise of MS1 and MS2, which sit in series with CN1 and CN2, another 7.4 %. The Cn branches together (switch channels and their wiring) are thus 12.8 %, more than ML2 or the buffers alone. RF, the bias resistors and MR hardly count, because CF and the gate resistors isolate them at 500 MHz.

The largest single wiring resistors in the budget point at places in the layout:

| Parasitic resistor | From | To | Ohm | Share ss_125 |
|---|---|---|---|---|
| Rw10457 | x2 | x2__a_16705_157n48 | 25.6 | 3.11 % |
| Rw10475 | x1 | x1__a_15209_157n48 | 22.4 | 1.44 % |
| Rw1588 | RFIN__label1xn11 | RFIN__label1xt4 | 5.4 | 0.93 % |
| Rw1590 | RFIN__label1xn11 | RFIN__label1xt5 | 11.0 | 0.78 % |
| Rw1589 | RFIN__label1xn11 | RFIN__label1xt6 | 19.3 | 0.67 % |
| Rw1768 | VSS__label3xn18 | VSS__label3xt181 | 12.5 | 0.52 % |
| Rw231 | RFIN | RFIN__label1xn11 | 0.6 | 0.43 % |
| Rw10498 | gp__a_1725_2513n17 | gp__a_1725_2513t1 | 43.4 | 0.29 % |
| Rw235 | RFIN | RFIN__label1xn19 | 1.8 | 0.26 % |
| Rw10499 | gp__a_1725_2513n17 | gp__a_1725_2513t2 | 55.1 | 0.26 % |
| Rw237 | RFIN | RFIN__label1xn413 | 2.1 | 0.24 % |
| Rw1943 | VSS__label3xn322 | VSS__label3xn336 | 3.4 | 0.22 % |

The two largest are the connections from the bottom plates of CN2 and CN1 (nodes `x2` and `x1`) to their switch cells, one element of 22 to 26 ohm each. Between them they are 4.6 % of the output noise at ss and 125 C. Next come the RFIN taps to the top plates of CN0, CN1 and CN2 (`xt4`, `xt5`, `xt6`, 5 to 19 ohm), the return of CN0's bottom plate to VSS (`xt181`, 12.5 ohm) and the taps from CC's plates to gp (43 and 55 ohm).

## Resistance from the ports to the devices

The study solves the wiring resistors of one group as a resistor network and gives the resistance from a port (or a set of plates tied together) to each device terminal alone and to all of them tied together. It counts wiring only, so a device's channel and its internal series resistors do not appear. The table was made with

    .venv/bin/python benches/studies/extraction_split.py resistance

| Path | Terminals | Each, least | Each, median | Each, most | All tied |
|---|---|---|---|---|---|
| RFIN port to ML1 gates | 80 | 244.72 | 245.67 | 259.85 | 5.31 |
| VSS port to ML1 sources | 80 | 37.67 | 37.85 | 38.13 | 0.90 |
| VSS port to ML1 bulk | 80 | 42.93 | 56.63 | 62.01 | 11.42 |
| LNAOUT port to ML1 drains | 80 | 46.42 | 47.53 | 48.63 | 9.95 |
| LNAOUT port to ML2 drains | 10 | 38.04 | 38.07 | 38.11 | 18.34 |
| VDD port to ML2 sources | 10 | 26.06 | 26.07 | 26.10 | 5.65 |
| CC plates to ML2 gates | 10 | 466.42 | 467.21 | 467.99 | 64.65 |
| RFIN port to CC plates | 2 | 1.35 | 1.80 | 2.25 | 0.92 |
| RFIN port to CF plate | 1 | 3.92 | 3.92 | 3.92 | 3.92 |
| RFIN port to CN0 plate | 1 | 4.32 | 4.32 | 4.32 | 4.32 |
| RFIN port to CN1 and CN2 plates | 2 | 5.44 | 6.06 | 6.69 | 4.83 |
| VSS port to CN0 plate | 1 | 11.60 | 11.60 | 11.60 | 11.60 |
| CN1 plate to MS1 drains | 8 | 41.52 | 41.57 | 41.62 | 26.69 |
| CN2 plate to MS2 drains | 8 | 44.77 | 44.82 | 44.87 | 29.94 |
| VSS port to MS sources | 16 | 20.82 | 21.27 | 89.86 | 4.21 |
| SW ports to MS gates | 16 | 1025.81 | 1026.72 | 1027.63 | 64.58 |

RFIN reaches ML1's 80 gates through 5.3 ohm. A finger alone is 245 ohm, so the fingers in parallel give 3.1 ohm of it and the bus and trunk about 2.2 ohm. Magic lumps each finger's poly at its middle and charges about 152 ohm for a poly contact (lna_core page, "Gate and source paths"), so the finger part is likely pessimistic. ML1's sources are well tied (0.9 ohm), while the body ties are 11.4 ohm. ML2's gates are 64.7 ohm from the CC plates, with 467 ohm per finger, because its 0.35 um fingers are contacted at one end. The switch drains are 27 and 30 ohm from the plates of CN1 and CN2, of which the single bottom-plate tap above is most. One MS source sits 90 ohm from VSS against 21 ohm for the others.

## What the layout should change

In order of what each change can give back at 125 C, from the group rows above:

1. CN1 and CN2 bottom plates to their switches. Replace the single 22 to 26 ohm tap from each bottom plate to its switch cell with a wide metal strap and via arrays along the plate's edge, and place the switch cells against the plates. This can give back up to 0.36 to 0.38 dB of NF and 0.34 dB of S21. The switches' own channel noise (7.4 %) is a sizing question for MS1 and MS2, not a layout one.
2. RFIN. Widen the RFIN taps to the Cn top plates (5 to 19 ohm now) and shorten the bus from the port to ML1. Up to 0.29 to 0.31 dB of NF and 0.22 dB of S21.
3. VSS. Give CN0's bottom plate a wider return (12.5 ohm now), tie the outer MS source that sits at 90 ohm, and add body ties along ML1. Up to 0.19 to 0.20 dB of NF and 0.25 dB of S21.
4. LNAOUT capacitance. Keep LNAOUT metal off the VSS sheet and away from RFIN, and shorten the drain straps. Up to 0.80 dB of S21 at ss and 125 C and 0.05 dB of NF.
5. ML2's gate. Contact both ends of each ML2 finger and widen the taps from CC to gp (43 and 55 ohm). Up to 0.09 dB of NF.

The SW, IREF and fb wiring costs nothing measurable, so the 1 kOhm runs to the switch gates can stay.

Items 1 to 3 add up to 0.84 to 0.89 dB if their single gains add, which would leave the 125 C corners at 3.7 to 3.9 dB. Meeting 3.5 dB at ss and 125 C will need a sizing step as well (ML1's channel is 56 % of the output noise there, and the schematic cell itself reaches only 3.42 dB).

## What was not run

- The -40 C corners, the crossings, and the IIP3 and DC benches. The S21 gained here will lower IIP3, which already misses at -40 C.
- Combined variants (for example cn, rfin and vss shorted together) and any variant of the layout itself. The gains above are upper bounds for each group, since the wiring cannot reach zero.
- Setting the Cn steps again on any variant, so the S11 column of each row is on the present Cn steps.
- The noise budget on the schematic cell and at ff and 125 C.
- A split of the vss group's cost between ML1's sources, its body, CN0's return and the switch sources. The largest single VSS element is CN0's return.

The netlist rewriting and the parsing of the noise output are checked by `.venv/bin/python -m pytest -q tests/test_extraction_split.py`.
