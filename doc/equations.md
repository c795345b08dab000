# Hand equations

The sizing tool starts from hand equations of the three parts of the signal path: the input pair with its match, the followers, and the R-2R ladders. baflin/equations.py derives each one by nodal analysis in sympy and turns it into a numpy function, so that the tool and the tests use the same algebra. The device values come from a compact EKV model fitted to the kit (baflin/ekv.py), and every kind of prediction is held to ngspice on the cases in tests/cases.

All figures on this page are at tt and 27 C at 500 MHz, on schematics with the kit's models, unless a row says otherwise. Each section names the command that made its figures. The commands run from the repository's root in the project's venv (`.venv/bin/python`).

## Device values

Every small-signal value comes from one EKV model per device type and length. The drain current fixes the inversion coefficient IC = ID / Ispec, and from it:

| Value | Form |
|---|---|
| gm | ID / (n UT) (sqrt((lc IC + 1)^2 + 4 IC) - 1) / (IC (lc (lc IC + 1) + 2)), with velocity saturation lc |
| gmb | a fitted ratio gmb/gm, taken at zero source-bulk bias |
| gds | ID / VA, with VA fitted at VDS = VDD / 2 |
| Cgs | Cox W L q (2q + 3) / (3 (q + 1)^2) + Cov W, where IC = q^2 + q |
| Cgd | Cov W |
| Junction | Cj W |

The third-order terms that the linearity estimate needs come from the same gm(ID) law, because dID/dVGS = gm. The slope n is taken from the peak of gm/ID in weak inversion. In these devices it is not the body-effect factor, so gmb has a ratio of its own (0.11 for the native follower against n - 1 = 0.51). With n - 1 in its place, the follower's gain came out 1.7 dB low against ngspice.

`python -m baflin.ekv_fit` (or `make ekv`) sweeps the five device types of the design at the seven corners, one ngspice process a corner, and writes baflin/data/ekv.json. Each corner's deck also checks by an AC measurement that ngspice's BSIM4 cgs is the intrinsic term without overlap, so the fit reads the overlap from cgso apart.

| Device | n | Ispec per square | lc | VA | gmb/gm | Largest gm error, IC 0.1 to 30, seven corners |
|---|---|---|---|---|---|---|
| nfet_01v8_lvt, L = 0.15 um | 1.55 | 4.24 uA | 1.28 | 2.45 V | 0.11 | 8.7 % (ss, -40 C) |
| pfet_01v8_lvt, L = 0.35 um | 1.41 | 0.142 uA | 0 | 1.37 V | 0.17 | 43 % (ff, -40 C) |
| nfet_03v3_nvt, L = 0.5 um | 1.51 | 2.20 uA | 0.50 | 2.53 V | 0.11 | 100 % (ff, 125 C) |
| nfet_01v8_lvt, L = 0.5 um | 1.36 | 1.06 uA | 0.21 | 6.42 V | 0.17 | 19 % (ss, -40 C) |
| pfet_01v8, L = 0.5 um | 1.27 | 0.120 uA | 0 | 8.13 V | 0.26 | 73 % (tt, -40 C) |

The input device fits well. The two pfets and the native device do not, because one n cannot follow them from weak into strong inversion. The native device's gm flattens and then falls at high inversion, and pfet_01v8 has a flat step in gm/ID, and the largest errors sit there. The rms errors are 40 to 50 % of the largest. At the biases of the cases below, gm is 3 to 11 % off.

### The idle follower

A follower with no sink current is not an ordinary operating point. Its source floats up to the drain at VDD, so it sits at VDS = 0 with its gate at the 0.8 V bias. BSIM4's charges are not reciprocal there. The gate drives the source through cgso - csg (35.4 fF for 100 um), while the source acts back on the gate through cgso - cgs (22.7 fF). So the fit characterises that state apart (the `idle` entry of the native device), with the forward value as Cgs. An AC measurement in every corner's deck matches it (35.40 fF against 35.40 fF at tt and 27 C). With the overlap alone (27.7 fF), the minimum gain came out 1.75 dB low.

## Input impedance

