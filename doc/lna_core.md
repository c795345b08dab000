# lna_core

The cell `lna_core` is the input pair of the VGLNA together with its bias, its feedback resistor and the Cn array that tunes the input match. RFIN is the gate node of the pair and LNAOUT is the joined drain, which later drives the four followers. This page describes the cell as it is built now and gives a first look at the extracted layout at the seven corners. No specification row reads these figures yet.

## Ports

| Port | Level | Purpose |
|---|---|---|
| VDD | 1.2 V | Supply of the pair and its bias |
| VSS | 0 V | Ground and substrate |
| RFIN | ML1's gate bias, 0.55 to 0.75 V | Gate node, fed through the off-chip Lg and DC block |
| LNAOUT | VDD less ML2's VSG | Joined drains of the pair |
| SW1, SW2 | 0 or 1.2 V | Band select, high connects a Cn step |
| IREF | 20 uA into the cell | Bias reference, into the diode MU1, which starts the bias and sets its constant share |

## Circuit

ML1 (nfet_01v8_lvt) and ML2 (pfet_01v8_lvt) form an inverter with both drains on LNAOUT, so the pair's gm is the sum of the two devices. We bias the two gates apart, because a self-biased inverter cannot hold its current over corners at 1.2 V.

ML1's current is set by the pair bias below, which drives ML1's gate through RB1 from its node NB. ML1 has eighty fingers of 2.5 um (200 um in all). The sizing tool (`make size`, baflin/sizing.py) sets the finger count from the pair's current budget of 1.6 mA at IREF's density. Short fingers keep the poly resistance in series with ML1's gate small, because it adds to the noise figure and lowers the Q of the match. ML2's gate (node GP) is AC-coupled to RFIN through CC and fed at DC from LNAOUT through RB2. ML2 therefore carries whatever ML1 sinks, and LNAOUT settles at VDD less ML2's VSG.

RF and its DC block CF close a feedback path from LNAOUT to RFIN. It raises the real part at the gate, which Lg and the shunt capacitance at RFIN then transform to 50 ohm.

The Cn array sits from RFIN to VSS. CN0 is always in circuit. CN1 and CN2 reach VSS through the switches MS1 and MS2, whose gates are SW1 and SW2.

| Setting | SW1 | SW2 | Cn in circuit | Target band |
|---|---|---|---|---|
| low | 1.2 V | 1.2 V | CN0, CN1, CN2 | 470 to 630 MHz |
| mid | 1.2 V | 0 V | CN0, CN1 | 600 to 760 MHz |
| high | 0 V | 0 V | CN0 | 720 to 880 MHz |

### Pair bias

The bias makes a reference current that rises with absolute temperature and copies it into the pair by a replica of the pair itself, so that neither LNAOUT nor the mirror's own drain voltage sets the pair current. It was built after the first sizing found that a mirror whose reference sits at its own VGS reads LNAOUT, which moved the pair current by a third from -40 to 125 C at ss (design review, finding 24).

| Part | Devices | What it does |
|---|---|---|
| PTAT core | MC1 to MC4, RC | A beta multiplier. MC2 is four MC1 with RC (res_high_po) in its source, and the pfet mirror MC3, MC4 forces equal branch currents, so the current settles where the two gate voltages differ by its drop on RC. |
| Start-up | MU1 to MU4 | IREF flows into MU1. MU2 sinks a trickle from SU, and while the core is off MU4 pushes current into NG. Once the core runs, MU3 lifts SU to VDD and MU4 is off. MU3 and MU4 are switches and sit out of saturation by design. |
| Reference | MO, MI, MY | MO copies the core's PTAT current into the diode MY, and MI takes a copy of IREF out of it. Subtracting a constant steepens the slope with temperature beyond the core's own. |
| Replica target | MQ, MRQ | MQ copies MY's current into MRQ, a pfet diode of ML2's length and finger width, so VQ sits where LNAOUT would at the same current density. |
| Replica | MRP, MR | MRP is four fingers of MRQ and MR four fingers of ML1, so they run at the pair's own densities. |
| Amplifier | MSR, MSQ, MBR, MBQ, MA1, MA2, MT, MP1, MP2 | Holds VR on VQ by driving MR's gate (NB). The pfet followers MSR and MSQ lift VR and VQ by one VSG into the nfet pair MA1, MA2, because a pfet pair fed at LNAOUT's level had no room for its tail at -40 C and its output at 125 C. |
| Compensation | MCB | A MOS capacitor of about 2 pF on NB, which sets the loop's dominant pole and holds NB at AC ground at 500 MHz. |

With VR on VQ, MRP carries four times MRQ's current and MR, at ML1's gate and drain voltage, copies that into ML1 by 80 over 4. The pair current is therefore 80 times MY's current, less a few percent because MQ's drain sits below MY's gate. The kit's ss and ff sections shift a device's threshold by more as its total width shrinks, so a one-finger MR read ML1 12 % off at ss and ff at -40 C, and four fingers bring that within 3 %. MRP is four fingers of MRQ's own width for the same reason.

