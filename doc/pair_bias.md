# Pair bias

The pair bias is a small beta multiplier that IREF starts. It feeds MR in place of IREF itself, and a second output adds a PTAT share to the reference of MB1's sink (IB1). Its current rises about 25 % from 27 to 125 C and falls about 20 % at -40 C, with almost no process spread, and it sets the pair about 45 % below today's current at 27 C. We built it to narrow the spread of S21 over the seven corners. It does not do that. The spread stays at 4.3 dB, because the pair's gain hardly follows its current. What the bias does buy is cold linearity and supply current. IIP3 at the highest-gain corner meets the -14 dBm limit, and the supply at 125 C falls by 0.13 to 0.16 mA, while NF rises by 0.3 to 0.6 dB. The circuit is a schematic study in benches/studies/pair_bias.py, and its devices are in benches/studies/pair_bias.json in the form of the design files.

## Circuit

    .subckt pair_bias VDD VSS IREF IPAIR ISINK
    XMC1 NG NG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1
    XMC2 PG NG NR VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=1 nf=4
    XRC NR VSS VSS sky130_fd_pr__res_high_po_0p35 L=10
    XMC3 PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1 nf=1
    XMC4 NG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1 nf=1
    XMU1 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1
    XMU2 SU IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=2 nf=1
    XMU3 SU PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1 nf=1
    XMU4 NG SU VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=1 nf=1
    XMO1 IPAIR PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=2
    XMO2 ISINK PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=4
    .ends pair_bias

The core is MC1 to MC4 and RC. MC2 is four times MC1 and has RC in its source, and the pfet mirror MC3 and MC4 forces equal currents in both branches. The loop settles where the difference of the two gate-source voltages equals the drop on RC, so gm of the core devices is set by RC. RC is res_high_po, which keeps its temperature coefficient in ngspice, so the simulated shift with temperature follows the kit's model. MO1 copies twice the branch current into IPAIR, which drives MR's diode and so ML1 at 1:80. That is 11.2 uA at tt and 27 C. MO2 copies four times the branch current into ISINK.

A beta multiplier also has a state with no current, so it needs a start-up. We let IREF drive it, so it draws nothing once the core runs. IREF flows into the diode MU1, and MU2 sinks a few uA from node SU. MU3 copies the core current into SU. With the core off, SU is held low and MU4 pushes current into NG, which starts the loop. Once the core runs, MU3 carries more than MU2 sinks, so SU rises to VDD and MU4 is off. MU3 therefore sits in triode in normal operation, which is intended.

| Port | Connects to | Current at tt, 27 C |
|---|---|---|
| VDD, VSS | Supply and ground | |
| IREF | The 20 uA from the chip's bias generator | 20 uA in |
| IPAIR | lna_core's IREF port, MR's drain and gate | 11.2 uA out |
| ISINK | IB1, joined to a constant 25 uA | 22.8 uA out |

When the bias is placed inside lna_core, lna_core's IREF port will go to MU1 and MR's node will become internal. The bench keeps a constant 25 uA ideal source on IB1 beside ISINK. It stands for the ACC, which will drive the sink references, so the PTAT share is a rule for the ACC rather than a finished part of it.

### Devices

Made by `python benches/studies/pair_bias.py --devices beta11_sink`. W is per finger.

| Device | Kind | Size (um) | Between (d, g, s) | Drawn area (um2) |
|---|---|---|---|---|
| MC1 | nfet_01v8_lvt | 1 x 4 / 1 | NG, NG, VSS | 4.0 |
| MC2 | nfet_01v8_lvt | 4 x 4 / 1 | PG, NG, NR | 16.0 |
| RC | res_high_po | 0.35 x 10 | NR, VSS | 3.5 |
| MC3 | pfet_01v8_lvt | 1 x 5 / 1 | PG, PG, VDD | 5.0 |
| MC4 | pfet_01v8_lvt | 1 x 5 / 1 | NG, PG, VDD | 5.0 |
| MU1 | nfet_01v8_lvt | 1 x 2 / 1 | IREF, IREF, VSS | 2.0 |
| MU2 | nfet_01v8_lvt | 1 x 0.5 / 2 | SU, IREF, VSS | 1.0 |
| MU3 | pfet_01v8_lvt | 1 x 5 / 1 | SU, PG, VDD | 5.0 |
| MU4 | pfet_01v8_lvt | 1 x 0.5 / 1 | NG, SU, VDD | 0.5 |
| MO1 | pfet_01v8_lvt | 2 x 5 / 1 | IPAIR, PG, VDD | 10.0 |
| MO2 | pfet_01v8_lvt | 4 x 5 / 1 | ISINK, PG, VDD | 20.0 |
| all | | | | 72.0 |

