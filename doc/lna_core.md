# lna_core

The cell `lna_core` is the input pair of the VGLNA together with its bias, its feedback resistor and the Cn array that tunes the input match. RFIN is the gate node of the pair and LNAOUT is the joined drain, which later drives the four followers. This page describes the cell as it is built now and gives a first look at the extracted layout at the seven corners. No specification row reads these figures yet.

## Ports

| Port | Level | Purpose |
|---|---|---|
| VDD | 1.2 V | Supply of the pair and the mirror |
| VSS | 0 V | Ground and substrate |
| RFIN | ML1's gate bias, 0.74 to 0.92 V | Gate node, fed through the off-chip Lg and DC block |
| LNAOUT | VDD less ML2's VSG | Joined drains of the pair |
| SW1, SW2 | 0 or 1.2 V | Band select, high connects a Cn step |
| IREF | 20 uA into the cell | Bias reference, drives the mirror |

## Circuit

ML1 (nfet_01v8_lvt) and ML2 (pfet_01v8_lvt) form an inverter with both drains on LNAOUT, so the pair's gm is the sum of the two devices. We bias the two gates apart, because a self-biased inverter cannot hold its current over corners at 1.2 V.

ML1's current is set by the mirror. IREF flows into MR, a diode-connected nfet_01v8_lvt of one 0.5 um finger, and RB1 carries MR's gate voltage to RFIN. ML1 has eight 5 um fingers, so the mirror ratio is 1:80, and the pair carries 1.69 mA at tt and 27 C. ML2's gate (node GP) is AC-coupled to RFIN through CC and fed at DC from LNAOUT through RB2. ML2 therefore carries whatever ML1 sinks, and LNAOUT settles at VDD less ML2's VSG.

RF and its DC block CF close a feedback path from LNAOUT to RFIN. It raises the real part at the gate, which Lg and the shunt capacitance at RFIN then transform to 50 ohm.

The Cn array sits from RFIN to VSS. CN0 is always in circuit. CN1 and CN2 reach VSS through the switches MS1 and MS2, whose gates are SW1 and SW2.

| Setting | SW1 | SW2 | Cn in circuit | Target band |
|---|---|---|---|---|
| low | 1.2 V | 1.2 V | CN0, CN1, CN2 | 470 to 630 MHz |
| mid | 1.2 V | 0 V | CN0, CN1 | 600 to 760 MHz |
| high | 0 V | 0 V | CN0 | 720 to 880 MHz |

### Sizes

The sizes come from the design's sizing file. W is per finger. Capacitor values follow the kit's MIM model, ca (w + dw) (l + dw) with ca = 2 fF/um2 and dw = 0.15 um at typical. Resistor values come from an operating point of the kit's models alone at tt and 27 C.

| Device | Type | Size | Value | Between |
|---|---|---|---|---|
| ML1 | nfet_01v8_lvt | 8 x 5 / 0.15 um | | LNAOUT, RFIN, VSS |
| ML2 | pfet_01v8_lvt | 10 x 10 / 0.35 um | | LNAOUT, GP, VDD |
| MR | nfet_01v8_lvt | 1 x 0.5 / 0.15 um | | IREF (diode) |
| RB1 | res_xhigh_po_0p35 | L = 10 um | 74 kOhm | IREF, RFIN |
| RB2 | res_xhigh_po_0p35 | L = 10 um | 74 kOhm | LNAOUT, GP |
| RF | res_xhigh_po_1p41 | L = 1.41 um | 2.1 kOhm | LNAOUT, FB |
| CC | cap_mim_m3_1 | 2 x 30 x 30 um | 3.6 pF | GP, RFIN |
| CF | cap_mim_m3_1 | 30 x 30 um | 1.8 pF | FB, RFIN |
| CN0 | cap_mim_m3_1 | 22 x 22 um | 0.98 pF | RFIN, VSS |
| CN1 | cap_mim_m3_1 | 14 x 14 um | 0.40 pF | RFIN, X1 |
| CN2 | cap_mim_m3_1 | 21.5 x 21.5 um | 0.94 pF | RFIN, X2 |
| MS1 | nfet_01v8_lvt | 8 x 5 / 0.15 um | | X1, SW1, VSS |
| MS2 | nfet_01v8_lvt | 8 x 5 / 0.15 um | | X2, SW2, VSS |