The sizing tool sets the reference's two widths (MO and MI) so that the pair carries 1.26 mA at tt and 27 C, where the first sizing had it, and so that the largest supply at the 125 C corners plus the 0.4 mA kept for the ACC is 5.5 mA. That gives the largest slope the supply allows, a pair current about T^1.4 between -40 and 125 C. Then it runs the bias bench (`python -m baflin.short --schematic --benches bias`) at the seven corners and both 1.14 V crossings and refuses any bias transistor out of saturation. baflin/bias.py holds the hand figures of the core, the reference and the replica.

The loop was checked outside CI by breaking it at MR's gate: with MCB the loop gain is 27 to 29 dB at 10 Hz, crosses unity at 13 to 15 MHz with 78 to 80 degrees of phase margin at tt_27, ss_m40, ss_125 and ff_125. From every node at 0 V, with VDD ramped over 20 us and IREF ramped with it or 40 us later, NB settled on the operating point within 0.1 mV at tt_27, ss_m40, ff_125 and ss_m40 at 1.14 V. These two runs were made with scratch decks around the schematic lna_core of commit 172c313 with the amplifier as it is now, and they are not repeated by any test.

### Sizes

The sizes come from the design's sizing file, which `make size` writes. W is per finger. Capacitor values follow the kit's MIM model, ca (w + dw) (l + dw) with ca = 2 fF/um2 and dw = 0.15 um at typical. RB1 and RB2 come from an operating point of the kit's models alone at tt and 27 C, RF and RC from baflin/design.py's values of res_high_po, which are ngspice's own at these widths.

| Device | Type | Size | Value | Between |
|---|---|---|---|---|
| ML1 | nfet_01v8_lvt | 80 x 2.5 / 0.15 um | | LNAOUT, RFIN, VSS |
| ML2 | pfet_01v8_lvt | 10 x 10 / 0.35 um | | LNAOUT, GP, VDD |
| RB1 | res_xhigh_po_0p35 | L = 10 um | 74 kOhm | NB, RFIN |
| RB2 | res_xhigh_po_0p35 | L = 10 um | 74 kOhm | LNAOUT, GP |
| RF | res_high_po_1p41 | L = 8.35 um | 2.2 kOhm | LNAOUT, FB |
| CC | cap_mim_m3_1 | 2 x 30 x 30 um | 3.6 pF | GP, RFIN |
| CF | cap_mim_m3_1 | 30 x 30 um | 1.8 pF | FB, RFIN |
| CN0 | cap_mim_m3_1 | 19.88 x 19.88 um | 0.80 pF | RFIN, VSS |
| CN1 | cap_mim_m3_1 | 20.43 x 20.43 um | 0.85 pF | RFIN, X1 |
| CN2 | cap_mim_m3_1 | 23.96 x 23.96 um | 1.16 pF | RFIN, X2 |
| MS1 | nfet_01v8_lvt | 8 x 5 / 0.15 um | | X1, SW1, VSS |
| MS2 | nfet_01v8_lvt | 8 x 5 / 0.15 um | | X2, SW2, VSS |

The bias:

| Device | Type | Size | Between (d, g, s) |
|---|---|---|---|
| MC1 | nfet_01v8_lvt | 1 x 4 / 1 um | NG, NG, VSS |
| MC2 | nfet_01v8_lvt | 4 x 4 / 1 um | PG, NG, NS |
| RC | res_high_po_0p35 | L = 10 um, 10.9 kOhm | NS, VSS |
| MC3, MC4 | pfet_01v8_lvt | 1 x 5 / 1 um | PG and NG, PG, VDD |
| MU1 | nfet_01v8_lvt | 1 x 4 / 1 um | IREF, IREF, VSS |
| MU2 | nfet_01v8_lvt | 1 x 0.5 / 2 um | SU, IREF, VSS |
| MU3 | pfet_01v8_lvt | 1 x 5 / 1 um | SU, PG, VDD |
| MU4 | pfet_01v8_lvt | 1 x 0.5 / 1 um | NG, SU, VDD |
| MO | pfet_01v8_lvt | 4 x 6.15 / 1 um | REF, PG, VDD |
| MI | nfet_01v8_lvt | 1 x 2.375 / 1 um | REF, IREF, VSS |
| MY, MQ | nfet_01v8_lvt | 1 x 4 / 1 um | REF and VQ, REF, VSS |
| MRQ | pfet_01v8_lvt | 1 x 1.25 / 0.35 um | VQ, VQ, VDD |
| MRP | pfet_01v8_lvt | 4 x 1.25 / 0.35 um | VR, VR, VDD |
| MR | nfet_01v8_lvt | 4 x 2.5 / 0.15 um | VR, NB, VSS |
| MSR, MSQ | pfet_01v8_lvt, body on source | 2 x 10 / 0.5 um | VSS, VR and VQ, SR and SQ |
| MBR, MBQ | pfet_01v8_lvt | 1 x 2.5 / 1 um | SR and SQ, PG, VDD |
| MA1, MA2 | nfet_01v8_lvt | 2 x 8 / 1 um | OA and NB, SR and SQ, TAIL |
| MT | nfet_01v8_lvt | 1 x 4 / 1 um | TAIL, NG, VSS |
| MP1, MP2 | pfet_01v8_lvt | 2 x 10 / 1 um | OA and NB, OA, VDD |
| MCB | nfet_01v8_lvt | 4 x 10 / 6 um | VSS, NB, VSS |