The drawn area is the sum of the gates and of the resistor body. The cell has not been laid out, so its area with wells, taps and wiring is not known.

## What the pair current does to S21

The starting idea was that S21 falls at 125 C because gm at a fixed current falls as 1/T, so a current that rises with T would hold the gain. We first swept ideal sources to check that. The command was

    python benches/studies/pair_bias.py --variants ideal_8_50,ideal_12_50,ideal_16_50,ideal_20_50,ideal_24_50,ideal_20_40,ideal_20_60 --iip3-corners tt_m40,ss_m40 --skip-startup --out build/study_pair_bias/sweep.json

The variant ideal_A_B puts A uA into lna_core's IREF and B uA into IB1. ideal_20_50 is the present design.

| IREF (uA) | IB1 (uA) | tt_27 | tt_m40 | tt_125 | ss_m40 | ss_125 | ff_m40 | ff_125 | Spread | IIP3 tt_m40 | IIP3 ss_m40 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 8 | 50 | 13.00 | 14.32 | 10.73 | 14.98 | 11.42 | 13.37 | 9.76 | 5.22 | -11.17 | -12.60 |
| 12 | 50 | 13.51 | 14.78 | 11.34 | 15.06 | 11.81 | 13.76 | 10.26 | 4.80 | -11.74 | -14.59 |
| 16 | 50 | 13.66 | 14.91 | 11.53 | 14.60 | 11.60 | 13.93 | 10.48 | 4.43 | -12.43 | -16.50 |
| 20 | 50 | 13.57 | 14.83 | 11.46 | 13.54 | 10.76 | 13.98 | 10.54 | 4.29 | -13.42 | -16.93 |
| 24 | 50 | 13.25 | 14.57 | 11.12 | 11.75 | 9.20 | 13.96 | 10.46 | 5.37 | -14.62 | -14.22 |
| 20 | 40 | 13.09 | 14.46 | 10.93 | 13.20 | 10.26 | 13.58 | 10.00 | 4.46 | -14.17 | -17.14 |
| 20 | 60 | 13.90 | 15.11 | 11.82 | 13.79 | 11.10 | 14.29 | 10.92 | 4.19 | -13.22 | -16.90 |

S21 is in dB and IIP3 in dBm. At every corner S21 has a broad top over the pair current, and today's 20 uA sits on or just past it. In the pair nearly every conductance scales with the current, because gm and gds both do near weak inversion, so the gain is roughly gm/gds and does not follow the current. Above the top, LNAOUT (VDD less ML2's VSG) falls, ML1 runs short of drain voltage, and the gain drops, fastest at ss where ML2's threshold is highest. So a current that rises with T costs gain at 125 C instead of restoring it. The pair's own gain still falls with temperature, because gm/gds does.

The sink reference does move S21 at a fixed temperature, by about 0.04 dB per uA of IB1. Each uA of IB1 costs 60 uA of supply, though, and at 125 C the supply is already 4.9 to 5.0 mA against 5.1 mA (5.5 mA less the 0.4 mA kept for the ACC). Lowering IB1 at -40 C cuts S21 there, but it also cuts OIP3 (IIP3 at tt_m40 falls from -13.4 to -14.2 dBm at 40 uA).

The pair current matters most for linearity at -40 C. With less current, LNAOUT sits higher and IIP3 at ss_m40 rises from -16.9 dBm at 20 uA to -12.6 dBm at 8 uA. That is why the recommended bias runs the pair lower than today.

## Results at the seven corners

