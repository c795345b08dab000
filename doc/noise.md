# Noise figure by hand

At maximum gain and 500 MHz the noise figure of the block is set by the input pair, the Cn branches, the wiring of the extracted `lna_core` and the follower behind it. baflin/noise.py holds a hand model of that noise figure which names each source's share of it, ngspice's own budget split into the same groups, a comparison of the two, and a table of what each lever can still give. The model is meant to be run before a lever is tried, so that the levers can be chosen together.

Everything here is on the signal path of the short noise bench (`baflin.short`): a 50 ohm source written noisy=0, the 100 nF DC block, Lg of the sizing's bench (22 nH) with its loss w L / 40 at 500 MHz, the 1 nH and 0.1 ohm bond wire, 100 fF of pad, then the extracted `lna_core`, the schematic `buffers` and `attenuator`, and a noiseless 50 ohm load. The low Cn setting is used (SW1 = SW2 = 1.2 V). F is 1 + N_out / (|H|^2 4k 290 K 50 ohm), with H from the source EMF to RFOUT, exactly as the bench computes it.

## The model

The hand model is one nodal solve of the whole path at 500 MHz with `equations.Network`. Every noise source is a current injected between the two nodes where it sits, so Rf's feedback, the Miller path through Cgd and the wiring from RFIN to LNAOUT, and the back end's loading all act on it as they act on the signal. One solve of the transposed matrix gives the transfer from a current at every node to RFOUT, and each source's output noise is its density times the square of its transfer. Dividing by |H|^2 4k T0 50 ohm gives its part of F - 1.

The sources are written as follows, each at the corner's own temperature:

