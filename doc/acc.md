# Analog control circuit

The ACC (`acc` in design/vglna.cells.json) turns VCTRL into the four sink references IB1 to IB4, which the followers' mirrors in `buffers` multiply by 60. It is built from differential pairs that compare VCTRL with six thresholds T1 to T6, and each branch current is the difference of two of their steps. As VCTRL rises, MB4's branch falls at T1, MB3's rises at T2 and falls at T3, MB2's rises at T4 and falls at T5, and MB1's rises at T6. MB4's branch is already on at VCTRL = 0 V, so VCTRL needs no offset. The ACC also holds MB1's path away from RFOUT until MB2's branch starts to rise, which keeps the six idle MB1 instances from setting the minimum gain.

## Circuit

| Part | Devices | What it does |
|---|---|---|
| Reference | MR0, MR1, MR2 | The ACC's own port IREF (5 uA in the benches) sets every tail through MR0 and the pfet diode MR2 |
| PTAT current | MQ1 to MQ4, RQ, start-up MU1 to MU3 | A beta multiplier in weak inversion, 4:1 in width, about 2 uA through RQ; MU3 injects into MQ1 until MU2 pulls SU up |
| Threshold string | MS0, RT1 to RT6 | MQ3's current copied into six res_xhigh_po in series, so every tap is a resistor ratio times n VT ln 4 |
| Level shift | MF0 to MF3, MH0 to MH3, MF5 | Matched pfet followers, each in its own well, lift VCTRL (to VC) and T1 to T3 (to U1 to U3) by one VSG; MF5 makes VC follow the lower of VCTRL and T5 |
| Lower pairs | MA1 to MA3, MW1 to MW3, tails MK1 to MK3 | nfet pairs on the lifted signals, 2.5 uA tails; their drains sink straight from Z4 and Z3, or from the diode MY3 |
| Upper pairs | MA4 to MA6, MW4 to MW6, tails MK4 to MK6 | pfet pairs (100/0.35 um) on VCTRL and T4 to T6, each body on its own source, folded by ND4 to ND6 and NM4 to NM6 |
| Subtraction | MY2, MV2, MY3, MV3 | The outgoing step of MB2's and MB3's branches, copied 1.12 times so that an idle branch stays at zero |
| Outputs | MZ1 to MZ4, MO1 to MO4 | pfet diodes at Z1 to Z4 and their 1:20 copies into IB1 to IB4, 50 uA for a full branch |
| Isolation drive | NM7, MX7, NM8, MX8, MI1 to MI3, MJ1 to MJ3 | Two current comparators on MB2's rising step (mirrors of ND4 against references from PT), at about 7 % and 16 % of a tail, and inverters to ISOB and ISO, so that MY1 lets go before MX1 closes |

| Port | Direction | Level |
|---|---|---|
| VDD, VSS | supply | 1.2 V, 0 V |
| VCTRL | input | 0 to 1.2 V |
| IREF | input | 5 uA into the ACC, a copy of the block's reference |
| IB1 to IB4 | output | 0 to about 50 uA into each follower's reference diode |
| ISO | output | VDD when MB1's path is switched in, once MB2's rising step passes about 16 % |
| ISOB | output | VDD when Y1 is grounded, until MB2's rising step passes about 7 %; both are low in between |

In weak inversion a pair hands its tail from one side to the other on a logistic, I = I0 / (1 + exp(-(VCTRL - T) / u)), with a slope unit u of n VT. The taps are the beta multiplier's n VT ln 4 times a resistor ratio, so the spacing between two thresholds is a fixed number of slope units at every temperature. The string was drawn for a unit of 40 mV at 27 C. Between T1 and T6 it holds 1.75, 2.5, 1.75, 2.5 and 1.75 units, with T1 at 3.5 units, so MB4's branch is at about 85 % at VCTRL = 0 V and the whole curve fits below 0.9 V at 125 C.

Headroom set the split between the two kinds of pair. A pfet pair's common source sits one VSG above its lower gate, and its output must stay above the fold diode's VGS. T1 to T3 are too low for that, so their pairs are nfet pairs on signals lifted by one VSG. T4 to T6 are high enough for pfet pairs, and low enough (0.74 V at most, at tt_125) to keep their tails in saturation. VC is limited by MF5 to T5 plus one VSG, because a free VC reaches VDD and pushes the nfet pairs' sources above their drains, which had left MB3's branch at 11 uA above VCTRL = 0.45 V in the first draft.

The branch currents are differences:

    IB4 = I0 - s1,   IB3 = s2 - 1.12 s3,   IB2 = s4 - 1.12 s5,   IB1 = s6

where sj = I0 / (1 + exp(-(VCTRL - Tj) / u)) is the step of pair j, times 20 at the outputs. The factor 1.12 takes each middle branch to zero, rather than to a few percent of mismatch, once both of its steps are complete. At ff and 125 C the first draft's 1.08 left 5.8 and 6.7 uA in MB3's and MB2's branches at VCTRL = 1.2 V, because MZ's diode carries current there at a VSG of only 0.16 V.

## MB1's switches

An idle follower still couples LNAOUT to RFOUT through its gate-source capacitance and its DC block. With six MB1 instances that floor sat only 25 dB below the maximum gain. The plan's remedy, MB1's gate pulled to VSS, hangs CG1 (2 pF) from LNAOUT to VSS and breaks the match. So MB1's DC block CD1 reaches RFOUT through MX1 (nfet_01v8_lvt, 500/0.15 um), whose gate is ISO, and MY1 (20/0.15 um) grounds the node between them (Y1) when MB1's path is out. Both switches sit at 0 V DC with their gates at VDD when on, so they are strong, and LNAOUT sees CG1 and MB1 in every ACC state exactly as before. The switch costs 0.5 dB of S21 at maximum gain, mostly its capacitance, since 500 um is near the width where the loss is least (300 um lost 0.55 dB and 1200 um 0.70 dB on the schematic at tt_27).