Made by `python benches/studies/pair_bias.py`, which renders the short benches of baflin.short with the bias cell in the DUT and runs sparam, noise and dc at the seven corners, IIP3 at each variant's highest- and lowest-gain corners and at ss_m40, and the start-up transients. The bias's own draw was added to the script afterwards and comes from `python benches/studies/pair_bias.py --variants beta11_sink --iip3-corners tt_m40,ff_m40 --skip-startup --out build/study_pair_bias/extra.json`, which also gave the tt_m40 and ff_m40 intercepts. The extracted lna_core came from `make netlist layout` and `signoff extract signoff/vglna.toml lna_core` on this branch. The variants are:

| Variant | Pair | IB1 |
|---|---|---|
| present | IREF straight into MR | 50 uA ideal |
| beta22 | the beta multiplier with MO1 at four fingers (21.9 uA at 27 C) | 50 uA ideal |
| beta16 | the same with MO1 at three fingers (16.6 uA) | 50 uA ideal |
| beta11 | the same with MO1 at two fingers (11.2 uA) | 50 uA ideal |
| beta11_sink (recommended) | as beta11 | 25 uA ideal plus MO2's PTAT share |
| beta16_sink | as beta16 | 25 uA ideal plus MO2's PTAT share |
| shunt | IREF into MR with a second diode (0.42 / 0.15 um) beside it, a constant 11 uA or so | 50 uA ideal |

| Variant | Figure | tt_27 | tt_m40 | tt_125 | ss_m40 | ss_125 | ff_m40 | ff_125 | Spread |
|---|---|---|---|---|---|---|---|---|---|
| present | S21 (dB) | 13.57 | 14.83 | 11.46 | 13.54 | 10.76 | 13.98 | 10.54 | 4.29 |
| present | NF (dB) | 5.51 | 4.40 | 7.02 | 4.44 | 7.12 | 4.48 | 7.10 | |
| present | S11 worst (dB) | -13.3 | -12.9 | -12.9 | -13.2 | -13.2 | -13.3 | -13.1 | |
| present | Supply (mA) | 4.76 | 4.60 | 4.93 | 4.83 | 5.03 | 4.56 | 4.98 | |
| present | LNAOUT (V) | 0.42 | 0.38 | 0.48 | 0.26 | 0.38 | 0.47 | 0.55 | |
| beta11_sink | S21 (dB) | 13.35 | 14.24 | 11.62 | 14.83 | 11.93 | 13.26 | 10.55 | 4.27 |
| beta11_sink | NF (dB) | 5.98 | 4.97 | 7.34 | 4.80 | 7.28 | 5.06 | 7.42 | |
| beta11_sink | S11 worst (dB) | -12.6 | -12.4 | -12.6 | -12.5 | -12.7 | -12.5 | -12.5 | |
| beta11_sink | Supply (mA) | 4.06 | 3.49 | 4.77 | 3.64 | 4.87 | 3.52 | 4.85 | |
| beta11_sink | LNAOUT (V) | 0.51 | 0.48 | 0.55 | 0.37 | 0.45 | 0.57 | 0.61 | |
| beta11_sink | Pair bias out (uA) | 11.2 | 9.0 | 14.0 | 8.8 | 13.8 | 9.1 | 14.1 | |
| beta11_sink | PTAT share (uA) | 22.8 | 18.3 | 28.5 | 18.3 | 28.9 | 18.3 | 28.5 | |
| beta11_sink | Bias own draw (uA) | 14.3 | 12.1 | 17.1 | 11.8 | 17.1 | 12.4 | 17.3 | |
| beta11 | S21 (dB) | 13.45 | 14.48 | 11.47 | 15.05 | 11.78 | 13.51 | 10.41 | 4.64 |
| beta11 | NF (dB) | 5.96 | 4.95 | 7.32 | 4.78 | 7.26 | 5.04 | 7.40 | |
| beta11 | Supply (mA) | 4.19 | 3.90 | 4.55 | 4.04 | 4.63 | 3.93 | 4.64 | |
| beta22 | S21 (dB) | 13.44 | 14.90 | 10.66 | 14.33 | 8.29 | 13.97 | 10.29 | 6.61 |
| beta22 | NF (dB) | 5.45 | 4.47 | 6.90 | 4.45 | 7.39 | 4.55 | 6.89 | |
| beta22 | Supply (mA) | 4.92 | 4.49 | 5.39 | 4.68 | 5.40 | 4.47 | 5.46 | |
| beta22 | Pair bias out (uA) | 21.9 | 17.7 | 27.0 | 17.3 | 25.8 | 18.0 | 27.6 | |