- A channel is a current of 4kT gamma gm from drain to source. gm/ID, gamma, Cgs, Cgd and gds/ID are read from the device tables (Device tables) at the device's own drain current and inversion level. Referred to its gate this is a noise voltage density of 4kT gamma / gm. gmb and the junction capacitance come from the EKV fit.
- A resistor is a current of 4kT / R across it. A resistor in series with an inductor (Lg's loss, the bond wire) is a noise voltage 4kT R in the branch, written as the current 4kT R / |R + jwL|^2 across the branch.
- A closed Cn switch is its on-resistance, in series with its step, with a noise current of 4kT gamma_on / R_on. R_on and gamma_on come from the switch table below.
- A res_xhigh_po (Rf, RB1, RB2 and the followers' gate resistors) is noisy in its two heads only, as ngspice sees it. See "What ngspice leaves out".

The pair current is worked out in one function, `noise.pair_current`, and every other part of the model takes it from there. With the pair bias in the cell it is the bias's hand figure (`bias.pair_current`, lna_core page, "Pair bias"): the core's PTAT current copied by MO, less MI's copy of IREF, gives MY's current, which MQ copies into the replica MRQ and which MRP and MR scale by 4 and then 80 over 4 into ML1. Each copy is corrected for its drain voltage with gds/ID read from the tables at the device's own level. LNAOUT is VDD less ML2's VSG at that current, since ML2 is a diode at DC through RB2. For a cell of the earlier form, with MR as a plain mirror from IREF, the function still solves IREF x 80 x (1 + (gds/ID of MR) x (V_LNAOUT - VGS of MR)) together with LNAOUT. MB1's sink is worked out the same way, with MS1's drain one VGS of MB1 below the level diode's VSG.

| Corner | Pair current by hand | ngspice | LNAOUT by hand | ngspice |
|---|---|---|---|---|
| ss_125 | 1.712 mA | 1.692 mA | 0.400 V | 0.413 V |
| tt_27 | 1.310 mA | 1.216 mA | 0.462 V | 0.482 V |

The ngspice column is the operating point of the same run as the noise budget below, with the pair current summed over ML1's eighty fingers of the extraction, since the supply also feeds the bias. Both are from the run of the next section. At tt_27 the hand current is 7.7 % high and LNAOUT 20 mV low, which the test lists as a miss (the test's limits are 5 % and 20 mV). The schematic carries 1.255 mA there, so 3 % of it is the extraction's and 4.4 % the hand bias model's: MO, four fingers of 6.15 um, copies the core's MC3, one finger of 5 um, 6 % under their width ratio in ngspice, because the kit's pfet_01v8_lvt at L = 1 um carries less current a um in wider fingers and in more of them (0.385, 0.348 and 0.326 uA a um for 1 x 5, 1 x 6.15 and 4 x 6.15 um at VSG = 0.55 V, tt, 27 C, in a scratch deck). The reference subtracts MI's share from MO's, which enlarges that error in MY. The model scales mirrors by width alone. NF is still within its limit at both corners.

### Wiring from the extraction

The extraction's wiring enters as lumped values. Each resistance is from a port, or a set of plates tied together, to a set of terminals tied together, through the wiring resistors of that net only. It is solved on the extracted resistor network by `extraction.path_resistances` (the nodal solver that the extraction study used before, now in baflin/extraction.py). Each lumped resistor is noisy and is placed as a branch of a star, so a trunk that two paths share is counted in both.

| Branch | From, to | Group | Ohm |
|---|---|---|---|
| ML1 gate | RFIN port to the 80 gates | wiring rfin | 5.05 |
| CC, CF, CN0, CN1, CN2 top plates | RFIN port to each plate | wiring rfin | 3.25, 3.27, 1.23, 1.13, 2.38 |
| CN1 and CN2 bottom plates | plate to the switch drains | wiring cn | 4.68 each |
| CN0 bottom plate | VSS port to the plate | wiring vss | 3.76 |
| MS1 and MS2 sources | VSS port to each switch's sources | wiring vss | 6.56, 8.10 |
| ML1 sources and body | VSS port to the sources, to the body ties | wiring vss | 0.97, 5.89 |
| ML2 gate | CC plates to the 10 gates | wiring other | 67.98 |
| ML2 sources, ML1 and ML2 drains | VDD port, LNAOUT port | wiring other | 5.23, 9.95, 18.34 |

The wiring capacitance is summed between nets by the prefix of Magic's node names and placed between the matching nodes of the model, with VSS, VDD and the switch gates at AC ground. The largest are 173 fF from RFIN to gp (beside CC), 154 fF from RFIN to ground, 91 fF from RFIN to the Cn bottom plates, 80 fF from RFIN to fb, 72 fF from LNAOUT to ground and 14 fF from RFIN to LNAOUT.

### Back end

The buffers and the attenuator are built device by device from the shared description, so a change of MB1 or of a ladder reaches the model as it reaches the netlist. MB1 is six instances of nfet_03v3_nvt 100/0.5 um at the sink current (3.0 mA), read from the tables with the source 0.7 V above the bulk. MS1 and its reference MR1 are at their own currents, so the reference's noise is copied onto MB1's source with the mirror's gain, filtered by MS1's gate capacitance. The idle followers keep only their fitted idle capacitances, the idle sinks their overlaps and junctions, and the level diode MV is at its 10 uA. The ladders are res_high_po, noisy throughout.

## What ngspice leaves out, and the closed switches

The kit writes the body of a res_xhigh_po as a resistor whose value is an expression of its own voltage, and ngspice gives such a resistor no noise. Only the two heads (68 ohm each at 1.41 um, 112 ohm each at 0.35 um, at 27 C) are noisy in every ngspice bench. When the model was first held to ngspice, Rf was a res_xhigh_po of 3.0 kOhm and was as noisy as 136 ohm in the benches. With the bodies' thermal noise put back the hand model gave 4.45 dB at ss_125 and 3.13 dB at tt_27, 0.22 dB and 0.20 dB above the bench figures, and Rf became 7.4 % of the output noise. Rf is therefore now res_high_po, which ngspice gives its full thermal noise (design review, "Changes made in this project"). The bias resistors RB1, RB2 and the followers' gate resistors stay res_xhigh_po, because their noise does not reach the output at 500 MHz. A test holds the heads-only noise to ngspice on one resistor.

A closed Cn switch sits in deep triode at VDS = 0, which neither the device tables (saturated at |VDS| = 0.6 V) nor the EKV fit covers. `match.switch_on_ohms` gives 3.3 ohm for MS1 at ss_125, where ngspice gives 42 ohm, and with it the switches' share came out at 1 % against ngspice's 9 %. The model therefore reads a switch table, baflin/data/switch.json, made by `make switch` (`python -m baflin.switch`). It holds the on-resistance times width of one 5/0.15 um finger of nfet_01v8_lvt at VGS = VDD, and its drain noise over 4kT / R_on, at the seven corners. The table includes the model's drain and source resistors.

| Corner | R_on x W (ohm um) | MS1 (ohm) | gamma_on |
|---|---|---|---|
| tt_27 | 1120 | 28.0 | 0.84 |
| ss_125 | 1682 | 42.1 | 0.87 |
| tt_125 | 1472 | 36.8 | 0.86 |
| ff_125 | 1285 | 32.1 | 0.85 |

The hand match that `make size` starts from (`match.input_parts`) still uses `switch_on_ohms`, so its S11 sees switches about ten times too good. It was left as it is here, because a change there would move the committed sizing.

## Comparison with ngspice

ngspice's budget runs the short noise bench with one summary point, prints each generator's output noise density, and groups the generators by the extraction's device roles and net groups. It stops if the generators do not add up to the output noise within 1 %, if a generator has no group, or if a wiring resistor joins two nets. ML1's group holds the whole device (channel, its model's series and body resistors, flicker), as the tables' gamma does. Both sides give the same fifteen groups.

The hand model meets ngspice when NF agrees within 0.5 dB and each of ngspice's three largest shares agrees within 30 % of ngspice's share. Made by `make noise` (`python -m baflin.noise --levers -j 1` after `signoff extract`) on the committed sizing of the pair bias, the run that this page's tables and the budget page's NF levers come from:

| Group | Hand ss_125 | ngspice ss_125 | Hand tt_27 | ngspice tt_27 |
|---|---|---|---|---|
| ML1 channel | 52.1 % | 52.4 % | 51.5 % | 52.4 % |
| Cn switches | 9.8 % | 9.4 % | 7.4 % | 6.9 % |
| back end buffers | 9.1 % | 8.7 % | 8.4 % | 8.2 % |
| Rf | 9.1 % | 8.5 % | 10.8 % | 9.8 % |
| ML2 | 6.2 % | 6.5 % | 6.4 % | 6.7 % |
| wiring rfin | 3.6 % | 3.9 % | 4.0 % | 4.2 % |
| wiring vss | 3.1 % | 3.4 % | 3.6 % | 3.8 % |
| wiring other | 2.6 % | 3.1 % | 2.9 % | 3.3 % |
| Lg loss | 2.7 % | 2.6 % | 3.2 % | 2.9 % |
| wiring cn | 1.3 % | 1.2 % | 1.5 % | 1.4 % |
| back end attenuator | 0.3 % | 0.3 % | 0.3 % | 0.2 % |
| bond wire | 0.2 % | 0.2 % | 0.2 % | 0.2 % |
| pair bias | 0.0 % | 0.0 % | 0.0 % | 0.0 % |
| RB2 | 0.0 % | 0.0 % | 0.0 % | 0.0 % |
| RB1 | 0.0 % | 0.0 % | 0.0 % | 0.0 % |
| MR mirror | 0.0 % | 0.0 % | 0.0 % | 0.0 % |
| NF | 4.39 dB | 4.51 dB | 3.29 dB | 3.48 dB |
| Gain from the EMF | 8.47 dB | 8.80 dB | 9.44 dB | 9.39 dB |

NF is 0.12 dB low at ss_125 and 0.19 dB low at tt_27. The three largest shares agree within -1 %, +4 % and +5 % (ML1, the Cn switches and the buffers at ss_125) and within -2 %, +10 % and +3 % at tt_27 (ML1, Rf and the buffers). At ss_125 the hand output noise is 11 % under ngspice's and the hand gain from the EMF 0.33 dB (12 % in power) under it, so F - 1 comes out 4 % low. At tt_27 the gains agree within 0.05 dB and the hand output noise is 7 % low, so F - 1 is 8 % low; the hand pair current there is 7.7 % high (above), which raises ML1's gm and lowers its noise. With the noise of the res_xhigh_po bodies put back the hand figures move by 0.01 dB, since Rf is now res_high_po.

The same budget, with its "NF without it" column and the largest single wiring resistors, is printed by `python benches/studies/extraction_split.py budget`, which now calls the package. ML1's channel is 52 % of the output noise at both corners. The Cn switches, the buffers and Rf follow at 7 to 10 % each, and the wiring of RFIN, VSS and the rest adds about 10 %.

## Levers

Each lever is moved alone to its reachable end in the same hand model, and the table gives the change of NF from the design at each corner. A lever that moves the capacitance at RFIN (every one here does a little) gets its Cn steps set again by hand as `make size` sets them: each setting's deepest S11 is moved onto its target (505, 636 and 802 MHz) at tt_27. The changes are taken against the design with its Cn set again the same way, so that the re-setting itself is not counted as a gain.

The S11 column is the worst over 470 to 880 MHz of the best of the three settings, worst over the four corners. The hand S11 of the committed design differs from ngspice's by -0.64 dB at ss_125, +0.80 dB at tt_125, +1.74 dB at ff_125 and -0.35 dB at tt_27 (ngspice less hand), so each corner's difference is added to the lever's hand S11 before it is held to the -10.5 dB that `make size` aims for. The committed design's row therefore reads ngspice's -10.5 dB.

On this sizing the S11 column says little. Setting Cn again by hand on the committed design alone moves its worst S11 from -10.5 to -9.3 dB, because the committed steps were set on the extraction's bands and the hand bands at ff_125 sit elsewhere. Every lever row carries that loss, so every row is near -9.3 dB or worse and none of the 48 points of the match's Q search passes. The residual is taken against the design as committed, not against the design with Cn set again; taking it against the latter would count only each lever's own change of S11. That change to the tool was not made or run here.

Made by the same `make noise` run:

| Lever | Setting | ss_125 | tt_125 | ff_125 | tt_27 | Worst S11 |
|---|---|---|---|---|---|---|
| design | as committed | 4.39 dB | 4.31 dB | 4.37 dB | 3.29 dB | -10.5 dB |
| design | Cn set again by hand | 4.31 dB | 4.23 dB | 4.30 dB | 3.23 dB | -9.3 dB |
| pair current | PTAT tilt, +20 % at 125 C | -0.21 dB | -0.21 dB | -0.20 dB | +0.00 dB | -8.4 dB |
| match Q | Lg 27 nH, Rf 7.95 kOhm | -0.79 dB | -0.81 dB | -0.86 dB | -0.71 dB | -6.9 dB |
| match Q | none of 48 within S11 |  |  |  |  |  |
| Cn switch width | x0.5 | +0.49 dB | +0.45 dB | +0.41 dB | +0.32 dB | -9.3 dB |
| Cn switch width | x2 | -0.29 dB | -0.26 dB | -0.23 dB | -0.17 dB | -9.3 dB |
| Cn switch width | x4 | -0.43 dB | -0.38 dB | -0.33 dB | -0.25 dB | -9.3 dB |
| wiring to zero | rfin | -0.11 dB | -0.11 dB | -0.11 dB | -0.10 dB | -9.3 dB |
| wiring to zero | cn | -0.07 dB | -0.07 dB | -0.07 dB | -0.07 dB | -9.3 dB |
| wiring to zero | vss | -0.17 dB | -0.18 dB | -0.18 dB | -0.16 dB | -9.3 dB |
| wiring to zero | rfin, cn and vss | -0.36 dB | -0.37 dB | -0.37 dB | -0.33 dB | -9.2 dB |
| ML2 fingers | 20 | -0.12 dB | -0.12 dB | -0.12 dB | -0.09 dB | -9.3 dB |
| ML2 fingers | 30 | -0.17 dB | -0.15 dB | -0.16 dB | -0.14 dB | -8.9 dB |
| ML2 fingers | 50 | -0.18 dB | -0.15 dB | -0.15 dB | -0.18 dB | -8.2 dB |

The levers were set as follows:

- Pair current. A steeper PTAT slope leaves tt_27 as it is and tilts the pair current further with temperature. The tilt is +20 % at 125 C over the built bias's current at each corner. The sizing already takes the largest slope that the supply allows with the ACC's 0.4 mA (finding 24 of the plan's design review), so this row is what the supply row forbids. The model sees only the gm and the LNAOUT level that the current sets.
- Match Q. Lg of 27 nH with Rf of 7.95 kOhm is the case that gave 0.5 dB on an earlier cell. The search then tries Lg of 18 to 39 nH (E12) with Rf of 2 to 12 kOhm in 1 kOhm steps and 7.95 kOhm, and keeps the lowest NF at ss_125 whose S11 stays within -10.5 dB. 48 of the 60 pairs found Cn steps that reach the targets, and none of those kept S11 (see above).
- Cn switch width. MS1 and MS2 are scaled in width, so R_on falls and the off and on capacitance rise, with the switches' wiring unchanged.
- Wiring. The lumped resistances of one group are set to 1 mOhm, which is the upper bound of what layout can give.
- ML2 fingers. ML2 gets 20 to 50 fingers of 10/0.35 um at the same pair current, with its Cgs reaching RFIN through CC and its Cgd and drain junction at LNAOUT. LNAOUT moves with ML2's VSG, while the pair current is the bias's. The extracted wiring of the 10-finger ML2 is kept.

The match's Q is the largest lever by hand: Lg of 27 nH with Rf of 7.95 kOhm gives 0.79 dB at ss_125 and 0.86 dB at ff_125, with a hand S11 of -6.9 dB once corrected. Switches four times as wide give 0.43 dB at ss_125 and 0.33 dB at ff_125, less at tt_27 where the switches are better. All of the RFIN, Cn and VSS wiring at zero gives 0.36 dB, as an upper bound. The PTAT tilt gives another 0.21 dB at 125 C on top of the built bias. ML2's share is small since the bias: 50 fingers give 0.15 to 0.18 dB and cut CN0 from 0.86 to 0.58 pF by hand, since the bias holds ML2's current and ML2's added gate capacitance reaches RFIN through CC. At 9e37915, before the bias, the same 50 fingers gave 0.5 dB, because LNAOUT and with it the mirror's pair current moved with ML2's VSG.

Each lever was moved alone, and their changes should not be added. Several of them act on the same noise, for example a higher Q at the gate and a larger gm both shrink the share of everything after the gate, so each one leaves less for the next.

## What was not run

- Combined levers in this table. Each row moves one lever. The levers together are `python -m baflin.levers`, whose grid and four measured points are on the budget page (Signal path at maximum gain, "Open rows and attempts").
- Any row of this table in ngspice. The rows are hand figures, and the S11 residual is that of the committed design, which a new Lg or a new ML2 will move.
- The layout of a wider ML2. The hand model keeps today's wiring for it, while the review found that the laid-out 50-finger ML2 lost 1.2 to 1.8 dB of S21 at unchanged NF and the 880 MHz edge. So the ML2 rows are an upper bound on that lever.
- The -40 C corners and the crossings, and the comparison at tt_125 and ff_125, which the command can run (`--corners`).
- Any other frequency than 500 MHz, or any setting other than the low one, for the noise.

## Tests

tests/test_noise.py holds the hand model to ngspice at ss_125 and tt_27 on the extraction in the build tree (NF within 0.5 dB, ngspice's three largest shares within 30 %, and the pair current within 5 % and LNAOUT within 20 mV of the same run), with one noise run a corner. The pair current at tt_27 is a listed miss, for the reason under "The model". That test fails when build/extracted/lna_core.spice is missing and asks for `make netlist layout` and `signoff extract signoff/vglna.toml lna_core`. The rest needs no extraction: the comparison just inside and just past 0.5 dB and 30 % on both sides, the three largest picked by value in both orders, budgets with a missing, unknown or negative group, a sum that does not add up or no NF, ngspice output that is garbled or does not sum, an unknown generator, a missing extraction, a matched attenuator, a series resistor and a transconductor whose F is known, the heads-only noise of res_xhigh_po and the switch table against fresh ngspice runs, and a garbled switch table.