`python benches/studies/isolation.py` (tt_27, schematic lna_core, ideal 50 uA sink references) gave:

| State | S21 (dB) | S11 worst, 470 to 880 MHz (dB) |
|---|---|---|
| Maximum gain, MB1's path switched in | 16.08 | -11.1 at 790 MHz |
| MB4 on, MB1's path switched in | -9.40 | -11.2 at 780 MHz |
| MB4 on, MB1's path switched out | -28.32 | -11.2 at 780 MHz |
| MB4 on, MB1's gate grounded instead | -35.70 | -6.0 at 470 MHz |

### Where MB1's path is switched in

MB1's path is switched in on MB2's rising step. ND4 carries that step (s4) before the subtraction, so two nfet mirrors of ND4 (NM7, NM8) are held against two pfet references from PT (MX7, MX8, each 0.28 of a pfet tail). MY1 lets go where s4 passes about 7 % of its tail (NM7 four times ND4) and MX1 closes where it passes about 16 % (NM8 1.75 times ND4). The comparators read the step itself, not MB2's branch, so they fire at every corner and in every sample whatever that branch's peak, and MX1 closes about 4 slope units before T5 (`python -m baflin.acc`, "The ACC alone").

The levels were chosen on the schematic lna_core, because two things pull them apart. Before MX1 closes, MB2's path alone carries the curve, and it reaches its full gain at a few percent of its branch (it drives a ladder of about 500 ohm), so MB3's falling tail, which adds to it, is not made up by MB2's rise and the curve falls. After MX1 closes, MB1's idle feedthrough and its rising tail carry the curve, and they cover MB3's fall. So a late MX1 costs the monotonic row. An early MX1 hides the exchange of MB2's and MB3's outputs, because MB1's path then covers the exchanged handover as well. Each level pair below was run through the gain_ctrl bench on the schematic lna_core, the design at tt_27, ss_125 and ff_m40 (at all seven corners where it did not fall) and the copy with tests/faults/swapped_acc_outputs.patch at the same three corners.