The bias bench (`python -m baflin.short --schematic --benches bias`, run through `sizing.bias_margins` at the committed sizing) gives these saturation margins, |VDS| less |vdsat| in V. The least is 57 mV (MBR at ss, -40 C and 1.14 V).

| Device | tt_27 | tt_m40 | tt_125 | ss_m40 | ss_125 | ff_m40 | ff_125 | ss_m40, 1.14 V | ff_125, 1.14 V |
|---|---|---|---|---|---|---|---|---|---|
| MC1 | 0.464 | 0.516 | 0.396 | 0.538 | 0.418 | 0.494 | 0.374 | 0.537 | 0.373 |
| MC2 | 0.414 | 0.364 | 0.485 | 0.283 | 0.402 | 0.444 | 0.564 | 0.228 | 0.508 |
| MC3 | 0.461 | 0.588 | 0.279 | 0.679 | 0.370 | 0.498 | 0.188 | 0.678 | 0.188 |
| MC4 | 0.437 | 0.461 | 0.396 | 0.448 | 0.382 | 0.473 | 0.407 | 0.392 | 0.351 |
| MU1 | 0.498 | 0.554 | 0.425 | 0.576 | 0.448 | 0.531 | 0.402 | 0.576 | 0.402 |
| MU2 | 0.980 | 1.015 | 0.926 | 1.021 | 0.932 | 1.008 | 0.919 | 0.961 | 0.859 |
| MO | 0.364 | 0.412 | 0.288 | 0.399 | 0.271 | 0.425 | 0.302 | 0.347 | 0.249 |
| MI | 0.474 | 0.507 | 0.437 | 0.528 | 0.462 | 0.485 | 0.414 | 0.522 | 0.409 |
| MY | 0.491 | 0.537 | 0.429 | 0.559 | 0.452 | 0.515 | 0.406 | 0.557 | 0.405 |
| MQ | 0.331 | 0.377 | 0.267 | 0.285 | 0.173 | 0.467 | 0.351 | 0.244 | 0.307 |
| MRQ | 0.341 | 0.458 | 0.170 | 0.569 | 0.281 | 0.346 | 0.060 | 0.566 | 0.057 |
| MRP | 0.341 | 0.457 | 0.171 | 0.560 | 0.275 | 0.354 | 0.071 | 0.556 | 0.067 |
| MR | 0.386 | 0.419 | 0.340 | 0.331 | 0.252 | 0.502 | 0.415 | 0.289 | 0.371 |
| MSR | 0.797 | 0.934 | 0.608 | 0.939 | 0.617 | 0.927 | 0.591 | 0.895 | 0.545 |
| MSQ | 0.798 | 0.932 | 0.614 | 0.932 | 0.619 | 0.929 | 0.601 | 0.886 | 0.554 |
| MBR | 0.132 | 0.064 | 0.220 | 0.070 | 0.226 | 0.058 | 0.220 | 0.057 | 0.208 |
| MBQ | 0.130 | 0.066 | 0.214 | 0.077 | 0.224 | 0.057 | 0.210 | 0.065 | 0.199 |
| MA1 | 0.309 | 0.146 | 0.531 | 0.079 | 0.462 | 0.216 | 0.606 | 0.059 | 0.588 |
| MA2 | 0.260 | 0.234 | 0.299 | 0.300 | 0.373 | 0.154 | 0.218 | 0.336 | 0.259 |
| MT | 0.240 | 0.333 | 0.111 | 0.315 | 0.093 | 0.348 | 0.121 | 0.279 | 0.084 |
| MP1 | 0.405 | 0.538 | 0.222 | 0.626 | 0.311 | 0.449 | 0.134 | 0.624 | 0.132 |
| MP2 | 0.453 | 0.450 | 0.452 | 0.406 | 0.399 | 0.510 | 0.519 | 0.349 | 0.459 |

The same run gives the pair current (schematic) and LNAOUT against the replica's VR:

| Figure | tt_27 | tt_m40 | tt_125 | ss_m40 | ss_125 | ff_m40 | ff_125 | ss_m40, 1.14 V | ff_125, 1.14 V |
|---|---|---|---|---|---|---|---|---|---|
| Pair current (mA) | 1.255 | 0.835 | 1.800 | 0.842 | 1.836 | 0.829 | 1.796 | 0.749 | 1.709 |
| Reference MY (uA) | 15.9 | 11.0 | 22.3 | 10.8 | 22.6 | 11.1 | 22.3 | 9.9 | 21.5 |
| LNAOUT (V) | 0.485 | 0.481 | 0.492 | 0.391 | 0.406 | 0.568 | 0.570 | 0.346 | 0.523 |
| VR (V) | 0.484 | 0.484 | 0.488 | 0.397 | 0.401 | 0.569 | 0.565 | 0.354 | 0.519 |