The pair is one device between the gate node and LNAOUT, with gm = gm1 + gm2 and Cgd = Cgd1 + Cgd2. Ct is Cgs plus Cn, LNAOUT is loaded by GL (ro of both devices) and CL (the followers' gates and the drain junctions), and Rf in series with its DC block Cf returns LNAOUT to the gate. Solving the two nodes gives the full form, which can be written to show the Miller path:

    Yin = jw Ct + Yb (gm + YL) / (YL + Yb),   Yb = jw Cgd + 1 / (Rf + 1 / (jw Cf)),   YL = GL + jw CL

Without Rf and with a resistive load R this becomes

    Zin = (1 + jw Cgd R) / (jw (Ct + Cgd (1 + gm R)) - w^2 Ct Cgd R)

and as R grows it tends to the simplified form Zin = 1 / (gm + jw Ct).

### The paper's equations (1) and (2)

The tests in tests/test_equations.py compare the printed forms with the derivation symbolically.

- Equation (1) is exactly the derivation with Cgd replaced by -Cgd. The Miller term enters with the wrong sign, and the numerator's imaginary part flips with it. Its limit for large R is still right. At gm = 20 mS, Ct = 1.2 pF, Cgd = 60 fF and R = 2 kOhm, the derivation gives 21.7 - j89.7 ohm and equation (1) gives 164.7 + j193.5 ohm.
- Equation (2) has a stray minus sign in front of 1 / (jw Ct + gm). Its expansion into real and imaginary parts is right and equals the simplified form, 48.3 - j9.1 ohm at the same point.

The sign matters only where the Miller path sets the gate's real part. On the committed lna_core the real part comes from Rf and 2.9 pF of Cn, and the printed sign moves Re[Zin] by 5 %, which the 30 % tolerance cannot see. That test stays in as a listed miss. On the case `miller_pair` (Rf near 0.7 MOhm, 55 fF of Cn), the printed sign makes Re[Zin] negative, and the test catches it.

### The full cell

For predictions, baflin/equations.py solves lna_core as drawn, node by node. ML2's gate is reached through Cc and fed from LNAOUT by RB2, RB1 goes to AC ground through the mirror's 1/gm, and the switched Cn steps go through their switches' on-resistance or their off capacitance. The optional extraction estimates are a capacitance at RFIN and a resistance in series with ML1's gate. A test holds this solver to the two-node form when Cc is stiff and the bias resistors are open.

## The match

The board side is the bench's: 50 ohm, a 100 nF DC block, Lg with w L / 40 at 500 MHz in series, the 1 nH bond wire with 0.1 ohm, and 100 fF at the pad. baflin/match.py picks Lg from the E12 series (10 to 100 nH), Rf from 500 ohm to 20 kOhm, and the three Cn settings. For each pair of Lg and Rf it covers 470 to 880 MHz greedily: the low setting takes the Cn whose passing run starts at 470 MHz and reaches highest, and each next setting starts where the last one stopped. Of the covers that hold S11 at a target, the one with the most gain from the source EMF to LNAOUT at 500 MHz wins. The target is -13 dB, which keeps about 3 dB for the corners, the crossings and the extraction, as the extracted lna_core needed.

The pair's current is held at the committed 1.6 mA (IREF times the 1:80 mirror) while ML1's finger count varies, so gm and Cgs move together. Made by `python -m baflin.match tests/cases/lna_core.json --fingers 8 12 16 20 24 32 48 64 96`:

| ML1 fingers (2.5 um) | gm of the pair | Cgs of the pair | Lg | Rf | CN0 / CN1 / CN2 | Worst S11 | EMF to gate | EMF to LNAOUT |
|---|---|---|---|---|---|---|---|---|
| 8 | 14.9 mS | 170 fF | 22 nH | 1.26 kOhm | 1.46 / 0.81 / 1.04 pF | -13.2 dB | 1.03 | 13.5 dB |
| 16 | 20.0 mS | 182 fF | 22 nH | 1.51 kOhm | 1.25 / 0.53 / 1.08 pF | -13.1 dB | 0.98 | 16.2 dB |
| 32 | 26.1 mS | 203 fF | 22 nH | 2.19 kOhm | 1.23 / 0.58 / 1.12 pF | -13.2 dB | 1.00 | 19.4 dB |
| 48 | 29.7 mS | 220 fF | 22 nH | 2.63 kOhm | 1.14 / 0.56 / 1.12 pF | -13.2 dB | 1.00 | 20.7 dB |
| 64 | 32.1 mS | 235 fF | 22 nH | 3.16 kOhm | 1.02 / 0.58 / 1.16 pF | -13.2 dB | 1.01 | 21.6 dB |
| 96 | 35.3 mS | 262 fF | 18 nH | 2.63 kOhm | 1.31 / 0.00 / 1.27 pF | -13.1 dB | 0.88 | 20.8 dB |

Lg of 22 nH is the value that the extracted lna_core reached by hand. The gate gets no passive gain at this band width (0.98 to 1.03 from the EMF), as the extracted cell showed (0.94), so the gain comes from gm into LNAOUT and from the larger Rf that more gm allows. The gain rises with ML1's width up to about 64 fingers at a fixed current, because Cgs stays small beside the 1 to 1.5 pF of Cn. At 96 fingers the cover loses its middle step. Adding the extraction estimates (115 fF at RFIN from the lna_core page, and the architecture's 64 ohm to ML1's gates, `--c-rfin 115e-15 --r-gate 64`) changes these gains by less than 0.1 dB up to 32 fingers and by 0.13 and 0.26 dB at 48 and 64 fingers. At 96 fingers the cover then keeps its middle step (21.6 dB). The noise figure, the gate resistance of wider fingers and the area are not in this search, so it ranks the pair by gain alone.

S11 and Re[Zin] at the spot frequencies, for 16 fingers (the committed width) at its best Lg and Rf:

| MHz | Low setting S11 | Re[Zin] | Mid setting S11 | Re[Zin] | High setting S11 | Re[Zin] |
|---|---|---|---|---|---|---|
| 470 | -13.1 dB | 60.6 ohm | -7.7 dB | 112.0 ohm | -6.1 dB | 149.9 ohm |
| 550 | -22.1 dB | 46.9 ohm | -9.4 dB | 95.8 ohm | -6.6 dB | 139.4 ohm |
| 630 | -13.5 dB | 36.0 ohm | -12.8 dB | 79.5 ohm | -7.6 dB | 125.0 ohm |
| 700 | -7.7 dB | 28.7 ohm | -19.1 dB | 66.2 ohm | -9.0 dB | 110.5 ohm |
| 760 | -4.9 dB | 23.7 ohm | -20.3 dB | 56.2 ohm | -10.8 dB | 97.7 ohm |
| 800 | -3.7 dB | 20.9 ohm | -14.8 dB | 50.2 ohm | -12.5 dB | 89.3 ohm |
| 880 | -2.1 dB | 16.4 ohm | -8.1 dB | 40.1 ohm | -15.4 dB | 73.7 ohm |

Re[Zin] is the real part into the cell's RFIN, Cn included. It falls with frequency in every setting.

## Followers and ladders

Each follower is a native device whose gate is coupled from LNAOUT through Cg and biased through Rb, with its drain at VDD and its bulk in the substrate. Seen from its source it is a Thevenin source:

    vs / vg = (gm + jw Cgs) / (gm + gmb + gds + Ysink + jw (Cgs + Cj))

for a stiff gate drive, and the full form keeps Cg and Rb. An R-2R section is a shunt leg of 2R at its input node followed by the series R, so a ladder's chain matrix is the product of [[1, R], [1/(2R), 1 + 1/2]] over its sections. Each path (follower, DC block, ladder) becomes a Norton source at RFOUT, and the four paths and the 50 ohm load add there. An idle follower keeps its feedthrough through Cgs and its DC block. Where an ACC switch grounds its gate, the tool keeps its output impedance and drops its drive.

The sizes are those of the review estimate (case `followers_max_gain`): MB1 as four 100/0.5 um instances at a 3 mA sink, each other follower one instance, gates coupled through 2 pF and biased at 0.8 V through 100 kOhm, a 12 pF DC block for MB1 and 4 pF for the ladders. Made by `python -m baflin.hand`.

| R | MB1 path | S21 that the ladders cost | MB2, MB3, MB4 paths below MB1, idle gates grounded | The same with the idle feedthrough | RFOUT, MB1 on | RFOUT, MB2 to MB4 on |
|---|---|---|---|---|---|---|
| 75 ohm | -9.4 dB | 3.1 dB | 16.5, 28.5, 40.5 dB | 15.6, 24.4, 28.5 dB | 24 ohm | 50 to 52 ohm |
| 150 ohm | -8.0 dB | 1.7 dB | 18.5, 30.6, 42.6 dB | 17.4, 25.4, 28.1 dB | 30 ohm | 97 to 103 ohm |
| 300 ohm | -7.2 dB | 0.9 dB | 21.9, 34.2, 46.3 dB | 20.5, 26.6, 27.9 dB | 35 ohm | 191 to 206 ohm |
| 600 ohm | -6.8 dB | 0.4 dB | 26.5, 38.9, 51.0 dB | 23.9, 27.3, 27.6 dB | 37 ohm | 374 to 406 ohm |

Each pair of sections adds about 12 dB, not the nominal 10 dB, so the three paths sit 18.5, 30.6 and 42.6 dB below MB1 at R = 150 ohm. The first step is larger again because MB2 is one instance against MB1's four. With the idle followers' gates coupled, the feedthrough of MB1's four idle instances sets the floor near 28 dB below the top, whatever R is. That is the gain range before any switch, in line with finding 12 of the design review (29.3 to 32.5 dB there, with other follower sizes).

### The paper's claims

- "With MB1 off, R = 150 ohm keeps the output near 50 ohm." It does not hold for these ladders. With MB1 off, RFOUT sees the three ladders in parallel, each near 2R from its output end, so about 100 ohm (97 to 103 ohm, S22 of -9.2 to -9.8 dB). The claim holds at R = 75 ohm (50 to 52 ohm), where the ladders cost 3.1 dB of S21.
- "1/gm of MB1 near 50 ohm at full control matches the output at every setting." It holds only at full gain. One 100 um instance at 3 mA has 1/gm of 64 ohm, and RFOUT is then 40 ohm (S22 of -14.7 dB at R = 150 ohm). At every other setting MB1 is off and the ladders alone set RFOUT, as above. Four instances (1/gm of 29 ohm) give 2.6 dB more S21 and S22 of -8.6 dB at full gain.

So at R = 150 ohm S22 misses -10 dB by 0.2 to 0.8 dB at every setting below the MB2 to MB1 handover, and R only trades S22 against S21. S22 is a stretch row, and S21 comes first.

### Fault shifts

Opening a shunt leg of the -30 dB ladder raises the minimum gain. Legs are numbered from 0 at the ladder's input. Made by `python -m baflin.hand`:

| R | Idle gates | Range | Rise of the minimum gain, legs 0 to 5 | Leg that moves most |
|---|---|---|---|---|
| 150 ohm | coupled | 28.2 dB | -0.07, 0.29, 0.41, 0.45, 0.49, 0.62 dB | 5 (range falls 0.44 dB) |
| 150 ohm | grounded | 42.6 dB | 1.67, 3.04, 3.39, 3.45, 3.34, 2.83 dB | 3 (3.43 dB) |
| 300 ohm | coupled | 27.9 dB | -0.07, 0.10, 0.17, 0.19, 0.22, 0.32 dB | 5 (0.22 dB) |
| 300 ohm | grounded | 46.3 dB | 0.86, 2.78, 3.32, 3.42, 3.30, 2.69 dB | 3 (3.41 dB) |

While the idle followers' feedthrough sets the minimum gain, no open leg moves the range by more than half a dB, so the fault open_2r_leg_gain_range can only be caught by a design whose idle gates are grounded. There, leg 3 moves it most.

## Linearity

The follower is the linearity limit. Its current depends on u = vg - n vs alone, with n = 1 + gmb/gm, and vs is the load times the current. A third-order series in u, reversed, gives the intercept. The load is not a resistor, though. The 12 pF DC block is 26 ohm at 500 MHz, 13 ohm at 1 GHz and 1.3 kOhm at 10 MHz, and the second-order products at the tones' difference and sum come back through it. So the intercept is taken from the Volterra kernels with the load at the tones, at 10 MHz and at 1 GHz:

    H1(w) = 1 / (1 + n a1 Z(w))
    H2(w1, w2) = -n a2 Z(w1 + w2) H1(w1 + w2) H1(w1) H1(w2)
    H3 = -n Z H1 (a3 H1 H1 H1 + 2 a2 <H1 H2>)

A test holds this to the resistive form when the three loads are equal. With the load at 500 MHz alone the estimate was 2.1 dB high against a two-tone run, and with the three loads it is 0.2 dB high.

The pair's own third-order term comes from the same EKV series for ML1 and ML2, with ML2 driven through the Cc divider. Its odd terms add to ML1's. Both are referred to the source EMF through the match, and they add as intercepts in phase. The sink also sets the largest downward swing at MB1's source, its current times the load, which is reported beside the intercept.

Made by `python -m baflin.hand` with the committed lna_core (schematic, low setting) and the back end above at R = 300 ohm, at maximum gain. The pair's current here is IREF times the mirror ratio at every corner. The extracted cell runs 1.50 to 1.91 mA, so the corners' spread is not yet the real one.

| Corner | S21 | IIP3 | IIP3 of the pair alone | IIP3 of the follower alone | Input where the sink clips | Supply with 0.4 mA for the ACC |
|---|---|---|---|---|---|---|
| tt, 27 C | 17.3 dB | -12.7 dBm | -0.2 dBm | -12.4 dBm | -25.7 dBm | 5.02 mA |
| tt, -40 C | 19.0 dB | -13.6 dBm | -1.3 dBm | -13.4 dBm | -27.4 dBm | 5.02 mA |
| tt, 125 C | 14.4 dB | -10.5 dBm | 1.3 dBm | -10.2 dBm | -22.7 dBm | 5.02 mA |
| ss, -40 C | 19.1 dB | -13.6 dBm | -0.6 dBm | -13.4 dBm | -27.5 dBm | 5.02 mA |
| ss, 125 C | 14.5 dB | -10.5 dBm | 1.8 dBm | -10.3 dBm | -22.9 dBm | 5.02 mA |
| ff, -40 C | 18.7 dB | -13.5 dBm | -2.0 dBm | -13.2 dBm | -27.1 dBm | 5.02 mA |
| ff, 125 C | 14.2 dB | -10.4 dBm | 1.0 dBm | -10.0 dBm | -22.5 dBm | 5.02 mA |

S21 is lowest at ff and 125 C and highest at ss and -40 C, and IIP3 falls by about two thirds of the rise in S21 (3.2 dB against 4.9 dB). The same command trades MB1's instances, its sink and R over the seven corners. Some rows:

| MB1 | Sink | R | Lowest S21 (ff, 125 C) | Highest S21 (ss, -40 C) | IIP3 there | Supply |
|---|---|---|---|---|---|---|
| 2 x 100 um | 3.0 mA | 300 ohm | 13.6 dB | 18.6 dB | -13.0 dBm | 5.02 mA |
| 4 x 100 um | 2.4 mA | 300 ohm | 13.7 dB | 18.8 dB | -15.6 dBm | 4.42 mA |
| 4 x 100 um | 3.0 mA | 150 ohm | 13.3 dB | 18.3 dB | -14.6 dBm | 5.02 mA |
| 4 x 100 um | 3.0 mA | 300 ohm | 14.2 dB | 19.1 dB | -13.6 dBm | 5.02 mA |
| 4 x 100 um | 3.6 mA | 300 ohm | 14.5 dB | 19.3 dB | -11.9 dBm | 5.62 mA |

These are schematic figures. The extracted lna_core loses about 2.6 dB of gain to its wiring, so S21 after extraction sits lower and IIP3 higher by about as much.

## Against ngspice

Each case in tests/cases holds sizes and a bench. `python -m baflin.acceptance` runs it in ngspice with the kit's models at the case's corner (tt and 27 C unless it names another) and compares the hand prediction at one point, 500 MHz. The tolerances are the architecture's acceptance figures: 30 % for gm and real parts of impedances, 2 dB for gains and S11, and 2 dB for the intercept. tests/test_acceptance.py runs the same comparison, and a case that misses stays in as a listed miss with its reason.

| Case | What it is |
|---|---|
| lna_core | lna_core as committed while MR was a one-finger diode on IREF (sixteen ML1 fingers), in the low setting, with the lna_core_look bench; its cell description is kept in tests/cases/cells |
| trial_pair | The architecture's schematic trial pair: ML1 as eight 5 um fingers at 2.4 mA, Rf near 5 kOhm, Lg of 47 nH, 1.5 pF of Cn, high setting |
| miller_pair | lna_core with Rf near 0.7 MOhm and 55 fF of Cn, so that the Miller path sets the real part |
| biased_pair, biased_pair_cold | lna_core with its pair bias at an earlier sizing (Rf 1.41/2.0 um, about 0.45 kOhm as res_high_po), at tt_27 and at ss_m40 |
| sized_bias, sized_bias_cold | lna_core of the committed sizing with its pair bias, at tt_27 and at ss_m40, where the hand reference is furthest from ngspice |
| followers_max_gain | The back end above at maximum gain, with two tones of 50 and 28 mV at LNAOUT |
| followers_two_instances | The same with MB1 as two instances at the same 3 mA sink |
| followers_min_gain | The same at minimum gain: MB4 on, MB1 to MB3 idle |
| followers_min_gain_grounded | The same with the idle gates grounded |
| followers_min_gain_open_leg | The same with leg 3 of the -30 dB ladder open |

Made by `make acceptance` (`python -m baflin.acceptance`) on the committed design of the pair bias. The biased and sized cases run at the corner they name, the others at tt and 27 C.

| Case | Quantity | Hand | ngspice | Error | Result |
|---|---|---|---|---|---|
| biased_pair | gm of ML1 | 23.2 mS | 22.6 mS | 3 % | within |
| biased_pair | gm of ML2 | 5.72 mS | 6.1 mS | 6 % | within |
| biased_pair | Re[Zin] at RFIN | 63.8 ohm | 57.6 ohm | 11 % | within |
| biased_pair | S11 | -9.53 dB | -11.83 dB | 2.30 dB | listed miss |
| biased_pair | EMF to LNAOUT | 13.75 dB | 12.70 dB | 1.05 dB | within |
| biased_pair_cold | gm of ML1 | 19.5 mS | 19.6 mS | 0 % | within |
| biased_pair_cold | gm of ML2 | 5.32 mS | 6.03 mS | 12 % | within |
| biased_pair_cold | Re[Zin] at RFIN | 70.1 ohm | 62.5 ohm | 12 % | within |
| biased_pair_cold | S11 | -9.55 dB | -11.00 dB | 1.45 dB | within |
| biased_pair_cold | EMF to LNAOUT | 13.49 dB | 12.77 dB | 0.72 dB | within |
| followers_max_gain | gm of the follower on | 34 mS | 35.6 mS | 5 % | within |
| followers_max_gain | Re[Z] at RFOUT | 27.8 ohm | 26.4 ohm | 5 % | within |
| followers_max_gain | EMF to LNAOUT | -7.17 dB | -7.43 dB | 0.25 dB | within |
| followers_max_gain | IIP3 at LNAOUT | 2.12 dBV | 1.90 dBV | 0.22 dB | within |
| followers_min_gain | gm of the follower on | 15.7 mS | 15 mS | 5 % | within |
| followers_min_gain | Re[Z] at RFOUT | 205 ohm | 206 ohm | 0 % | within |
| followers_min_gain | EMF to LNAOUT | -35.05 dB | -34.92 dB | 0.13 dB | within |
| followers_min_gain_grounded | gm of the follower on | 15.7 mS | 15 mS | 5 % | within |
| followers_min_gain_grounded | Re[Z] at RFOUT | 205 ohm | 206 ohm | 0 % | within |
| followers_min_gain_grounded | EMF to LNAOUT | -53.44 dB | -53.59 dB | 0.15 dB | within |
| followers_min_gain_open_leg | gm of the follower on | 15.7 mS | 15 mS | 5 % | within |
| followers_min_gain_open_leg | Re[Z] at RFOUT | 206 ohm | 207 ohm | 0 % | within |
| followers_min_gain_open_leg | EMF to LNAOUT | -50.02 dB | -50.17 dB | 0.14 dB | within |
| followers_two_instances | gm of the follower on | 24.1 mS | 25.7 mS | 6 % | within |
| followers_two_instances | Re[Z] at RFOUT | 34.4 ohm | 32.7 ohm | 5 % | within |
| followers_two_instances | EMF to LNAOUT | -7.95 dB | -7.90 dB | 0.06 dB | within |
| followers_two_instances | IIP3 at LNAOUT | 3.00 dBV | 0.92 dBV | 2.08 dB | listed miss |
| lna_core | gm of ML1 | 13.5 mS | 14 mS | 3 % | within |
| lna_core | gm of ML2 | 6.46 mS | 7.23 mS | 11 % | within |
| lna_core | Re[Zin] at RFIN | 36.5 ohm | 39 ohm | 6 % | within |
| lna_core | S11 | -9.38 dB | -11.29 dB | 1.92 dB | within |
| lna_core | EMF to LNAOUT | 18.70 dB | 18.07 dB | 0.63 dB | within |
| miller_pair | gm of ML1 | 13.5 mS | 14 mS | 3 % | within |
| miller_pair | gm of ML2 | 6.46 mS | 7.23 mS | 11 % | within |
| miller_pair | Re[Zin] at RFIN | 267 ohm | 184 ohm | 45 % | listed miss |
| miller_pair | S11 | -0.35 dB | -0.33 dB | 0.02 dB | within |
| miller_pair | EMF to LNAOUT | 19.35 dB | 19.23 dB | 0.11 dB | within |
| sized_bias | gm of ML1 | 23.7 mS | 22.5 mS | 5 % | within |
| sized_bias | gm of ML2 | 5.8 mS | 6.07 mS | 4 % | within |
| sized_bias | Re[Zin] at RFIN | 58.8 ohm | 45.4 ohm | 29.5 % | within |
| sized_bias | S11 | -20.69 dB | -21.45 dB | 0.76 dB | within |
| sized_bias | EMF to LNAOUT | 20.07 dB | 18.33 dB | 1.74 dB | within |
| sized_bias_cold | gm of ML1 | 19.6 mS | 19.4 mS | 1 % | within |
| sized_bias_cold | gm of ML2 | 5.33 mS | 5.99 mS | 11 % | within |
| sized_bias_cold | Re[Zin] at RFIN | 66.4 ohm | 53.1 ohm | 25 % | within |
| sized_bias_cold | S11 | -15.47 dB | -21.98 dB | 6.51 dB | listed miss |
| sized_bias_cold | EMF to LNAOUT | 19.94 dB | 18.77 dB | 1.17 dB | within |
| trial_pair | gm of ML1 | 15.5 mS | 14.7 mS | 5 % | within |
| trial_pair | gm of ML2 | 8.04 mS | 8.81 mS | 9 % | within |
| trial_pair | Re[Zin] at RFIN | 58.3 ohm | 51.5 ohm | 13 % | within |
| trial_pair | S11 | -15.36 dB | -17.82 dB | 2.46 dB | listed miss |
| trial_pair | EMF to LNAOUT | 21.28 dB | 21.01 dB | 0.27 dB | within |

The two grounded cases also hold the fault shift: leg 3 raises the minimum gain by 3.42 dB by hand and 3.42 dB in ngspice. The two-tone runs agree with each other within 1 dB, and IM3 grows as the cube of the tone from 5 to 100 mV, so they are in the third-order region.

Five misses are listed. Two are explained here; the others carry their reasons in the cases (followers_two_instances, biased_pair, sized_bias_cold), and the tests print them.

- miller_pair, Re[Zin]. There the real part goes as gm Cgd CL / (GL^2 + (w CL)^2) at LNAOUT, so it follows the device values closely. With ngspice's own values of gm, gds, Cgs, Cgd and the junctions, the same equations give 203 ohm (10 %). The hand values miss on gds, because VA is fitted at VDS = 0.6 V and ML1 runs at 0.42 V with twice the fitted gds, and on ML2's Cgs and gm, where the pfet_01v8_lvt fit is rough.
- trial_pair, S11. Near its minimum S11 moves fast in dB. The 13 % error in Re[Zin] is inside its own tolerance but moves S11 by 2.5 dB.

## What the equations leave out

- Device values at one VDS. gds comes from VA at VDD / 2, and gmb/gm from zero source-bulk bias, while the follower's source sits at 0.4 to 0.9 V.
- The pair's bias current is IREF times the mirror's W/L at every corner, with no DC solve. LNAOUT's level and the headroom are not computed here.
- Non-reciprocal charge in the active devices. Only the idle follower is characterised with it.
- Noise. The noise figure is not estimated on this page.
- Extraction, apart from an optional capacitance at RFIN and a gate resistance in the match.
- The ACC and its sinks. The sinks are ideal current sources in every case here.