| MY1 lets go, MX1 closes (share of MB2's step) | Worst fall of the design (dB) | Fall with MB2 and MB3 exchanged, tt_27, ss_125, ff_m40 (dB) |
|---|---|---|
| 11 %, 56 % | 0.673 (tt_27), 0.085 (ss_125), 1.295 (ff_m40) | not run |
| 4.7 %, 28 % | 0.022 (tt_27), 0.424 (ff_m40) | 0.852, 0.298, 2.447 |
| 9 %, 28 % | 0.022 (tt_27), 0.424 (ff_m40) | 0.833, 0.298, 2.407 |
| 7 %, 19 % | 0.080 (ff_m40) | 0.210, 0.073, 0.756 |
| 7 %, 16 %, chosen | none at the seven corners | 0.135, 0.043, 0.279 |
| 7 %, 14 % | none at the seven corners | 0.082, 0.020, 0.252 |
| 4.7 %, 14 % | none at tt_27, ss_125, ff_m40 | 0.088, 0.020, 0.269 |
| 2 %, 9 % | none at the seven corners | 0.024, 0.003, 0.126 |
| MB2's falling step instead, 11 %, 56 % | 1.159 (tt_27), 0.845 (ss_125), 1.322 (ff_m40) | not run |
| 2 %, 9 %, and MB2's path switched out with MB1's | 0.503 (tt_27), 0.182 (ss_125), 1.592 (ff_m40) | 0.0, 0.0, 0.185 |

The chosen pair is the latest MX1 below the level that fell at ff_m40 (19 %), so it gives the exchanged outputs the largest falls that leave the design's own curve without a fall at the seven corners. Switching MB1's path in on MB2's falling step instead leaves MB1's tail to leak through the open switch while MB2 holds the curve, and that leak adds in opposite phase. Switching MB2's path out with MB1's takes away the cover of MB4 to MB3, which then falls.

On the extraction (`make gain-ctrl`, then `python -m baflin.plateaus`) MX1 closes before IB2's peak at every corner, and S21 on either side of it follows the hand phasor sum of every path at the currents measured there. The sum is held to the bench at tt_27 within 1 dB in tests/test_gain_ctrl.py.

| Corner | MY1 lets go (V) | MX1 closes (V) | IB2's peak (V) | S21 below maximum before and after, measured (dB) | By hand (dB) |
|---|---|---|---|---|---|
| tt_27 | 0.32 | 0.37 | 0.47 | -24.2 to -17.7 | -24.8 to -17.0 |
| tt_m40 | 0.26 | 0.30 | 0.39 | -24.4 to -17.1 | -24.9 to -16.6 |
| tt_125 | 0.43 | 0.48 | 0.62 | -24.0 to -18.5 | -24.7 to -17.4 |
| ss_m40 | 0.24 | 0.27 | 0.37 | -24.3 to -18.0 | -25.0 to -17.3 |
| ss_125 | 0.39 | 0.45 | 0.59 | -23.8 to -18.3 | -24.5 to -17.3 |
| ff_m40 | 0.29 | 0.33 | 0.41 | -24.5 to -16.2 | -25.1 to -15.8 |
| ff_125 | 0.49 | 0.55 | 0.68 | -24.1 to -17.9 | -24.9 to -16.9 |

The hand range as a function of MB1's instance count, for the optimiser, is the maximum gain less the larger of MB4's path and the floor that is left. With MB1 switched out the floor is the idle MB2 and MB3 behind their ladders, so the range no longer depends on MB1's count through the feedthrough. It still depends on it through the maximum gain, which the sizing's follower count reads at the seven corners. Without the switch the floor grew with the count (27.6 dB of range with four instances at 600 ohm, about 24 dB with six).

## Plateaus against the ladders

Each branch's peak is where the ACC gives that follower the most current. `python -m baflin.plateaus` reads the gain_ctrl runs and sets each peak beside two hand values from the back end of the hand equations (the followers' gm, gds and capacitances from the kit's tables at their sink current, the DC blocks, the R-2R ladders and 50 ohm at RFOUT). The first is the branch's own path alone, with every other follower idle, which is the step the ladder and the follower give at that current. The second is every path at the currents that the bench measured at that point. MB1's path is in or out as ISO was there. The table is from `make gain-ctrl` (extracted lna_core) and `python -m baflin.plateaus`.

| Corner | Branch | VCTRL (V) | Share of a full branch | MB1's path | S21 below maximum, measured (dB) | Own path by hand (dB) | Every path by hand (dB) | Apart (dB) | S22, measured and by hand (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt_27 | MB1 | 1.12 | 103 % | in | 0.0 | 0.0 | 0.0 | +0.0 | -7.6, -6.7 |
| tt_27 | MB2 | 0.47 | 38 % | in | -8.4 | -22.1 | -8.3 | +13.7 | -8.5, -7.4 |
| tt_27 | MB3 | 0.27 | 44 % | out | -27.0 | -37.3 | -27.1 | +10.3 | -2.5, -2.5 |
| tt_27 | MB4 | 0.00 | 84 % | out | -42.1 | -44.1 | -40.7 | +2.0 | -2.4, -2.4 |
| tt_m40 | MB1 | 0.90 | 104 % | in | 0.0 | 0.0 | 0.0 | +0.0 | -6.4, -5.5 |
| tt_m40 | MB2 | 0.39 | 36 % | in | -6.3 | -23.2 | -6.3 | +16.9 | -11.5, -10.3 |
| tt_m40 | MB3 | 0.22 | 41 % | out | -26.3 | -38.0 | -26.5 | +11.7 | -2.6, -2.5 |
| tt_m40 | MB4 | 0.00 | 80 % | out | -41.9 | -45.6 | -41.1 | +3.8 | -2.4, -2.4 |
| tt_125 | MB1 | 1.20 | 102 % | in | 0.0 | 0.0 | 0.0 | +0.0 | -9.4, -8.2 |
| tt_125 | MB2 | 0.62 | 40 % | in | -9.5 | -20.3 | -9.4 | +10.8 | -7.0, -6.1 |
| tt_125 | MB3 | 0.35 | 49 % | out | -28.7 | -36.2 | -28.4 | +7.5 | -2.4, -2.4 |
| tt_125 | MB4 | 0.00 | 86 % | out | -42.1 | -41.6 | -39.6 | -0.5 | -2.3, -2.4 |
| ss_m40 | MB1 | 1.02 | 103 % | in | 0.0 | 0.0 | 0.0 | +0.0 | -6.7, -5.6 |
| ss_m40 | MB2 | 0.37 | 38 % | in | -6.1 | -23.4 | -6.1 | +17.3 | -11.6, -10.5 |
| ss_m40 | MB3 | 0.21 | 36 % | out | -25.9 | -38.1 | -26.1 | +12.2 | -2.6, -2.5 |
| ss_m40 | MB4 | 0.00 | 78 % | out | -41.5 | -46.0 | -40.8 | +4.5 | -2.4, -2.4 |
| ss_125 | MB1 | 1.20 | 101 % | in | 0.0 | 0.0 | 0.0 | +0.0 | -9.7, -8.3 |
| ss_125 | MB2 | 0.59 | 43 % | in | -9.2 | -20.8 | -9.1 | +11.6 | -7.1, -6.3 |
| ss_125 | MB3 | 0.34 | 46 % | out | -27.1 | -36.5 | -26.9 | +9.4 | -2.4, -2.5 |
| ss_125 | MB4 | 0.00 | 87 % | out | -42.5 | -42.3 | -39.9 | -0.1 | -2.3, -2.4 |
| ff_m40 | MB1 | 0.95 | 105 % | in | 0.0 | 0.0 | 0.0 | +0.0 | -6.1, -5.5 |
| ff_m40 | MB2 | 0.41 | 31 % | in | -6.5 | -23.0 | -6.5 | +16.5 | -11.3, -10.0 |
| ff_m40 | MB3 | 0.22 | 43 % | out | -27.8 | -37.9 | -28.1 | +10.1 | -2.5, -2.5 |
| ff_m40 | MB4 | 0.00 | 81 % | out | -42.2 | -45.2 | -41.4 | +3.0 | -2.4, -2.4 |
| ff_125 | MB1 | 1.20 | 104 % | in | 0.0 | 0.0 | 0.1 | +0.0 | -9.1, -8.2 |
| ff_125 | MB2 | 0.68 | 37 % | in | -9.4 | -19.9 | -9.2 | +10.5 | -7.2, -6.2 |
| ff_125 | MB3 | 0.38 | 51 % | out | -32.8 | -36.0 | -32.1 | +3.2 | -2.3, -2.4 |
| ff_125 | MB4 | 0.00 | 83 % | out | -38.9 | -40.9 | -37.6 | +2.0 | -2.3, -2.4 |

The bench follows every path by hand within 1.5 dB at all four peaks but MB4's (within 2.6 dB), so the hand back end is good enough to say what each peak is made of. Only MB1's peak stands on its own path. MB2's peak sits 10.5 to 17.3 dB above its own path, MB3's 3.2 to 12.2 dB and MB4's up to 4.5 dB (ss_m40), where MB3's branch already carries 0.1 to 0.14 uA at VCTRL = 0 V. The ladders and the followers give the steps 0, -20 to -23, -36 to -38 and -41 to -46 dB by hand, not the paper's 0, -10, -20 and -30 dB, because each R-2R ladder of 540 ohm ends in its last series arm against RFOUT's 40 to 50 ohm instead of a matched R. With R = 150 ohm they would be 0, -18.5, -30 and -40 dB (table below), and the loads of the three ladders would cost 1.1 dB of S21 at maximum gain.

What lifts MB2's and MB3's peaks is the next branch's rising tail. A follower into a ladder of about 500 ohm reaches its full gain at a few percent of its branch, while MB1 into RFOUT is not full until well over half of its branch, and the next path up is 12 to 23 dB stronger. So a tail of a few percent outweighs a whole lower path. The hand back end gives the distance that the next branch's centre would need from each peak, in that branch's slope units, for the peak to come within 2 dB of its own path.

| Corner | MB2's peak to MB1's centre, now and needed (units) | MB3's peak to MB2's centre, now and needed (units) |
|---|---|---|
| tt_27 | 2.5, 9.25 | 3.6, 8.50 |
| tt_m40 | 2.2, 11.00 | 3.4, 9.50 |
| tt_125 | 2.5, 6.25 | 4.0, 7.25 |
| ss_m40 | 2.2, 11.50 | 3.2, 10.00 |
| ss_125 | 2.5, 7.00 | 3.4, 7.50 |
| ff_m40 | 2.2, 10.50 | 4.1, 9.50 |
| ff_125 | 2.5, 5.75 | 5.4, 6.75 |

The present string puts 2.2 to 2.5 units between MB2's peak and MB1's centre and 3.2 to 5.4 between MB3's peak and MB2's centre. Another 1.5 to 9 units at each of the two gaps come to 0.5 to 0.8 V more of VCTRL at 125 C (units of 51 to 58 mV), on top of a curve that already reaches MB1's full current only near 1.2 V at 125 C, and T6 would leave the upper pairs' tails without headroom. The tails are also what carry the curve through the handovers (see "The handover"), so the steps cannot be made into flat plateaus on their own paths with this ACC, these ladders and 1.2 V of VCTRL. Each own-path case that misses is a listed miss in tests/test_gain_ctrl.py with its figures.

## Swapped outputs

Each adjacent exchange of the ACC's outputs is a patch on the shared description (tests/faults/swapped_acc_outputs_1_2.patch, swapped_acc_outputs.patch for MB2 and MB3, and swapped_acc_outputs_3_4.patch), applied to a copy whose own writer makes the netlists, and run through the gain_ctrl bench on the schematic lna_core (tests/test_gain_ctrl.py, the same runs as the first table of "MB1's switches").

| Outputs exchanged | Fall at tt_27 (dB) | at ss_125 (dB) | at ff_m40 (dB) |
|---|---|---|---|
| MB1 and MB2 | 19.04 | 17.76 | 19.19 |
| MB2 and MB3 | 0.161 | 0.044 | 0.270 |
| MB3 and MB4 | 0.000 | 0.000 | 0.000 |

MB1 and MB2 exchanged hand MB1 a branch that falls away under MB2's weaker path. MB2 and MB3 exchanged leave the stronger path falling before MX1 closes, so the curve falls until MB1's feedthrough joins. MB3 and MB4 exchanged are not caught, because MB2's rising tail (at 5 % of its branch already 9 dB over MB3's whole path) covers the exchanged handover as it covers the right one. That swap is a listed miss.

