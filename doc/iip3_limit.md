# IIP3 limit at maximum gain

At maximum gain the two tones pass three stages on their way to RFOUT. The input pair (ML1 and ML2, with Rf) amplifies from RFIN to LNAOUT. The gate coupling divides LNAOUT onto MB1's gate (G1) through CG1, against the gate's own capacitance and RG1. The follower (MB1, its sink MS1, CD1 and the 50 ohm load with the ladders) takes G1 to RFOUT. Each stage makes its own third-order products, and what reaches RFOUT is their sum. This page splits the intercept of the two-tone short bench between the three stages at the hottest and coldest corners, and tries the knobs that move each share.

## How the split is made

`benches/studies/iip3_limit.py` renders the iip3 short bench of `baflin.short` unchanged, except that it also writes v(lnaout) and v(x2.g1) on the same 20 ps points as v(rfout). At every node it takes the complex amplitudes at 490, 500, 510 and 520 MHz over the bench's 100 ns window. A stage's own product is the product at its output less the product at its input carried through the stage. The stage's gain at the product frequency is extrapolated in a straight line from its gains at the two tones. Each own product is then turned into an intercept referred to the source, in dBm of available power, with the fundamental at the same node:

    P_k = P_tone + 10 log10(fundamental_k / own product_k)

If the products of the stages add in phase, the intercepts add as 1/A^2 = 1/A_pair^2 + G_pair^2/A_back^2 in amplitudes, or 10^(-P/10) = sum of 10^(-P_k/10). The "Cascade" column is this sum, and "Angle" is the angle between a stage's own product and the one it carries from before. An angle near 180 degrees would mean cancellation, and the cascade would then read lower than the total.

Note that the pair's share holds everything that acts on LNAOUT. That includes MB1's gate current through CG1, the idle followers' gates on CG2 to CG4, and Rf back to RFIN, so a nonlinear load on LNAOUT is counted in the pair. The follower's share holds the sink and the load as well as MB1.

The post-processing is held to hand results in tests/test_iip3_limit.py (a cubic behind known linear gains, a cubic carried through delays, two cubic stages with intercepts 6 dB apart in both orders, and two stages of opposite sign).

Two-tone runs take 20 to 25 minutes for both powers on this machine with other work beside them, so most variants were run at the lower power (-47 dBm) only. The study's `iip3low` bench is the same deck without its second run. At ss_m40 the full deck gave -15.65 dBm at -47 dBm and -15.77 dBm at -42 dBm (0.12 dB apart), so the -47 dBm figure is within 0.12 dB of the bench's own iip3_dbm there.

## Present design

| Corner | Pair (dBm) | Gate (dBm) | Follower (dBm) | Follower at its gate (V peak) | Total (dBm) | Cascade (dBm) | Angle gate, follower (deg) |
|---|---|---|---|---|---|---|---|
| ss_m40 | -12.3 | -4.0 | -12.8 | 1.10 | -15.8 | -15.9 | 11, 22 |
| ff_125 | -10.2 | +1.8 | -7.4 | 1.43 | -12.1 | -12.2 | 6, 29 |
| tt_125 | -10.8 | +0.9 | -8.9 | 1.37 | -12.9 | -13.1 | 17, 35 |

The ss_m40 row is the -42 dBm run of `python benches/studies/iip3_limit.py ss_m40 --benches iip3 -j 1 --out build/study_iip3_limit/present_full.json` (its lower intercept). The ff_125 and tt_125 rows are at -47 dBm only. They come from the first run of `python benches/studies/iip3_limit.py ss_m40 ff_125 tt_125 --benches iip3,sparam,noise -j 3 --out build/study_iip3_limit/present.json`, which the kit's 15-minute guard stopped during the second run. Its -47 dBm waves were read with the study's own functions (`read_columns`, `phasors`, `split`), and at ss_m40 they are identical to those of the full run.

| Corner | IIP3 (dBm) | S21 (dB) | NF (dB) | S11 worst (dB) | LNAOUT (V) | Level (V) | Sink margin (V) | Follower margin (V) |
|---|---|---|---|---|---|---|---|---|
| ss_m40 | -15.77 | 18.51 | 2.23 | -12.5 | 0.36 | 0.555 | 0.37 | 0.64 |
| ff_125 | -12.11 (-47 dBm) | 13.96 | 4.17 | -9.5 | 0.58 | 0.554 | 0.52 | 0.37 |
| tt_125 | -12.91 (-47 dBm) | 15.07 | 4.20 | -11.0 | 0.54 | 0.554 | 0.47 | 0.41 |