The supply current holds everything drawn from VDD, IREF and the bench's other references included. The bias's own draw is the two core branches and MU3, without IREF, which the present design draws too.

| Variant | S21 spread (dB) | Highest S21 | IIP3 there (dBm) | Lowest S21 | IIP3 there (dBm) | IIP3 ss_m40 (dBm) | NF (dB) | Supply at 125 C (mA) |
|---|---|---|---|---|---|---|---|---|
| present | 4.29 | 14.83 (tt_m40) | -13.42 | 10.54 (ff_125) | -13.51 | -16.93 | 4.40 to 7.12 | 4.93 to 5.03 |
| beta11_sink | 4.27 | 14.83 (ss_m40) | -13.52 | 10.55 (ff_125) | -12.93 | -13.52 | 4.80 to 7.42 | 4.77 to 4.87 |
| beta11 | 4.64 | 15.05 (ss_m40) | -13.00 | 10.41 (ff_125) | -12.93 | -13.00 | 4.78 to 7.40 | 4.55 to 4.64 |
| beta16 | 4.45 | 14.98 (ss_m40) | -15.16 | 10.53 (ff_125) | -13.62 | -15.16 | 4.55 to 7.12 | 5.01 to 5.08 |
| beta16_sink | 4.08 | 14.76 (ss_m40) | -15.44 | 10.68 (ff_125) | -13.53 | -15.44 | 4.56 to 7.14 | 5.22 to 5.31 |
| beta22 | 6.61 | 14.90 (tt_m40) | -12.81 | 8.29 (ss_125) | -11.68 | -16.90 | 4.45 to 7.39 | 5.39 to 5.46 |
| shunt | 4.91 | 15.09 (ss_m40) | -14.15 | 10.18 (ff_125) | -13.05 | -14.15 | 4.63 to 7.64 | 4.30 to 4.40 |

For beta11_sink, IIP3 is also -11.84 dBm at tt_m40 and -10.37 dBm at ff_m40. For shunt at ff_125, the two input powers gave intercepts 1.37 dB apart (-13.05 and -11.68 dBm), so the post script refused the run and the table gives the lower value.

beta11_sink is the only variant that meets the IIP3 limit at its highest-gain corner and keeps the supply under 5.1 mA at 125 C. Its spread is the same as today's. Compared with beta11, the PTAT share on IB1 narrows the spread by 0.37 dB. It takes 0.22 to 0.25 dB from the cold corners and gives 0.14 to 0.15 dB to the hot ones, for 0.22 mA more at 125 C. IB1 is then 43.3 uA at -40 C, 47.8 uA at 27 C and 53.5 to 53.9 uA at 125 C. beta16_sink has the narrowest spread (4.08 dB), but it misses IIP3 at ss_m40 and draws 5.31 mA at 125 C.

The constant-gm bias at today's current (beta22) was the first idea, and it did not work. It puts 26 to 28 uA into MR at 125 C, where ss_125 falls to 8.3 dB, and the supply reaches 5.46 mA. The shunt variant is a constant current at about the level of beta11. It shows that the lower level alone buys most of the cold IIP3 and that the PTAT slope adds 1.1 dB of IIP3 at ss_m40 (beta11 against shunt).

The price of the lower pair current is noise. At 27 C NF rises from 5.51 to 5.98 dB, and by 0.3 to 0.6 dB at the other corners. Shunt, fed from the ideal IREF, gives the same NF as beta11 (5.98 and 5.96 dB at 27 C), so the bias devices add no noise that matters. The rise comes from the pair's lower gm. S11 also loses about 0.6 dB of margin and stays at -12.4 dB or better.

## Start-up and operating point

Each bias variant was run as a transient from every node at 0 V (`uic`), with VDD ramped from 0 to its corner value in 20 us. In one case IREF ramps with VDD. In the other it starts only when VDD is up and ramps over the next 20 us. The source side is left out of these decks, because the off-chip DC block would hold RFIN for milliseconds through RB1. At all seven corners, the pair bias output 60 us after the start matched the operating point within 0.01 uA in both cases. For beta11_sink the supply current matched it too (4.056 mA at tt and 27 C).