## Bench

The bench `lna_core_look` drives RFIN the way the board will. A 50 ohm port (written with noisy=0) feeds an ideal 100 nF DC block, then Lg of 27 nH with 2.12 ohm in series (w L / 40 at 500 MHz), then the pad and bond wire (1 nH with 0.1 ohm in series, and 100 fF from RFIN to VSS). IREF is an ideal 20 uA source from VDD, so the current from VDD already holds it. A 0.4 pF capacitor on LNAOUT stands for the followers' gate capacitance.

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

The extracted netlist carries wire resistance and capacitance (parasitics = "rc" in the sign-off configuration). The table below was made by

    signoff sim signoff/vglna.toml lna_core_look -j 4

which runs all seven corners. Running each corner alone with `--corner` gave the same figures.

| Corner | Low band (MHz) | Mid band (MHz) | High band (MHz) | Worst best-of-three S11 | Gain to LNAOUT at 500 MHz | LNAOUT | Supply current |
|---|---|---|---|---|---|---|---|
| tt, 27 C | 470 to 640 | 580 to 770 | 690 to 840 | -8.6 dB at 880 MHz | 15.6 dB | 0.41 V | 1.71 mA |
| tt, -40 C | 470 to 640 | 580 to 760 | 710 to 830 | -8.3 dB at 880 MHz | 16.1 dB | 0.36 V | 1.65 mA |
| tt, 125 C | 470 to 640 | 570 to 770 | 680 to 850 | -8.8 dB at 880 MHz | 14.8 dB | 0.49 V | 1.76 mA |
| ss, -40 C | 470 to 630 | 550 to 750 | 640 to 830 | -7.8 dB at 880 MHz | 14.0 dB | 0.25 V | 1.90 mA |
| ss, 125 C | 470 to 640 | 560 to 760 | 650 to 840 | -8.3 dB at 880 MHz | 13.7 dB | 0.37 V | 1.97 mA |
| ff, -40 C | 470 to 640 | 580 to 770 | 710 to 830 | -8.4 dB at 880 MHz | 16.1 dB | 0.47 V | 1.46 mA |
| ff, 125 C | 470 to 640 | 570 to 770 | 670 to 850 | -8.6 dB at 880 MHz | 14.5 dB | 0.59 V | 1.60 mA |

The gain includes the 6 dB that the source loses into a matched input.

### Where S11 misses

S11 misses -10 dB at every corner, and only at the top of the band. The three bands overlap everywhere below that, and the low setting keeps 3.2 to 4.9 dB of margin at 470 MHz. No setting reaches -10 dB above 830 MHz at -40 C (every process), above 840 MHz at tt and 27 C and at ss and 125 C, and above 850 MHz at tt and ff at 125 C. At 880 MHz the high setting gives -7.8 dB (ss, -40 C, 2.2 dB short) to -8.8 dB (tt, 125 C, 1.2 dB short).

The high band sits too low after extraction. The extracted netlist adds about 115 fF from RFIN to VSS, and another 62 fF from RFIN to the nodes X1 and X2 under the switched steps, which stay loaded by the off switches in the high setting. At tt and 27 C the schematic puts the deepest point of the high setting at 860 MHz and the extracted layout at 770 MHz (740 to 770 MHz over the seven corners). The wire resistance then narrows the band and costs gain. Worked out from the extracted netlist, about 150 ohm lies between the RFIN port and ML1's gates taken together (about 1 kOhm to each finger), 15 to 24 ohm lies in series with each Cn step's RFIN plate, and about 6 ohm lies in ML1's source wiring. CN0 and the switched steps were set on the schematic, so they do not count any of this.

The supply current spreads from 1.46 mA (ff, -40 C) to 1.97 mA (ss, 125 C), and it is higher at ss than at ff. The pair carries 72 to 98 times IREF, so the 1:80 ratio is not held over process, likely because the single 0.5 um mirror device does not track ML1's 5 um fingers. LNAOUT is lowest at ss and -40 C (0.25 V).