S21, NF and S11 come from `python benches/studies/iip3_limit.py ss_m40 ff_125 tt_125 --variants present,iref=16,cg1=1 --benches sparam,noise -j 1 --out build/study_iip3_limit/small_signal.json`, and the DC columns from the same script with `--variants present,level=12,level=14 --benches dc`.

With the committed sizing ss_m40 gives -15.77 dBm, 1.7 dB below the -14.1 dBm that the MB1 sweep gave before the last sizing change. The same change lowered the follower's gate level to 0.555 V, which leaves MS1 0.37 V above its vdsat at ss_m40.

## Which stage limits

At ss_m40 the pair and the follower are equal partners, each near -12.5 dBm, and the gate coupling adds about 0.4 dB. The follower there has its lowest intercept at its own gate (1.10 V peak) and 17.6 dB of gain in front of it. At the two 125 C corners the pair limits. Its own intercept rises by about 2 dB, while the follower's rises by 4 to 5 dB, because the gain in front of it falls by 2 to 3 dB and its sink has more headroom.

The split explains why more MB1 instances stopped helping beyond six. Beyond that point the follower's intercept at its gate is set by the sink's headroom rather than by MB1's gm, and the pair's own -12.3 dBm sets a ceiling of about -12.7 dBm even with an ideal follower.

The cascade reproduces the measured total within 0.21 dB in every run of this page but one. With 14 uA into IBIAS at ff_125 the stages' products are 64 and 65 degrees apart, and the cascade reads 0.77 dB below the total. No run came near 90 degrees, so none showed cancellation.

## Variants

Each variant changes one bench value or one cell size and leaves the committed sizing as it is. iref is the current into lna_core's IREF (20 uA now), level the current into IBIAS (10 uA now, 1 uA moves the gate level by 55 mV), and cg1 the gate capacitor in pF (two units, 15.66 um square for 1 pF).

| Corner | Variant | Pair (dBm) | Gate (dBm) | Follower (dBm) | Follower at its gate (V) | IIP3 at -47 dBm (dBm) | S21 (dB) | NF (dB) | S11 worst (dB) |
|---|---|---|---|---|---|---|---|---|---|
| ss_m40 | present | -12.4 | -3.8 | -12.5 | 1.14 | -15.65 | 18.51 | 2.23 | -12.5 |
| ss_m40 | iref=16 | -11.7 | -3.6 | -11.6 | 1.20 | -14.91 | 18.04 | 2.39 | -11.5 |
| ss_m40 | iref=12 | -11.9 | -3.4 | -9.5 | 1.39 | -14.19 | 17.25 | 2.63 | -10.0 |
| ss_m40 | cg1=1 | -12.2 | -4.7 | -11.4 | 1.14 | -15.09 | 17.38 | 2.27 | -12.8 |
| ss_m40 | level=12 | -12.3 | -2.3 | -11.3 | 1.31 | -14.90 | 18.37 | 2.24 | -12.4 |
| ss_m40 | level=14 | -12.3 | -0.9 | -10.2 | 1.48 | -14.37 | 18.24 | 2.25 | -12.4 |
| ff_125 | present | -10.2 | +1.8 | -7.4 | 1.43 | -12.11 | 13.96 | 4.17 | -9.5 |
| ff_125 | iref=16 | -10.1 | +1.5 | -6.8 | 1.48 | -11.87 | 13.67 | 4.37 | -9.2 |
| ff_125 | cg1=1 | | | | | not run | 12.63 | 4.33 | -9.6 |
| ff_125 | iref=12 | | | | | not run | 13.23 | 4.65 | -8.8 |
| ff_125 | level=12 | | | | | not run | 13.89 | 4.18 | -9.4 |
| ff_125 | level=14 | -13.2 | -0.9 | -11.3 | 0.89 | -14.74 | 13.74 | 4.19 | -9.3 |
| tt_125 | present | -10.8 | +0.9 | -8.9 | 1.37 | -12.91 | 15.07 | 4.20 | -11.0 |
| tt_125 | iref=16 | | | | | not run | 14.62 | 4.43 | -10.3 |
| tt_125 | cg1=1 | | | | | not run | 13.82 | 4.31 | -11.3 |
| tt_125 | iref=12 | | | | | not run | 13.91 | 4.77 | -9.4 |
| tt_125 | level=12 | | | | | not run | 14.98 | 4.20 | -10.8 |
| tt_125 | level=14 | | | | | not run | 14.81 | 4.22 | -10.6 |