## S22 at every step

S22 at the peaks is in the plateau table above, measured and by hand. At maximum gain it is -6.1 to -9.7 dB, and on the ladder paths -2.3 to -2.6 dB, because RFOUT then sees the three ladders from followers whose output resistance is high, a few hundred ohm against 50 ohm. S22 is a stretch row (at most -10 dB) and misses at every step. The ladders' R trades it against S21 at maximum gain, by the hand back end at tt_27 (`python -m baflin.plateaus`):

| R (ohm) | S21 at maximum gain against 540 ohm (dB) | MB2, MB3, MB4 alone below maximum (dB) | S22 at maximum gain (dB) | S22 with MB2, MB3, MB4 alone (dB) |
|---|---|---|---|---|
| 150 | -1.12 | -18.5, -30.2, -40.2 | -7.4 | -9.8, -9.2, -9.2 |
| 300 | -0.36 | -21.8, -33.6, -42.4 | -7.1 | -4.6, -4.3, -4.3 |
| 540 | +0.00 | -25.6, -37.1, -44.0 | -6.8 | -2.6, -2.4, -2.4 |
| 900 | +0.18 | -29.4, -40.2, -44.9 | -6.6 | -1.5, -1.4, -1.4 |

Only R near 150 ohm brings S22 on the ladder paths near -10 dB, and it costs 1.1 dB of S21 at maximum gain, where ff_125 has 0.64 dB of margin. So R stays at 540 ohm, S21 wins, and S22 stays unmet.

## IIP3 at the lowest VCTRL

`make iip3-low` runs the iip3 short bench with VCTRL held at 0 V and the ACC driving the sinks: the extracted lna_core, the schematic buffers, attenuator and ACC, and two tones at -52 and -47 dBm. The tones are this small because the products rise 3 dB a dB only between about -57 and -47 dBm on the schematic (`python -m baflin.iip3_low --schematic --corners ss_m40 --sweep=-67,-62,-57,-52,-47,-42,-37,-32`). Below that the transient's floor near -175 dBm at RFOUT shows, and above it the idle followers leave their third-order region. The deck also writes LNAOUT, G4 and OUT4, so the intercept is split into the pair, MB4's gate, MB4 and what the other paths add between OUT4 and RFOUT.

| Corner | IIP3 (dBm) | Apart (dB) | S21 at 0 V (dB) | Pair (dBm) | MB4 (dBm) | Other paths (dBm) | Pair and MB4 by hand (dBm) |
|---|---|---|---|---|---|---|---|
| tt_27 | -21.47 | 0.12 | -26.88 | -7.4 | 1.4 | -21.3 | -8.0 |
| tt_m40 | -23.43 | 0.30 | -26.70 | -9.0 | -3.2 | -23.3 | -10.0 |
| tt_125 | -19.79 | 0.25 | -27.00 | -10.0 | -2.6 | -19.9 | -10.7 |
| ss_m40 | -24.12 | 0.30 | -26.30 | -10.4 | -7.2 | -24.1 | -12.1 |
| ss_125 | -19.71 | 0.20 | -26.96 | -10.5 | -5.2 | -19.4 | -11.7 |
| ff_m40 | -21.96 | 0.21 | -27.79 | -7.1 | 2.4 | -21.8 | -7.6 |
| ff_125 | -21.50 | 0.02 | -25.01 | -9.3 | -0.9 | -21.4 | -9.9 |