The pair current rises as about T^1.4 from -40 to 125 C and hardly moves with process. The extraction carries a few percent less than the schematic (Noise figure by hand, "Comparison with ngspice"); the cause was not split further.

## Bench

The bench `lna_core_look` drives RFIN the way the board will. A 50 ohm port (written with noisy=0) feeds an ideal 100 nF DC block, then Lg of 22 nH (E12) with 1.73 ohm in series (w L / 40 at 500 MHz), then the pad and bond wire (1 nH with 0.1 ohm in series, and 100 fF from RFIN to VSS). IREF is an ideal 20 uA source from VDD, so the current from VDD already holds it. A 0.4 pF capacitor on LNAOUT stands for the followers' gate capacitance.

For each Cn setting the bench runs an operating point and an AC sweep from 470 to 880 MHz in 10 MHz steps. S11 is taken at the source side of the DC block, as (Zin - 50) / (Zin + 50).

| Figure | Meaning | Unit |
|---|---|---|
| s11_SETTING_F | S11 of one setting at F = 470, 550, 630, 700, 760, 800 and 880 MHz | dB |
| s11_SETTING_min_db, _min_mhz | Deepest S11 of one setting and where it lies | dB, MHz |
| s11_SETTING_band_low_mhz, _band_high_mhz | Lowest and highest frequency of the contiguous range around the deepest point where S11 is at most -10 dB | MHz |
| s11_best_worst_db, _mhz | Worst over the sweep of the best of the three settings at each frequency | dB, MHz |
| av_500_db | Gain from the source EMF to LNAOUT at 500 MHz, low setting | dB |
| lnaout_v, rfin_v | DC levels of LNAOUT and RFIN | V |
| idd_ma | Current from VDD, IREF included | mA |

A band edge of 470 or 880 MHz means that the band reaches the end of the sweep. A setting with no point at or below -10 dB prints a line without a value instead of band edges. Any missing grid point stops the run with an error.

## Results after extraction

The extracted netlist carries wire resistance and capacitance (parasitics = "rc" in the sign-off configuration). The table was made by

    signoff sim signoff/vglna.toml lna_core_look -j 7 --out build/look/extracted

which runs all seven corners on the layout built from the committed sizing file.

| Corner | Low band (MHz) | Mid band (MHz) | High band (MHz) | Worst best-of-three S11 | Gain to LNAOUT at 500 MHz | LNAOUT | RFIN | Supply current |
|---|---|---|---|---|---|---|---|---|
| tt, 27 C | 470 to 590 | 510 to 740 | 640 to 880 | -12.1 dB at 880 MHz | 18.2 dB | 0.48 V | 0.66 V | 1.26 mA |
| tt, -40 C | 470 to 590 | 500 to 740 | 640 to 880 | -11.9 dB at 880 MHz | 18.6 dB | 0.44 V | 0.70 V | 1.08 mA |
| tt, 125 C | 470 to 590 | 520 to 740 | 650 to 880 | -12.3 dB at 880 MHz | 17.5 dB | 0.53 V | 0.62 V | 1.47 mA |
| ss, -40 C | 470 to 600 | 510 to 750 | 660 to 880 | -13.2 dB at 880 MHz | 19.0 dB | 0.36 V | 0.75 V | 1.04 mA |
| ss, 125 C | 470 to 610 | 520 to 750 | 670 to 880 | -13.6 dB at 720 MHz | 17.9 dB | 0.47 V | 0.67 V | 1.38 mA |
| ff, -40 C | 470 to 560 | 520 to 710 | 630 to 880 | -10.2 dB at 880 MHz | 17.4 dB | 0.51 V | 0.64 V | 1.17 mA |
| ff, 125 C | 470 to 560 | 530 to 710 | 640 to 880 | -10.1 dB at 880 MHz | 16.3 dB | 0.58 V | 0.55 V | 1.65 mA |

S11 is at or below -10.1 dB from 470 to 880 MHz at every corner, with the best of the three settings at each frequency. The worst points sit at 880 MHz, the top of the high setting, and are lowest at the ff corners. This bench loads LNAOUT with 0.4 pF, while `make size` sets the Cn steps and Rf with the followers and ladders on LNAOUT, where the worst point over the seven corners is -10.7 dB (Signal path at maximum gain, "Seven corners"). The bands are narrower than before the Cn straps, because the wiring no longer adds loss at the gate, and Rf was lowered from 3.8 to 3.0 kOhm to keep them overlapping.

The gain includes the 6 dB that the source loses into a matched input. The gate still gets almost no passive gain from the source EMF, and the gain comes from the wider ML1, which runs at about a sixth of its former current density and so at a higher gm/ID. The supply current now follows the process the way ML1 does, lowest at ss and -40 C (1.04 mA) and highest at ff and 125 C (1.65 mA), and it sits below the 1.6 mA that 1:80 of IREF would give, by 21 % at tt and 27 C. The schematic gives 1.30 mA, so the wiring is not the cause. ML1's drain sits at LNAOUT (0.48 V) while MR's sits at its own VGS (0.66 V at RFIN), and at this length the drain voltage moves the current, so the mirror reads low. The hand check of the supply current in the tests corrects the ratio with the fitted Early voltage for that reason. LNAOUT is lowest at ss and -40 C (0.36 V), 0.10 V higher than with the former sixteen fingers.