### Schematic against extraction at tt, 27 C

The schematic row was made by `signoff sim signoff/vglna.toml lna_core_look --corner tt_27 --schematic`. The row with capacitance alone came from the same command on a copy of the configuration without `parasitics = "rc"`, to separate the two effects.

| Netlist | Low band (MHz) | Mid band (MHz) | High band (MHz) | Worst best-of-three S11 | Gain to LNAOUT at 500 MHz | LNAOUT | Supply current |
|---|---|---|---|---|---|---|---|
| Schematic | 470 to 660 | 620 to 830 | 760 to 880 | -11.4 dB at 470 MHz | 17.7 dB | 0.41 V | 1.82 mA |
| Extracted, capacitance only | 470 to 630 | 570 to 780 | 670 to 870 | -9.9 dB at 880 MHz | 17.5 dB | 0.41 V | 1.82 mA |
| Extracted, resistance and capacitance | 470 to 640 | 580 to 770 | 690 to 840 | -8.6 dB at 880 MHz | 15.6 dB | 0.41 V | 1.71 mA |

The schematic meets -10 dB over the whole band. The extracted capacitance moves the mid and high bands down by 50 to 90 MHz, and the wire resistance takes another 30 MHz off the top of the high band, 1.9 dB of gain and 0.11 mA.

## Resistor and capacitor corners

The kit's tt, ss and ff sections keep resistors and capacitors typical, so the seven corners never move Cn. We checked the case where a low MIM moves the low band up and loses 470 MHz (issue 6, case 2) with the same bench at four crossings. The study configuration signoff/crossings.toml includes the sign-off configuration and adds the corners, and signoff reads them directly. The runs were made by

    signoff sim signoff/crossings.toml lna_core_look --corner tt_rc_low,tt_rc_high,ss_m40_rc_low,ff_125_rc_high -j 4 --out build/signoff/crossings

In these sections the MIM moves by 12 to 13 % either way, through both its area capacitance and its edge bias. The xhigh_po sheet resistance moves with it, by 300 ohm/sq either way from 2000 ohm/sq, so RF and the bias resistors change too, and the two effects are not separated here. The values below are the kit's MIM model evaluated with the parameters of each cap section.

| Section | ca | dw | CN0 | CN1 | CN2 |
|---|---|---|---|---|---|
| typical | 2.00 fF/um2 | 0.150 um | 981 fF | 400 fF | 937 fF |
| low | 1.78 fF/um2 | 0.055 um | 866 fF (-11.8 %) | 352 fF (-12.2 %) | 827 fF (-11.8 %) |
| high | 2.23 fF/um2 | 0.245 um | 1103 fF (+12.5 %) | 453 fF (+13.0 %) | 1054 fF (+12.5 %) |

| Corner | Low band (MHz) | Mid band (MHz) | High band (MHz) | S11 at 470 MHz, low setting | S11 at 880 MHz, high setting |
|---|---|---|---|---|---|
| tt, 27 C, typical (for reference) | 470 to 640 | 580 to 770 | 690 to 840 | -13.4 dB | -8.6 dB |
| tt, 27 C, res and cap low | 470 to 670 | 620 to 790 | 780 to 840 | -11.1 dB | -9.2 dB |
| tt, 27 C, res and cap high | 470 to 610 | 540 to 740 | 640 to 820 | -17.1 dB | -7.4 dB |
| ss, -40 C, res and cap low | 470 to 650 | 580 to 780 | 690 to 840 | -12.4 dB | -8.7 dB |
| ff, 125 C, res and cap high | 470 to 610 | 540 to 740 | 630 to 820 | -17.0 dB | -7.2 dB |

470 MHz stays covered at all four crossings. With resistors and capacitors low at tt, the deepest point of the low setting moves from 540 to 570 MHz and S11 at 470 MHz rises from -13.4 to -11.1 dB, which leaves 1.1 dB of margin. 880 MHz is not covered at any crossing, as at the seven corners. High capacitors make it worse, and the band then ends at 820 MHz with -7.2 dB at 880 MHz (ff, 125 C).