(`python -m baflin.iip3_low -j 4` on the committed design, 12 to 14 min a corner.)

The iip3 row (at least -14 dBm) misses at every corner by 5.7 to 10.1 dB, and the lowest corner, ss_m40, is 12.0 dB under the pair and MB4 by hand, against the 2 dB that the comparison allows. Neither the pair nor MB4 sets the figure. At VCTRL = 0 V the ACC still gives MB3 about 8 uA of sink and MB2 about 0.2 uA (0.14 uA and 3.7 nA of reference at ss_m40), and at ff_125 every idle branch leaks about 0.12 uA of reference. These idle followers sit in weak inversion with LNAOUT's whole swing on their gates, so they make products only 32 to 47 dB below their fundamental, behind ladders 10 and 20 dB lighter than MB4's. On the schematic at ss_m40, cutting MB3's sink alone moved IIP3 from -25.7 to -21.8 dBm, and cutting MB2's and MB3's to about -5 dBm.

Three attempts at taking the idle currents away were run on the schematic lna_core. Each adds a dead zone at the ACC's outputs, an nfet from IREF that sinks a fixed current from each of IB1 to IB4, so that a branch reaches its follower only above that current.

| Dead zone (uA of reference) | IIP3 at 0 V, ss_m40 and ff_125 (dBm) | Worst fall of the curve (dB) | Exchanged outputs caught |
|---|---|---|---|
| 0.26 | -5.78, -13.05 (two powers more than 1 dB apart at the other five corners with these tones) | 0.147 at ff_125 | MB1 and MB2, MB2 and MB3 at three corners; MB3 and MB4 at tt_27 and ff_m40 |
| 0.52 | -5.72 at ss_m40, -2.87 at tt_27 | 0.643 at ff_125, 0.039 at ff_m40 | all three at three corners |
| 1.5 | two powers more than 1 dB apart | 0.106 to 1.313 at every corner | all three at three corners |

A dead zone that removes the 0 V residues (0.144 uA at most) also removes the tails that carry the curve through MB4 to MB3 and MB3 to MB2 (see "The handover"), so the curve falls at ff_125, where MB2's tail holds the curve longest before MX1 closes. The iip3 row at 0 V therefore stays unmet at -24.1 dBm, the best figure with the monotonic row kept. Closing it needs the handovers carried by something other than the next branch's tail, for example a cover current that the ACC hands over on purpose, before the idle currents can be cut. The same residues, up to 1.15 uA at ff_125 in MB2's and MB3's branches at VCTRL = 1.2 V, are left out of the maximum-gain IIP3 of the short bench, whose sink references are ideal, and have not been run with the ACC. Between the ends of the curve, near 0 dB of gain, IIP3 is lower still than at VCTRL = 0 V, so the figures at 0 V are not the row's worst.

## NF at the -2 dB setting

`make noise-low` runs the noise_low short bench at the seven corners with the gain_ctrl bench's circuit, so the ACC drives the sinks in the low setting. The bench walks the 10 mV grid up from 0 V until S21 at 500 MHz first reaches -2 dB, and then halves that interval, at most 14 times, until S21 is within 0.05 dB of -2 dB. There it runs .noise as the noise short bench does. If no grid point reaches -2 dB, or the halving does not get within 0.05 dB, the bench stops with an error and gives no NF.

| Corner | VCTRL (V) | S21 there (dB) | NF (dB) |
|---|---|---|---|
| tt_27 | 0.3850 | -1.96 | 5.28 |
| tt_m40 | 0.3006 | -2.00 | 4.50 |
| tt_125 | 0.5375 | -1.99 | 6.39 |
| ss_m40 | 0.2800 | -2.00 | 4.58 |
| ss_125 | 0.4962 | -2.02 | 6.40 |
| ff_m40 | 0.3287 | -1.99 | 4.55 |
| ff_125 | 0.6112 | -1.99 | 6.53 |

(`python -m baflin.noise_low -j 3` on the committed design, extracted lna_core.)

The point lies on MB2's step with MB1's path switched in, and ISO is at VDD at every corner. NF is 4.5 to 5.3 dB up to 27 C and 6.4 to 6.5 dB at 125 C, so the stretch row (at most 6 dB) misses at the three hot corners. With the schematic lna_core the cold corners put -2 dB on MX1's closing edge, where S21 moves about 1.5 dB in 40 uV, and the 14 halvings are set for that. On the schematic at tt_27 the bench reads 0.27 dB more NF than the noise bench with fixed sink references, most of it from MX1's and MY1's gate drive by the ACC's inverters, which costs 0.24 dB of S21 there.

## The handover

A constant sum of currents makes the gain fall at a handover, because a follower's gain is concave in its current. baflin/handover.py writes the gain at RFOUT as the phasor sum of the two paths through the hand back end, with the follower's gm, gds and capacitances read from the kit's sweep at each current, and the fall as the largest drop of that curve below its running maximum. Held to the study deck (benches/studies/handover.sp, one 100/0.5 um follower per path, R = 150 ohm, tt_27), `python -m baflin.handover` gives:

| Offset d (slope units) | Hand fall (dB) | ngspice (dB) |
|---|---|---|
| 0 | 0.552 | 0.577 |
| -3 | 0.071 | 0.067 |