### How the former sizes were reached

This records how the sizes before `make size` were set by hand (sixteen ML1 fingers, MR of one 0.5 um finger, Rf of 2.66 kOhm). The first sizes (eight 5 um fingers for ML1, Lg of 27 nH, Rf of 2.1 kOhm, CN0 to CN2 of 0.98, 0.40 and 0.94 pF) met S11 on the schematic at tt, 27 C. After extraction they missed at the top of the band at every corner, by 1.2 to 2.2 dB at 880 MHz. The extracted netlist adds about 115 fF from RFIN to VSS and 62 fF to the nodes under the switched steps, and about 150 ohm of poly and wire between the RFIN port and ML1's gates. The changes below were each judged with the same bench on the extracted layout, the last ones at the seven corners and the four crossings of the next section together.

| Step | Change | Worst best-of-three S11, seven corners | Same, with the four crossings | Least gain to LNAOUT |
|---|---|---|---|---|
| 1 | ML1 as sixteen 2.5 um fingers, 0.19 pF moved from CN0 to CN1 | -9.8 dB (tt, -40 C) | | |
| 2 | Cn steps set again for the overlaps (several runs) | -10.0 dB (tt, -40 C, 0.003 dB short) | | |
| 3 | Lg of 22 nH, Rf of 1.46 kOhm, Cn steps scaled for the new Lg | -10.3 dB (tt, -40 C) | -9.7 dB (tt, res and cap low) | 11.8 dB |
| 4 | Rf swept from 1.46 to 2.96 kOhm (L of 1.0 to 2.0 um, seven runs), best at L = 1.8 um | -13.3 dB | -12.8 dB | 13.5 dB |
| 5 | Rf at L = 1.7 to 1.9 um with CN1 and CN2 varied around step 4 (twelve runs) | -12.7 to -13.3 dB | -12.3 to -12.9 dB | 13.2 to 13.7 dB |
| 6 | Lg of 27 nH with Rf of 2.66 to 4.44 kOhm (L of 1.8 to 3.0 um) and Cn set again (eight runs) | -10.6 to -11.7 dB | -9.7 to -10.8 dB | 14.5 to 15.5 dB |

Step 4 was the design until the first sizing. A step with Rf at 1.8 kOhm and Lg of 27 nH before step 3 was worse (-8.7 dB), because the real part at the gate then no longer matched Lg's transformation ratio in the high band. The runs of steps 4 to 6 were made by setting the sizes in the sizing file and running the two `signoff sim` commands of this page.

### Schematic against extraction at tt, 27 C

Made by `signoff sim signoff/vglna.toml lna_core_look --corner tt_27 --schematic --out build/look/schematic`.

| Netlist | Low band (MHz) | Mid band (MHz) | High band (MHz) | Worst best-of-three S11 | Gain to LNAOUT at 500 MHz | LNAOUT | RFIN | Supply current |
|---|---|---|---|---|---|---|---|---|
| Schematic | 470 to 610 | 540 to 790 | 720 to 880 | -12.2 dB at 770 MHz | 19.5 dB | 0.48 V | 0.66 V | 1.30 mA |
| Extracted, resistance and capacitance | 470 to 590 | 510 to 740 | 640 to 880 | -12.1 dB at 880 MHz | 18.2 dB | 0.48 V | 0.66 V | 1.26 mA |

The sizes are set for the extracted layout, so the schematic sits higher in frequency. The wiring costs 1.3 dB of gain at 500 MHz, against 2.6 dB before the gate and source paths were widened and 1.8 dB before the Cn straps.

## Crossings

The kit's tt, ss and ff sections keep resistors and capacitors typical, so the seven corners never move Cn. We checked the case where a low MIM moves the low band up and loses 470 MHz (design review, second reading, case 2) with the same bench at four crossings of transistors against resistors and capacitors, and at low supply. The study configuration signoff/crossings.toml includes the sign-off configuration and adds the corners. The runs were made by

    signoff sim signoff/crossings.toml lna_core_look --corner tt_rc_low,tt_rc_high,ss_m40_rc_low,ff_125_rc_high,ff_125_vdd_low,ss_m40_vdd_low -j 6 --out build/look/crossings

In these sections the MIM moves by about 12 % either way, through both its area capacitance and its edge bias. The xhigh_po sheet resistance moves with it, by 300 ohm/sq either way from 2000 ohm/sq, so RF and the bias resistors change too, and the two effects are not separated here. The values below are the kit's MIM model, ca (w + dw) (l + dw), with the parameters of each cap section.