The two-tone columns come from `python benches/studies/iip3_limit.py CORNER --variants VARIANT --benches iip3low -j 2 --out build/study_iip3_limit/FILE.json` with the corners and variants of each row (the first batch, iref=16 and cg1=1 at ss_m40, was post-processed again with `--reread` after a fix of the log reader). The small-signal columns come from the same script with `--benches sparam,noise`. The -47 dBm intercepts of the present design are those of the first run above.

A lower pair current raises LNAOUT and gives the pair about 0.6 dB at ss_m40, but its own intercept stops there, -11.7 dBm at 16 uA and -11.9 dBm at 12 uA. Most of what 12 uA gains comes from the follower, which sees 1.3 dB less gain in front of it. At 125 C, 16 uA costs 0.20 to 0.23 dB of NF, twice what the NF row can give.

A smaller CG1 works as intended on the follower, whose share rises by the 1.1 dB of extra division, but the pair stays where it is and the total gains only 0.56 dB. It costs 1.1 to 1.3 dB of S21 at every corner, which takes ff_125 to 12.63 dB, below the 13 dB aim, and 0.11 to 0.16 dB of NF at 125 C. The 1.5 pF capacitor was not run. By the same division it would give about a third of these figures.

A higher gate level gives MS1 the headroom that the last sizing change took away. With 12 uA into IBIAS the sink margin at ss_m40 grows from 0.37 to 0.47 V, the follower's own intercept at its gate from 1.14 to 1.31 V, and the total from -15.65 to -14.90 dBm. With 14 uA (0.78 V, about the level before the last sizing change) ss_m40 reaches -14.37 dBm. At ff_125 the same level leaves MB1 only 0.17 V above its vdsat, its own intercept at its gate falls from 1.43 to 0.89 V, and the total falls from -12.11 to -14.74 dBm. The pair's share falls there too (-13.2 dBm), because MB1 near triode loads LNAOUT through CG1 with a nonlinear gate. The level costs at most 0.27 dB of S21 and 0.02 dB of NF at the three corners, and 2 to 4 uA more from VDD.

## Recommendation

No single knob meets -14 dBm at ss_m40 within the NF and S21 rules. The cold corner wants the follower's gate level high, for the sink's headroom, and the hot corners want it low, for MB1's own. So we recommend a gate level that falls with temperature, about 0.78 V at -40 C and about 0.55 V at 125 C, in place of today's fixed 0.555 V. At ss_m40 that is the level=14 row (-14.37 dBm at -47 dBm, S21 18.24 dB, NF 2.25 dB), and at 125 C it is the present design. It costs up to 0.27 dB of S21 at the cold corners, none at 125 C, and no NF. RL's own coefficient on silicon already moves the level this way (+17 % at -40 C and -22 % at 125 C, see the Signal path at maximum gain page, "Things to know"), which ngspice does not model, so part of it may be there already. The level can also come from a reference current that falls with temperature.

That alone leaves ss_m40 about 0.4 dB short. The rest has to come from the pair, whose own intercept stays near -12 dBm at ss_m40 at any current from 12 to 20 uA. A pair current that is lower only at -40 C, such as the PTAT bias of the Pair bias page, takes 0.5 to 1.3 dB of gain out of the front of the follower. The cascade of the measured shares then predicts -14.0 dBm with 16 uA at ss_m40 and -13.8 dBm with 12 uA. These combinations were not run, and they sit on the limit. A pair current lowered at every corner is not an option, because 16 uA already costs 0.20 to 0.23 dB of NF at 125 C. Nor is a smaller CG1, which costs 1.3 dB of S21 at ff_125 for 0.56 dB of intercept.

A margin beyond the limit needs a more linear pair at ss_m40, or less gain there, which is the S21 spread of the Signal path at maximum gain page.

## What was not run

- The -42 dBm run of every variant and of the present design at ff_125 and tt_125. Their intercepts are at -47 dBm, which at ss_m40 reads 0.12 dB above the bench's iip3_dbm.
- The two-tone runs of iref=16 and level=14 at tt_125, of cg1=1, iref=12 and level=12 at the hot corners, and CG1 of 1.5 pF and IREF of 18 uA at any corner.
- A level that falls with temperature, and any combination of the knobs. The figures for them above are predictions of the cascade.
- The four corners tt_27, tt_m40, ss_125 and ff_m40.
- The crossings, mismatch and the follower's cells laid out. The followers, the level and the sink are schematics, and IREF, IBIAS and IB1 are ideal sources.