With the sized back end (R = 540 ohm, six MB1 instances) the same command puts the window of MB2 to MB1 between d = -10.4 and -0.4 at tt_27, and between -8.55 and -0.30 at ff_125 at its narrowest. The ACC's T5 to T6 spacing is 1.75 units of 40 mV, which is d = -1.5 in the pfet pairs' own units (46 mV at tt_27), so it lies inside the window at every corner. For MB4 to MB3 and MB3 to MB2 the hand model finds no window, with MB1 switched out or not, and for two paths alone that is right. A follower into a ladder of about 500 ohm reaches its full gain at a few percent of its branch, so the incoming path stops rising long before the outgoing one has gone, and what is left of the outgoing path then falls away. The gain_ctrl bench measures no fall there because a third path covers each of these handovers: MB2's rising tail covers MB4 to MB3, and MB1's idle feedthrough and rising tail cover MB3 to MB2. The two-path window stays a listed miss (tests/test_handover.py), and the plateau table below holds the bench to every path by hand.

## The ACC alone

`python -m baflin.acc` runs the ACC with its outputs into diodes like the followers' references, on a 10 mV grid. The tap ratio T1/T6 is 0.254 by hand from the string's resistances and 0.254 in ngspice at every corner.

| Corner | T1 to T6 (V) | T1/T6 measured, by hand | MB4's fall: unit (mV), centre (V) | MB1's rise: unit (mV), centre (V) | Peaks IB1 to IB4 (uA) | MY1 lets go, MX1 closes (V) | MX1 before T5 (units) | Own current (uA) | With its outputs (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 0.140 0.211 0.311 0.382 0.482 0.552 | 0.254, 0.254 | 39.5, 0.136 | 46.4, 0.586 | 51.5 19.2 22.1 41.9 | 0.32, 0.37 | 2.4 | 61 | 112 |
| tt_m40 | 0.113 0.170 0.251 0.308 0.389 0.446 | 0.254, 0.254 | 32.4, 0.106 | 41.1, 0.481 | 52.2 18.1 20.4 40.0 | 0.26, 0.30 | 2.2 | 59 | 111 |
| tt_125 | 0.188 0.282 0.417 0.511 0.645 0.739 | 0.254, 0.254 | 51.0, 0.189 | 57.7, 0.770 | 51.1 20.0 24.3 42.8 | 0.43, 0.48 | 2.9 | 71 | 116 |
| ss_m40 | 0.109 0.163 0.241 0.296 0.373 0.428 | 0.254, 0.254 | 32.5, 0.100 | 40.0, 0.458 | 51.6 19.0 17.8 39.1 | 0.24, 0.27 | 2.6 | 57 | 109 |
| ss_125 | 0.180 0.270 0.398 0.489 0.617 0.707 | 0.254, 0.254 | 50.7, 0.179 | 57.0, 0.734 | 50.3 21.3 23.2 43.4 | 0.39, 0.45 | 2.9 | 62 | 112 |
| ff_m40 | 0.118 0.177 0.261 0.320 0.405 0.464 | 0.254, 0.254 | 32.1, 0.112 | 42.1, 0.504 | 52.5 15.7 21.3 40.3 | 0.29, 0.33 | 1.8 | 60 | 113 |
| ff_125 | 0.203 0.305 0.450 0.552 0.697 0.799 | 0.254, 0.254 | 51.7, 0.207 | 58.3, 0.830 | 51.8 18.6 25.7 41.3 | 0.49, 0.55 | 2.5 | 71 | 123 |

The slope units grow 1.6 times from -40 to 125 C for the nfet pairs and 1.4 times for the pfet pairs, against 1.7 times for the taps. So the offsets in units shrink by up to 15 % at the cold corners. The own current is at most 71 uA (tt_125 and ff_125), or 123 uA with the outputs, against the 0.4 mA set aside. The first draft of the new switch drive fed the comparator's output straight into ISO's large inverter, whose slow input drew up to 130 uA at ff_125, so ISO's chain now starts on a weak inverter (1/1 um). MX1 closes 1.8 to 2.9 of the upper pairs' slope units before T5, where the plan asks for at least 1.5. Those units count from the tap voltage, and the pfet pairs' steps centre 30 to 50 mV above their taps (MB1's rise at 0.586 V against T6 at 0.552 V at tt_27).

## The gain curve

`make gain-ctrl` runs the gain_ctrl bench at the seven corners: the extracted lna_core, the schematic buffers, attenuator and ACC, S21 and S22 at 500 MHz in the low setting on a 10 mV grid of VCTRL from 0 to 1.2 V, and one more run at VCTRL = 0 V with the four sink references cut for the feedthrough floor. Every reference is drawn from VDD, so the supply holds IREF, the followers' level current and the ACC's reference. The table is from the committed design with MB1's switches on MB2's rising step.

| Corner | Range (dB) | Worst fall (dB) | S21 at 0 V (dB) | S21 at 1.2 V (dB) | Floor below maximum (dB) | Supply, most (mA) | S22 worst (dB) | MY1 lets go, MX1 closes (V) | IB2's peak (V) | S21 step at MX1 (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 42.06 | 0.0000 | -27.36 | 14.70 | 46.7 | 4.56 | -2.4 | 0.32, 0.37 | 0.47 | +6.47 |
| tt_m40 | 41.88 | 0.0000 | -26.80 | 15.08 | 47.3 | 4.16 | -2.4 | 0.26, 0.30 | 0.39 | +7.21 |
| tt_125 | 42.05 | 0.0000 | -28.34 | 13.71 | 45.1 | 5.16 | -2.3 | 0.43, 0.48 | 0.62 | +5.54 |
| ss_m40 | 41.48 | 0.0000 | -26.37 | 15.11 | 47.4 | 4.07 | -2.4 | 0.24, 0.27 | 0.37 | +6.34 |
| ss_125 | 42.46 | 0.0000 | -28.40 | 14.06 | 45.4 | 5.04 | -2.3 | 0.39, 0.45 | 0.59 | +5.49 |
| ff_m40 | 42.25 | 0.0000 | -27.92 | 14.33 | 47.1 | 4.22 | -2.4 | 0.29, 0.33 | 0.41 | +8.29 |
| ff_125 | 38.89 | 0.0000 | -26.25 | 12.64 | 44.9 | 5.35 | -2.3 | 0.49, 0.55 | 0.68 | +6.23 |

