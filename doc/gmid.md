# Device tables

The sizing tool picks each transistor by its inversion coefficient IC = ID / (i_spec_sq W / L), or by the gm/ID it wants, and reads everything else from a table. baflin/data/gmid.json holds those tables for every device type and length the design may use, at the seven corners of the specification, swept in ngspice with the kit's BSIM4 models. The same file holds the MIM capacitor and the xhigh_po resistor at each corner. W is the total width and L the drawn length, both in um.

## Devices and bias

Every device sits at |VDS| = 0.6 V with its bulk at the source, and VGS is swept in 5 mV steps from deep in weak inversion up to VDD (1.2 V). The native device is also swept with its source 0.7 V above the bulk, where a follower's source sits. Those keys end in `/vsb0.7`.

| Key | Finger width | Fingers | i_spec_sq from |
|---|---|---|---|
| nfet_01v8_lvt/0.15 | 2.5 um | 8 | ekv.json |
| nfet_01v8_lvt/0.5 | 5 um | 4 | ekv.json |
| nfet_01v8_lvt/1 | 5 um | 4 | fit |
| pfet_01v8_lvt/0.35 | 10 um | 2 | ekv.json |
| pfet_01v8_lvt/0.5 | 10 um | 2 | fit |
| pfet_01v8_lvt/1 | 10 um | 2 | fit |
| pfet_01v8/0.15 | 5 um | 4 | fit |
| pfet_01v8/0.5 | 5 um | 4 | ekv.json |
| nfet_03v3_nvt/0.5 | 10 um | 10 | ekv.json |
| nfet_03v3_nvt/0.8 | 0.42 um | 48 | fit |
| nfet_03v3_nvt/0.5/vsb0.7 | 10 um | 10 | as nfet_03v3_nvt/0.5 |
| nfet_03v3_nvt/0.8/vsb0.7 | 0.42 um | 48 | as nfet_03v3_nvt/0.8 |

i_spec_sq is taken from the EKV fit in baflin/data/ekv.json where it has the key. For the other keys it is fitted to this sweep with `ekv_fit.fit_current`, the same fit that `make ekv` runs. The finger widths follow the EKV fit's devices because i_spec_sq moves with finger width. The short nfet_01v8_lvt gives 4.24 uA on 2.5 um fingers and 2.70 uA on 5 um fingers at tt_27, and with matching fingers our own fit reproduces the ekv.json values at tt_27 to four digits. The source-biased native keys keep the zero-VSB i_spec_sq, so equal IC means equal current in both.

Each quantity is interpolated linearly in log IC onto a fixed grid of 24 points from IC 0.03 to 100. A grid point that the sweep does not reach is left out of that key's table, so the `ic` arrays differ in length between keys and corners. `ic_swept` records the span the sweep covered.

## Quantities

| Name | Unit | Definition |
|---|---|---|
| ic | | ID / (i_spec_sq W / L) |
| vgs | V | VGS at that IC (VSG for the pfets) |
| gm_id | 1/V | gm / ID |
| id_w | A/um | ID / W |
| gds_id | 1/V | gds / ID |
| cgs_w | F/um | (cgso - cgs) / W, overlap plus intrinsic |
| cgd_w | F/um | (cgdo - cgd) / W, overlap plus intrinsic |
| ft | Hz | gm / (2 pi (Cgs + Cgd)) |
| gamma | | S_id / (4 k T gm) at 500 MHz |
| vdsat | V | BSIM4's vdsat, as a magnitude |

cgs, cgd, cgso and cgdo are ngspice's BSIM4 operating-point values. In ngspice, cgs and cgd are the intrinsic derivatives of the gate charge, signed, and the overlap comes apart in cgso and cgdo. Every corner's deck checks both sums by AC measurements on a separate nfet_01v8_lvt: the gate current with the source driven must match cgso - cgs, and with the drain driven cgdo - cgd, within 2 %. At tt_27 the measurements gave 7.38 fF against 7.40 fF from the model's values, and 2.299 fF against 2.298 fF.

S_id is the drain current noise from an ngspice noise analysis at one frequency, 500 MHz, run at every point of the DC sweep. The drain is held at its DC voltage by an ideal source, and an F source copies the drain current into a 1 ohm resistor with noisy=0, so the output noise voltage is the drain noise current. T is the corner's temperature. The test feeds the drain through a 1 ohm noisy=0 sense resistor instead and agrees within 0.1 %.

## Reading the tables