| Section | ca | dw | CN0 | CN1 | CN2 |
|---|---|---|---|---|---|
| typical | 2.00 fF/um2 | 0.150 um | 740 fF | 775 fF | 1143 fF |
| low | 1.78 fF/um2 | 0.055 um | 652 fF (-11.9 %) | 683 fF (-11.9 %) | 1010 fF (-11.7 %) |
| high | 2.23 fF/um2 | 0.245 um | 833 fF (+12.6 %) | 872 fF (+12.6 %) | 1285 fF (+12.4 %) |

| Corner | Low band (MHz) | Mid band (MHz) | High band (MHz) | Worst best-of-three S11 | Gain to LNAOUT at 500 MHz | LNAOUT | RFIN | Supply current |
|---|---|---|---|---|---|---|---|---|
| tt, 27 C, typical (for reference) | 470 to 590 | 510 to 740 | 640 to 880 | -12.1 dB at 880 MHz | 18.2 dB | 0.48 V | 0.66 V | 1.26 mA |
| tt, 27 C, res and cap low | 470 to 630 | 520 to 780 | 670 to 880 | -13.8 dB at 740 MHz | 18.0 dB | 0.48 V | 0.66 V | 1.26 mA |
| tt, 27 C, res and cap high | 470 to 550 | 500 to 700 | 620 to 870 | -9.7 dB at 880 MHz | 18.2 dB | 0.48 V | 0.66 V | 1.26 mA |
| ss, -40 C, res and cap low | 470 to 650 | 530 to 790 | 710 to 880 | -12.7 dB at 770 MHz | 18.7 dB | 0.36 V | 0.75 V | 1.04 mA |
| ff, 125 C, res and cap high | 470 to 510 | 530 to 670 | 630 to 840 | -7.9 dB at 880 MHz | 16.3 dB | 0.58 V | 0.55 V | 1.65 mA |
| ff, 125 C, VDD at 1.14 V | 470 to 560 | 530 to 710 | 650 to 880 | -10.3 dB at 880 MHz | 16.1 dB | 0.54 V | 0.55 V | 1.55 mA |
| ss, -40 C, VDD at 1.14 V | 470 to 600 | 510 to 750 | 670 to 880 | -13.6 dB at 720 MHz | 18.8 dB | 0.31 V | 0.75 V | 0.98 mA |