The curve never falls with Y1 below OUT1 (Findings on the way), so the range of 38.9 to 42.5 dB and the supply of at most 5.35 mA meet their rows with room, and S21 at 1.2 V is unchanged from the earlier switch drive at every corner run. MY1 lets go before MX1 closes, MX1 closes 0.08 to 0.14 V before IB2's peak, and the curve steps up by 5.5 to 8.3 dB where it closes. S21 at VCTRL = 1.2 V is 12.64 dB at ff_125, 0.02 dB above the short sparam bench with an ideal 50 uA reference and MB1's switch gate at VDD (Signal path at maximum gain), with MB1's branch at 51.8 uA. At the other corners it is 0.10 to 0.39 dB below that bench, although MB1's branch gives 50.3 to 52.5 uA. On the schematic lna_core at tt_27 the two agree within 0.1 dB (tests/test_gain_ctrl.py), so most of the difference comes with the extraction, and its cause was not found here.

The least saturation margin of each ACC transistor over the sweep, while it carries more than 50 nA, at its worst corner. The switches of the start-up and of the isolation drive are left out, and so are the diodes, which are saturated by their connection.

| Device | Least margin (mV) | Corner | VCTRL (V) |
|---|---|---|---|
| MH0 | -86 | ss_125 | 1.20 |
| MA4 | -73 | ff_125 | 0.00 |
| MA5 | -73 | ff_125 | 0.00 |
| MA6 | -73 | ff_125 | 0.00 |
| MW4 | -34 | ff_125 | 1.20 |
| MK1 | -24 | ff_125 | 0.00 |
| MA3 | -6 | ss_m40 | 0.93 |
| MA2 | -5 | ss_m40 | 0.24 |
| MW1 | 6 | ss_m40 | 0.00 |
| MV2 | 13 | ff_125 | 0.41 |
| MV3 | 18 | ff_125 | 1.20 |
| MK2 | 61 | ff_125 | 0.00 |

MH0 leaves saturation only where MF5 holds VC, above T5. MA4 to MA6 are the pfet pairs' VCTRL sides at VCTRL = 0 V at ff_125, which dump their tail to VSS from a source one low VSG above it; their tails stay in saturation, so the pairs still steer. MW4 at ff_125 and MK1, MA2 and MA3 are within 34 mV of saturation, and no branch current moves with them at those points.

## Mismatch