With IREF held back, the core stayed off at 27 and -40 C (below 0.002 uA) until IREF arrived. At the three 125 C corners it had already started from leakage before IREF came. Either way it ends at the same point.

VDS less vdsat for every transistor of beta11_sink, from the dc bench (V):

| Device | tt_27 | tt_m40 | tt_125 | ss_m40 | ss_125 | ff_m40 | ff_125 |
|---|---|---|---|---|---|---|---|
| MC1 | 0.464 | 0.516 | 0.396 | 0.538 | 0.418 | 0.494 | 0.374 |
| MC2 | 0.414 | 0.364 | 0.485 | 0.283 | 0.402 | 0.444 | 0.563 |
| MC3 | 0.461 | 0.588 | 0.279 | 0.679 | 0.370 | 0.498 | 0.188 |
| MC4 | 0.437 | 0.461 | 0.396 | 0.448 | 0.382 | 0.473 | 0.407 |
| MO1 | 0.237 | 0.279 | 0.170 | 0.216 | 0.103 | 0.336 | 0.229 |
| MO2 | 0.311 | 0.347 | 0.254 | 0.329 | 0.234 | 0.364 | 0.271 |
| MU1 | 0.526 | 0.581 | 0.455 | 0.605 | 0.479 | 0.557 | 0.430 |
| MU2 | 0.867 | 0.908 | 0.794 | 0.919 | 0.802 | 0.895 | 0.786 |
| MU3 (start-up sense, triode by design) | -0.125 | -0.068 | -0.195 | -0.072 | -0.196 | -0.063 | -0.196 |
| MU4 (start-up switch, off) | 0.593 | 0.578 | 0.601 | 0.556 | 0.581 | 0.601 | 0.601 |

Every device except the two start-up switches is in saturation at every corner. The tightest is MO1 at ss_125 (0.10 V), because MR's gate sits high there and leaves MO1 little drain voltage.

## Cost

At 125 C the bias itself draws 17.1 to 17.3 uA on top of IREF, and MO2 adds 28.5 to 28.9 uA to IB1, which MB1's sink multiplies by 60. Against that the pair runs at 14 uA instead of 20 uA into MR. The block's supply at 125 C is 4.77 to 4.87 mA, against 4.93 to 5.03 mA today, which leaves 0.23 to 0.33 mA beside the 0.4 mA kept for the ACC. At -40 C the supply falls by 1.0 to 1.2 mA. The cell has eleven transistors and one resistor with 72 um2 of drawn gate and resistor area.

## What was not run

- The crossings of signoff/crossings.toml. The seven corners keep resistors typical, so they never move RC. A res_high_po corner moves the bias current, and with it the pair's level, by about as much as RC moves.
- Mismatch and Monte Carlo, and VDD at 1.14 V.
- Supply rejection and low-frequency noise of the bias. Only NF at 500 MHz was run.
- The bias laid out and extracted. lna_core is the extracted present layout, and the bias and the followers are schematics.
- Gain settings other than maximum gain, and the ACC's own reference path for IB1.
- The schematic lna_core with the bias. The ideal sweep covers IREF and IB1, and only one point moves the follower level (IBIAS). ML2's gate bias was not varied.

## Notes

- A spread of about 2 dB, which the 12 dB floor at 125 C and the IIP3 limit at -40 C call for, is out of reach of a bias alone here. ff_125 stays at or below 10.54 dB at every pair current, and 60 uA into IB1 raises it by only 0.38 dB for 0.61 mA more. The spread has to come from the pair's gain per current (gm/gds and the headroom of ML2) or from the follower, not from the bias current.
- In ngspice the xhigh_po resistors keep one value at every corner (doc/gmid.md). On silicon RL would drop the follower level to about 0.62 V at 125 C. With IBIAS at 8 uA (a level of about 0.64 V), S21 rose by 0.24 dB at ff_125 and by 0.20 dB at ss_125 (`python benches/studies/pair_bias.py --variants ideal_20_50_8 --corners tt_m40,ss_125,ff_125 --skip-iip3 --skip-startup --out build/study_pair_bias/level.json`, where the third number is IBIAS in uA). So the simulated hot corners are somewhat pessimistic.
- The present design's spread is 4.29 dB, a little more than the 3 to 4 dB first quoted.