`gmid.lookup(kind, l, corner, quantity, at, by="ic", vsb=0.0)` interpolates one key the same way the table was built. For example:

    from baflin import gmid
    gmid.lookup("nfet_01v8_lvt", 0.15, "tt_27", "ft", 1.0)                  # 45.3e9 Hz at IC 1
    gmid.lookup("nfet_01v8_lvt", 0.15, "tt_27", "ic", 15.0, by="gm_id")     # IC 0.446 at gm/ID 15
    gmid.lookup("nfet_03v3_nvt", 0.5, "tt_27", "vgs", 1.0, vsb=0.7)         # -0.049 V

By gm/ID, the axis is the part of the table where gm/ID falls with IC, from its peak to the top. At several corners pfet_01v8 has a hump in gm/ID that peaks between IC 0.35 and 0.72, and a gm/ID that it reaches twice gives the higher IC. A lookup outside the table raises GmidError and is never extrapolated. `gmid.load()` reads the whole file and raises GmidError on a missing corner, device or quantity, on arrays of unequal length and on any value that is not finite.

## Regenerating

    make gmid        # python -m baflin.gmid

One deck per corner loads the models once and holds all twelve devices, the gate capacitance checks and the passives. It runs the DC sweeps and then about 4600 single-frequency noise analyses, one per bias point. Two corners run at a time, each ngspice on one thread, and the seven corners took 42 s on this machine. The decks and logs are kept under build/gmid/CORNER/.

## Figures at tt_27

Made by `python -m baflin.gmid --show tt_27`:

| Device | IC | gm/ID (1/V) | ID/W (uA/um) | fT (GHz) | gamma |
|---|---|---|---|---|---|
| nfet_01v8_lvt/0.15 | 1 | 10.7 | 28.3 | 45.3 | 1.80 |
| nfet_01v8_lvt/0.15 | 10 | beyond the sweep (top IC 5.95) |  |  |  |
| nfet_01v8_lvt/0.5 | 1 | 17.0 | 2.12 | 2.23 | 1.69 |
| nfet_01v8_lvt/0.5 | 10 | 6.6 | 21.5 | 7.35 | 1.70 |
| nfet_01v8_lvt/1 | 1 | 18.2 | 0.767 | 0.468 | 1.58 |
| nfet_01v8_lvt/1 | 10 | 7.9 | 7.76 | 1.69 | 1.93 |
| pfet_01v8_lvt/0.35 | 1 | 14.4 | 0.408 | 3.02 | 0.59 |
| pfet_01v8_lvt/0.35 | 10 | 7.7 | 4.13 | 4.08 | 0.85 |
| pfet_01v8_lvt/0.5 | 1 | 14.4 | 0.329 | 1.35 | 0.69 |
| pfet_01v8_lvt/0.5 | 10 | 7.7 | 3.34 | 2.07 | 0.91 |
| pfet_01v8_lvt/1 | 1 | 14.6 | 0.179 | 0.321 | 0.75 |
| pfet_01v8_lvt/1 | 10 | 7.7 | 1.82 | 0.534 | 0.93 |
| pfet_01v8/0.15 | 1 | 14.8 | 0.823 | 3.17 | 0.87 |
| pfet_01v8/0.15 | 10 | 8.3 | 8.33 | 14 | 1.14 |
| pfet_01v8/0.5 | 1 | 16.6 | 0.241 | 0.333 | 0.73 |
| pfet_01v8/0.5 | 10 | 9.7 | 2.43 | 1.43 | 1.01 |
| nfet_03v3_nvt/0.5 | 1 | 13.6 | 4.42 | 8.36 | 0.92 |
| nfet_03v3_nvt/0.5 | 10 | 3.6 | 44.8 | 18.9 | 1.40 |
| nfet_03v3_nvt/0.8 | 1 | 20.3 | 0.454 | 1.06 | 1.40 |
| nfet_03v3_nvt/0.8 | 10 | 10.3 | 4.59 | 4.37 | 1.68 |
| nfet_03v3_nvt/0.5/vsb0.7 | 1 | 14.4 | 4.42 | 8.64 | 0.94 |
| nfet_03v3_nvt/0.5/vsb0.7 | 10 | 3.4 | 44.8 | 17.2 | 1.30 |
| nfet_03v3_nvt/0.8/vsb0.7 | 1 | 20.2 | 0.454 | 1.02 | 1.29 |
| nfet_03v3_nvt/0.8/vsb0.7 | 10 | 10.0 | 4.59 | 4.12 | 1.56 |

## Passives