`python -m baflin.gain_ctrl --schematic --samples 30 --seed 1` runs the gain_ctrl bench in 30 mismatch samples of tt_27 (the kit's tt_mm section, seeds 1 to 30), and `--seed 121` another 30 as a score, not a gate. They use the schematic lna_core, because one extracted run takes about 30 minutes on a core; the ACC, the followers, the ladders and MB1's switches carry their mismatch either way. Both sets were run on the committed design with MB1's switches on MB2's rising step.

| Set | Range (dB) | Worst fall (dB) | S21 at 1.2 V (dB) | Supply, most (mA) | MX1 closes (V) | IB2's peak (V) | S21 step at MX1 (dB) |
|---|---|---|---|---|---|---|---|
| Seeds 1 to 30 | 40.07 to 43.01 | 0.0000 in every sample | 14.55 to 16.25 | 3.94 to 5.04 | 0.31 to 0.41 | 0.41 to 0.52 | +4.67 to +9.69 |
| Seeds 121 to 150, score | 40.79 to 42.98 | 0.0000 in every sample | 15.17 to 16.47 | 4.13 to 5.47 | 0.33 to 0.39 | 0.42 to 0.51 | +5.48 to +10.33 |

| Sample | Seed | Range (dB) | Worst fall (dB) | S21 at 1.2 V (dB) | Supply, most (mA) | MX1 closes, IB2's peak (V) | S21 step at MX1 (dB) | Score seed | Range (dB) | Worst fall (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 1 | 41.72 | 0.0000 | 15.56 | 4.26 | 0.36, 0.45 | +6.66 | 121 | 41.35 | 0.0000 |
| 2 | 2 | 41.66 | 0.0000 | 16.08 | 4.65 | 0.36, 0.45 | +7.20 | 122 | 42.16 | 0.0000 |
| 3 | 3 | 42.56 | 0.0000 | 15.94 | 4.51 | 0.39, 0.49 | +5.40 | 123 | 42.98 | 0.0000 |
| 4 | 4 | 42.10 | 0.0000 | 15.49 | 4.31 | 0.37, 0.47 | +6.64 | 124 | 41.25 | 0.0000 |
| 5 | 5 | 41.69 | 0.0000 | 16.21 | 4.94 | 0.35, 0.45 | +6.94 | 125 | 41.85 | 0.0000 |
| 6 | 6 | 41.02 | 0.0000 | 15.72 | 4.82 | 0.32, 0.41 | +9.69 | 126 | 41.98 | 0.0000 |
| 7 | 7 | 42.80 | 0.0000 | 16.25 | 4.92 | 0.39, 0.51 | +5.41 | 127 | 42.09 | 0.0000 |
| 8 | 8 | 41.09 | 0.0000 | 16.01 | 4.66 | 0.34, 0.43 | +7.28 | 128 | 42.16 | 0.0000 |
| 9 | 9 | 42.03 | 0.0000 | 15.89 | 4.64 | 0.38, 0.46 | +7.36 | 129 | 42.43 | 0.0000 |
| 10 | 10 | 42.98 | 0.0000 | 16.13 | 4.82 | 0.41, 0.52 | +5.40 | 130 | 42.14 | 0.0000 |
| 11 | 11 | 42.90 | 0.0000 | 16.02 | 4.67 | 0.39, 0.49 | +5.36 | 131 | 40.79 | 0.0000 |
| 12 | 12 | 41.90 | 0.0000 | 15.16 | 4.01 | 0.36, 0.47 | +5.83 | 132 | 42.69 | 0.0000 |
| 13 | 13 | 42.29 | 0.0000 | 15.65 | 4.68 | 0.37, 0.47 | +5.92 | 133 | 42.36 | 0.0000 |
| 14 | 14 | 41.05 | 0.0000 | 15.70 | 4.53 | 0.34, 0.44 | +7.85 | 134 | 42.08 | 0.0000 |
| 15 | 15 | 41.71 | 0.0000 | 15.90 | 4.63 | 0.37, 0.48 | +6.04 | 135 | 42.11 | 0.0000 |
| 16 | 16 | 42.33 | 0.0000 | 15.66 | 4.38 | 0.38, 0.49 | +5.32 | 136 | 42.55 | 0.0000 |
| 17 | 17 | 42.03 | 0.0000 | 16.05 | 4.69 | 0.36, 0.47 | +6.23 | 137 | 42.52 | 0.0000 |
| 18 | 18 | 41.59 | 0.0000 | 15.06 | 4.10 | 0.35, 0.46 | +6.05 | 138 | 42.22 | 0.0000 |
| 19 | 19 | 41.76 | 0.0000 | 16.10 | 4.73 | 0.35, 0.45 | +6.12 | 139 | 42.25 | 0.0000 |
| 20 | 20 | 42.20 | 0.0000 | 15.52 | 4.31 | 0.37, 0.48 | +5.99 | 140 | 41.26 | 0.0000 |
| 21 | 21 | 40.07 | 0.0000 | 15.92 | 4.61 | 0.31, 0.41 | +8.27 | 141 | 42.68 | 0.0000 |
| 22 | 22 | 43.01 | 0.0000 | 16.08 | 4.81 | 0.40, 0.52 | +4.67 | 142 | 42.36 | 0.0000 |
| 23 | 23 | 41.18 | 0.0000 | 15.44 | 4.28 | 0.34, 0.43 | +7.94 | 143 | 41.53 | 0.0000 |
| 24 | 24 | 42.25 | 0.0000 | 16.01 | 4.56 | 0.39, 0.48 | +5.54 | 144 | 41.98 | 0.0000 |
| 25 | 25 | 41.51 | 0.0000 | 15.82 | 4.80 | 0.34, 0.44 | +8.07 | 145 | 42.23 | 0.0000 |
| 26 | 26 | 42.60 | 0.0000 | 15.46 | 4.22 | 0.37, 0.49 | +5.84 | 146 | 42.70 | 0.0000 |
| 27 | 27 | 41.26 | 0.0000 | 15.91 | 4.60 | 0.33, 0.43 | +7.77 | 147 | 42.69 | 0.0000 |
| 28 | 28 | 41.93 | 0.0000 | 16.21 | 5.04 | 0.37, 0.47 | +7.28 | 148 | 42.19 | 0.0000 |
| 29 | 29 | 42.19 | 0.0000 | 15.38 | 4.46 | 0.36, 0.48 | +5.63 | 149 | 41.95 | 0.0000 |
| 30 | 30 | 41.67 | 0.0000 | 14.55 | 3.94 | 0.35, 0.46 | +6.47 | 150 | 42.72 | 0.0000 |

Every sample rises without a fall, MX1 closes before IB2's peak, and the step at MX1 is at least +4.7 dB. Mismatch moves S21 at maximum gain by 1.9 dB and the supply by 1.5 mA at tt_27, because MB1's branch passes through four mirrors before its 1:60 sink. Those rows are judged at the corners without mismatch, but the spread is large against the 12 dB limit at ff_125.

## Findings on the way

- MX1 and MY1 sit at VDS = 0, where BSIM4 picks drain and source by the sign of VDS, which follows rounding noise. With MX1 closed that moves S21 by about 0.008 dB. Between MY1's release and MX1's closing, at the 125 C corners, the kit's model gives the open MX1 very unequal drain and source charges (at tt_125 and VCTRL = 0.30 V, cdd 141 fF against css -21 fF), so the sign moves S21 by up to 1.4 dB, and with Y1 above OUT1 the curve falls at MY1's release, by up to 0.25 dB at ff_125. The bench's load port carries 1 uV, which puts Y1 below OUT1, and the deck tightens reltol, vntol and abstol, which also steadies the idle followers' sources. A real device at VDS = 0 is symmetric, but a top level that simulates the block without such a push can see the curve fall by more than a dB between MY1's release and MX1's closing.
- The inverters that drive ISO and ISOB set the isolation at 500 MHz. The first inverters (1 and 2 um) let the floor and the lowest S21 read 0.5 dB apart from a bench with ideal gate drives, and the 2 to 16 um inverters bring that to about 0.1 dB when both benches carry the microvolt on the load port.
- With one comparator driving both switches through a chain of inverters, MX1 and MY1 were both half on for one grid point while the comparator changed state, which tied RFOUT to VSS through them. The extracted run at ss_125 fell 0.64 dB there. The two comparators now open MY1 well before MX1 closes.
- The patch tests/faults/swapped_acc_outputs.patch, which exchanges MB2's and MB3's outputs, made the gain_ctrl bench fall 0.0 dB at tt_27 while MB1's path was switched in where MB3's branch falls. With the switch on MB2's rising step it falls 0.16, 0.04 and 0.27 dB at tt_27, ss_125 and ff_m40 ("Swapped outputs").
- MH0, the current source of VC's follower, leaves saturation at the top of the sweep once MF5 holds VC, by up to 85 mV at ss_125. The pairs that VC drives are fully switched there, so it changes no branch current.