With resistors and capacitors high, the MIM is 12 % high and every band moves down by about 6 %. The high setting then stops short of 880 MHz: -9.7 dB at tt and 27 C and -7.9 dB at ff and 125 C on this bench (the block's figures are in Signal path at maximum gain, "Crossings"). Before the first sizing every crossing met -10 dB with 2.8 dB to spare, because the bands were 160 MHz and more wide. The higher gain of the first sizing and the lower wiring loss since the Cn straps narrowed them. Covering this crossing again costs S21 at ff and 125 C, as the attempts on that page show, so it stays a listed miss of the crossings study. With resistors and capacitors low the bands move up and the low setting still reaches 470 MHz with 3.8 dB to spare.

The two low-supply rows keep typical resistors and capacitors. At 1.14 V the bands hardly move, because the match is set by Lg, Cn and RF rather than by the pair's bias. At ss and -40 C LNAOUT falls from 0.36 to 0.31 V and the gain to LNAOUT from 19.0 to 18.8 dB, much less than the 2 dB that the former sixteen fingers lost there.

## Floorplan

The signal devices (RB1, RB2, RF, ML1, ML2, MS1 and MS2) sit in one row over a VSS rail in metal2 and a VDD rail in metal3, and the MIM capacitors sit in a row above them. A channel of metal2 tracks between the two rows joins them, and every riser from a terminal to its track is metal3. The row starts 4.08 um from the cell's origin, where it stood beside the former one-finger MR, so the pair, the Cn array and their wiring are where the figures on this page were measured.

The pair's bias (MC1 to MCB and RC, 26 devices) hangs below the rails in a row of its own, in the order of the cell description, with its own channel of tracks underneath. Each device reaches the rails straight up, and every other net goes down to its track on a metal3 riser. The source or drain on a supply takes the strap nearer the rails. MC2, MA1 and MA2 have sources off VSS, so their source straps stay off their rings, and each ring has a strap of its own to VSS. MSR and MSQ keep the n-well and ring that the generator draws round each device, tied to their sources (SR and SQ). The 2.5 um gaps of the row keep those wells 2 um from the wells beside them. MCB has source and drain on VSS, so one strap covers the whole device.

The bias row's VSS is a metal2 rail of its own under the VDD rail. It joins the VSS rail through 2 um straps at the ends, where nothing from the signal row meets the VSS rail. In a trial sizing, bias straps that met the VSS rail itself close to the edge of ML1's source sheet broke Magic's spacing rule for large metal2 (met2.3a).

The bias tracks carry DC only, so they are 0.38 um wide on a 0.53 um pitch. Tracks are packed by their left ends, and nets that do not overlap share a row, so the thirteen bias nets take six rows. NB leaves RB1's lower end in metal1, which passes under the rails, and lands on its track left of the bias row. The IREF port is the metal3 of MU1's drain riser where it meets the IREF track. The VSS and VDD port labels cover only the rails under the signal row, as before, so the resistances from those ports are measured from the same place.

RC is the tallest bias device (15.3 um), so it sets the height of the bias row. The bias row and its channel add 20.3 um below the former VDD rail. The bias row (7.3 to 171.7 um) stays within the width that the capacitor row already sets, so the cell grows in height only. The figures below come from

    make netlist layout
    signoff run signoff/vglna.toml
    signoff extract signoff/vglna.toml lna_core
    .venv/bin/python benches/studies/extraction_split.py resistance
    .venv/bin/python benches/studies/gate_path.py

with every terminal of a path tied together. Before is the layout of commit dd5c8f0, which still had the one-finger MR.

| Figure | Before | After |
|---|---|---|
| Cell area (lna_core.area_um2) | 12,469 um2 | 16,247 um2 |
| RFIN port to ML1 gates | 5.05 ohm | 5.05 ohm |
| RFIN port to CN0 plate | 1.23 ohm | 1.23 ohm |
| RFIN port to CN1 and CN2 plates | 1.08 ohm | 1.08 ohm |
| RFIN port to CC plates | 3.25 ohm | 3.25 ohm |
| RFIN port to CF plate | 3.27 ohm | 3.27 ohm |
| VSS port to ML1 sources | 0.97 ohm | 0.97 ohm |
| VSS port to ML1 bulk | 5.89 ohm | 5.73 ohm |
| VSS port to CN0 plate | 3.76 ohm | 3.63 ohm |
| VSS port to MS sources | 4.27 ohm | 4.11 ohm |
| Wiring capacitance on RFIN | 511.8 fF | 511.8 fF |
| Wiring capacitance of the cell (lna_core.wiring_fF) | 706 fF | 1061 fF |

The RFIN paths are unchanged. The VSS paths are a little lower, because the rails are longer and the end straps put the bias row's VSS rail in parallel with the VSS rail.

## Gate and source paths

After extraction, most of what separates the extracted cell's noise figure from the schematic's is resistance in series with ML1's gate and with the Cn array. Both hang on RFIN, and the Cn array returns through VSS, so these two nets are drawn wide and with many vias.

ML1's gate is fed at both ends of every finger. Magic's generator contacts each finger at one end only, top and bottom in turn, whenever L is under 0.26 um, because a contact pad on every finger would break the poly spacing rule. The layout script therefore adds a contact at each bare end and joins each row of contacts with a bar of poly, so the pads merge. Wide metal1 straps over the two rows meet a 1.6 um bus on ML1's right, which stacks metal1, metal2 and metal3 with via arrays over its whole area. The bus rises as a 3 um metal3 trunk to the RFIN track. The trunk starts just above ML1, so that it does not sit over the drain strap.

The RFIN port is the metal3 where the trunk meets the RFIN track, so the signal reaches ML1 without running along the track. The route from the pad must land there. The RFIN track is 2.5 um wide and every RFIN riser from the capacitor row is 3 um wide with via arrays, because a few ohms in series with Cn add noise just as gate resistance does. With the port on the trunk but the track still 0.6 um wide, the gates sat 40 ohm from RFIN and CN0 to CN2 sat 25 to 36 ohm from it, and NF was 0.3 dB worse than before at both corners.

ML1's sources reach the VSS rail through one sheet of metal2 as wide as the device. The VSS rail is 2 um wide. CN0 returns through a 3 um riser to the VSS track, which is 2 um wide. The track reaches the rail at the left edge through a 3 um riser with via arrays, and through a 1.7 um drop of metal2 in the gap between RF and the pair's ring. The pair's ring is tied to ML1's source sheet by a row of via1 along its whole lower side.

Note that Magic lumps each finger's poly at the middle of the finger and charges 152 ohm for each poly contact. A finger then extracts as about 250 ohm with both ends contacted and about 650 ohm with one, which is more than a distributed gate would give. Sixteen such fingers in parallel account for about 15.6 ohm of the 19.7 ohm that remains from RFIN to the gates. The resistance to ML1's sources hardly moved, because almost all of it lies in the diffusion contacts inside the device.

The figures below were made with

    make netlist layout
    signoff extract signoff/vglna.toml lna_core
    .venv/bin/python benches/studies/gate_path.py
    .venv/bin/python -m baflin.short --corners tt_27,ss_125 --benches sparam,noise

where the study script gives the resistance from a port to a group of terminals tied together and the wiring capacitance on RFIN, and the short benches run the whole signal path at maximum gain on the extracted cell. Before is the layout of commit 8b858e1.

| Figure | Before | After |
|---|---|---|
| RFIN to ML1's sixteen gates, tied | 63.7 ohm | 19.7 ohm |
| RFIN to one gate | 647 to 652 ohm | 245 to 258 ohm |
| RFIN to CN0, CN1, CN2 | 14.1, 18.9, 24.1 ohm | 5.9, 7.1, 8.3 ohm |
| VSS to ML1's sources, tied | 4.24 ohm | 3.90 ohm |
| VSS to CN0 | 38.3 ohm | 11.3 ohm |
| S21, tt and 27 C | 13.6 dB | 14.2 dB |
| S21, ss and 125 C | 10.8 dB | 11.4 dB |
| NF, tt and 27 C | 5.5 dB | 4.6 dB |
| NF, ss and 125 C | 7.1 dB | 6.2 dB |
| Worst S11, tt and 27 C | -13.3 dB | -11.8 dB |
| Worst S11, ss and 125 C | -13.2 dB | -11.6 dB |
| Wiring capacitance on RFIN | 456 fF | 472 fF |

S11 is now above -12 dB at both corners, at the crossover near 620 MHz. The input network has less loss, so the bands are narrower, and the wiring capacitance on RFIN grew by 17 fF. This table was made with the former sixteen ML1 fingers and before Lg, Rf and the Cn steps were set again. The first sizing did both on this layout, and the tables earlier on this page come from it.

We also tried shorter fingers of the same total width on the layout with both gate ends contacted, before the VSS changes, by setting ML1's w and nf in the sizing file and running the same commands (with `--benches dc` for the supply current).

| ML1 | RFIN to gates | S21, tt / ss | NF, tt / ss | Worst S11, tt / ss | Supply at tt, 27 C |
|---|---|---|---|---|---|
| 16 x 2.5 um | 19.7 ohm | 14.0 / 11.2 dB | 4.8 / 6.4 dB | -12.5 / -12.3 dB | 4.8 mA |
| 32 x 1.25 um | 7.4 ohm | 14.1 / 11.7 dB | 4.7 / 6.3 dB | -12.3 / -12.3 dB | 4.6 mA |
| 40 x 1 um | 5.7 ohm | 14.2 / 11.9 dB | 4.7 / 6.4 dB | -12.3 / -12.0 dB | 4.5 mA |

Shorter fingers buy at most 0.1 dB of NF. The gain they add at ss comes with a shift of bias rather than from the wiring, since the supply falls by 0.2 to 0.3 mA and LNAOUT sits 0.04 to 0.06 V higher at ss. The 1 um fingers also need source and drain straps of another shape, because their contact columns are too short for two rows of via1. The hand equations and the EKV fit use 2.5 um fingers, so ML1 kept its 2.5 um finger. The first sizing then raised the count to eighty.

### Cn straps

The capacitor row is ordered CF, CN0, CN1, CN2, CC, so the Cn array sits next to the RFIN trunk and over the right half of the device row. CN1 and CN2 are each placed over their own switch (MS1 and MS2), and a 4 um metal3 strap runs from the switch's drain strap, with a via2 array over all of it, straight up into the bottom plate. The X1 and X2 tracks are gone. The tap from CC's top plates to the GP track is 1.5 um wide and the GP track 1 um. Note that ML2's 0.35 um fingers already carry a gate contact at both ends, and its 470 ohm per finger is the poly of a 10 um finger, which the layout cannot shorten.

The resistances come from

    make netlist layout
    signoff extract signoff/vglna.toml lna_core
    .venv/bin/python benches/studies/extraction_split.py resistance

with every terminal of a path tied together. Before is the layout of commit b2fc1ce.

| Path | Before | After |
|---|---|---|
| CN1 plate to MS1 drains | 26.7 ohm | 4.7 ohm |
| CN2 plate to MS2 drains | 29.9 ohm | 4.7 ohm |
| RFIN to CN0 plate | 4.3 ohm | 1.2 ohm |
| RFIN to CN1 and CN2 plates | 4.8 ohm | 1.1 ohm |
| RFIN to CC plates | 0.9 ohm | 3.2 ohm |
| RFIN to CF plate | 3.9 ohm | 3.3 ohm |
| RFIN to ML1 gates | 5.3 ohm | 5.1 ohm |
| VSS to CN0 plate | 11.6 ohm | 3.8 ohm |
| VSS to ML1 bulk | 11.4 ohm | 5.9 ohm |
| VSS to MS sources | 4.2 ohm | 4.3 ohm |
| CC plates to ML2 gates | 64.7 ohm | 67.9 ohm |

The figures at maximum gain come from

    .venv/bin/python benches/studies/extraction_split.py variants --corners tt_27,ss_125,ff_125 --variants full --jobs 3

on the extracted cell with the schematic buffers and attenuator. The Cn steps were set on the former extraction, so S11 is worse until the sizing sets them again.

| Corner | NF before | NF after | S21 before | S21 after | Worst S11 before | Worst S11 after |
|---|---|---|---|---|---|---|
| tt, 27 C | 3.38 dB | 2.93 dB | 16.32 dB | 16.78 dB | -13.6 dB | -11.7 dB |
| ss, 125 C | 4.70 dB | 4.23 dB | 14.95 dB | 15.40 dB | -13.0 dB | -11.4 dB |
| ff, 125 C | 4.60 dB | 4.09 dB | 13.41 dB | 13.88 dB | -11.1 dB | -9.3 dB |

Two of each switch's eight source terminals still sit about 90 ohm from VSS against 21 ohm for the others, and LNAOUT's capacitance to VSS and RFIN is unchanged.