Each corner's deck also measures two square cap_mim_m3_1 units (20 x 20 and 10 x 10 um) by an AC run at 1 MHz, and res_xhigh_po of 0.35 and 1.41 um width at 2 and 20 um length with 10 mV across, all at the corner's temperature. The capacitance is reduced to C = area W L + perimeter 2 (W + L). The resistance of each width is reduced to R = sheet L / W + 2 end, with W drawn, so the sheet value carries the model's width trim and the end value its length trim. At 0.35 um the length trim outweighs the heads and the end value comes out negative. Made by `python -m baflin.gmid --passives`:

| Corner | MIM area (fF/um2) | MIM perimeter (aF/um) | xhigh_po 0.35 sheet (ohm/sq) | 0.35 end (ohm) | 1.41 sheet (ohm/sq) | 1.41 end (ohm) |
|---|---|---|---|---|---|---|
| tt_27 | 2.000 | 151.7 | 2582 | -106.5 | 2083 | 24.3 |
| tt_m40 | 2.000 | 151.7 | 2582 | -109.4 | 2083 | 22.5 |
| tt_125 | 2.000 | 151.7 | 2582 | -125.8 | 2083 | 12.6 |
| ss_m40 | 2.000 | 151.7 | 2582 | -109.4 | 2083 | 22.5 |
| ss_125 | 2.000 | 151.7 | 2582 | -125.8 | 2083 | 12.6 |
| ff_m40 | 2.000 | 151.7 | 2582 | -109.4 | 2083 | 22.5 |
| ff_125 | 2.000 | 151.7 | 2582 | -125.8 | 2083 | 12.6 |

The kit's tt, ss and ff sections all load the typical resistor and capacitor models, so the passives move with temperature only. At tt_27 they agree with the hand values of baflin/design.py (`mim_farads` within 0.03 %, `xhigh_po_ohms` within 0.5 %), and the test holds them to 5 %.

## Things to know

- The resistor body does not move with temperature in ngspice. The kit gives the xhigh_po body its temperature coefficients on a `.model` card, but its value is an expression of the voltage across it, and ngspice-45 drops tc1 and tc2 on such a resistor. In a test deck with tc1 = -2.47e-3, a 1 kOhm resistor given as an expression of its voltage stayed at 1 kOhm at 125 C, while the same resistor given as a number fell to 753 ohm. Only the heads move. `design.xhigh_po_ohms` applies the coefficients, so for RB1 (0.35 x 10 um) it gives 57.4 kOhm at 125 C and 86.1 kOhm at -40 C, where ngspice gives 73.5 kOhm at both. Every ngspice bench sees the flat value.
- gamma is well above 2/3 in the nfets at every length, even in weak inversion. At tt_27 and IC 0.03, nfet_01v8_lvt gives 1.2 to 1.4 where shot noise (2 q ID) would give 0.74 to 0.89, while the pfets give 0.49 to 0.57, below their shot-noise value. The kit's cards use BSIM4's tnoimod = 1 for all four types. Above IC 1 the nfet_01v8_lvt stays between 1.4 and 1.8 at 0.15 and 0.5 um, and at 1 um it climbs to 3.7 at IC 70. The native device goes highest, up to 5.5 at ff_m40 at the top of its sweep, where gm/ID has fallen below 1.
- VGS stops at 1.2 V, so the short devices never reach the top of the grid. nfet_01v8_lvt/0.15 tops out at IC 5.95 at tt_27, 2.94 at 125 C and 12.1 at -40 C, and pfet_01v8/0.5 at IC 8.5 to 17.
- The tables do not stop where saturation ends. At 125 C, BSIM4's vdsat passes 0.6 V near the top of the pfet_01v8_lvt tables (from IC 49 or 70) and of the narrow native device (from IC 70 or 100), so those points are in triode. The `vdsat` array shows where.
- The kit bins nfet_03v3_nvt only at L = 0.5, 0.6 and 0.8 um, and at 0.8 um only for 0.42 um fingers. An instance at L = 1 um finds no model, so the long native key is 0.8 um with narrow fingers, and its figures per um are not those of 10 um fingers.
- At the same IC, 0.7 V of source-bulk bias changes the native device little. At IC 1 and tt_27 its VGS rises by 52 mV (L = 0.5 um) and 136 mV (L = 0.8 um), and gm/ID and fT move by less than 6 %.
- Cgd goes negative in pfet_01v8/0.15 at the ff corners, from IC 2.1 at ff_m40 and IC 4.2 at ff_125, because BSIM4's cgd outgrows the overlap there. The table keeps the negative values. fT uses the sum, which stays positive.
- The native device's gm/ID falls to 3.6 at IC 10 (L = 0.5 um, tt_27) against 6.6 for nfet_01v8_lvt/0.5, which is the collapse of gm that the EKV fit could not follow.
