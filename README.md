# Baflin

Baflin sizes one block, a 1.2 V variable-gain LNA for 470 to 880 MHz on SKY130, after "An Analog Controlled Variable Gain LNA with Tunable Frequency Bands". A specification goes in and device sizes come out, and every sizing is proved by building the block: a netlist, a Magic layout, extraction and sign-off. The design and its budget are described in doc/ and in the plan that the project started from.

Today the input pair cell `lna_core`, with the pair's bias inside it, is built from the shared description (design/vglna.sizing.json and design/vglna.cells.json) through netlist, layout, DRC, LVS and extraction. The followers (`buffers`, with MB1's isolation switches), the R-2R ladders (`attenuator`) and the analog control circuit (`acc`) exist as schematics from the same description. Short benches measure the signal path at maximum gain at the seven corners, the gain_ctrl short bench measures the gain curve against VCTRL with the ACC driving the sinks, and the noise_low short bench measures NF where that curve passes -2 dB. The sizing tool has its hand equations, held to ngspice, and device tables of the kit at the seven corners. The rest of the block is listed in signoff/pending.

## Set-up

On a fresh machine, from the repository's root:

    make          # venvs, netlist and layout from source, then signoff run
    make test     # the tests

.ci/run does the same, installs what it uses, and prints signoff/pending at the end. The tests print each listed miss with its reason (pytest's `-rxX`). A listed miss is a case that fails and stays in without failing CI.

## Tools

The project needs these tools of the machine, which no package registry serves: Magic, netgen, ngspice, KLayout, the SKY130 PDK under `$PDK_ROOT` (sky130A), and `signoff`, the project's sign-off command. `signoff run signoff/vglna.toml` judges DRC, LVS, extraction, the specification and the planted faults. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on signoff/pending, which is not a sign-off.

PDK_ROOT must be set to the folder that holds sky130A. The project names no path of its own for it, and .ci/run stops at once (.ci/check-pdk) when the variable is unset or the folder has no sky130A.

Python runs in two venvs. `.venv` holds the packages of pyproject.toml. `.venv-hdl21` holds Hdl21 and sky130-hdl21 from baflin/netlist/hdl21-requirements.txt, apart from the rest because they pin pydantic 2.6.4. Both are made with Python 3.11 or 3.12, because hdl21 7.0.0 needs Python below 3.13. `make venv` takes the first of `python3`, `python3.12` and `python3.11` on PATH that is in that range, or only the one given as `PYTHON3` (for example `make venv PYTHON3=python3.12`), and stops with a message when there is none.

## Flow

| Step | Command | Output |
|---|---|---|
| Netlist | `make netlist` (`python -m baflin netlist CELL --writer hdl21` in the Hdl21 venv) | build/netlist/lna_core.spice, buffers.spice, attenuator.spice and acc.spice |
| Layout | `make layout` | build/gds/lna_core.gds, with the Magic script in build/layout/lna_core/ |
| Guard ring | `make guard-ring` | a line that starts `guard ring:` |
| Sign-off | `make signoff` | build/signoff/vglna/report.json |
| Device fit | `make ekv` (`python -m baflin.ekv_fit`) | baflin/data/ekv.json, committed |
| Device tables | `make gmid` (`python -m baflin.gmid`) | baflin/data/gmid.json, committed |
| Equations against ngspice | `make acceptance` (`python -m baflin.acceptance`) | a table of each case's hand and ngspice figures |
| Hand figures | `make hand` (`python -m baflin.hand`), `python -m baflin.match CASE` | ladders, fault shifts, the seven-corner budget and the match search |
| First sizing | `make size` (`python -m baflin.sizing`) | design/vglna.sizing.json, committed: the pair and its replica, the bias's reference on the schematic, Lg, Rf, the ladders' R, and the Cn steps, MV and MB1, set on the extracted lna_core |
| Levers chosen together | `python -m baflin.levers --measure 4` | a grid of Lg, Rf, the Cn switches' width and ML2's fingers predicted by the hand noise model, and the best predictions measured on the extraction, build/levers/rows.json |
| Extraction | `make extract` (`signoff extract signoff/vglna.toml lna_core`) | build/extracted/lna_core.spice, which the short benches and the noise model's test read |
| Short benches | `make budget` (`make extract`, then `python -m baflin.short`) | S11, S21, NF, IIP3, S22, supply current and headroom at maximum gain at the seven corners, build/short/extracted/figures.json |
| Switch table | `make switch` (`python -m baflin.switch`) | baflin/data/switch.json, committed: on-resistance and noise of a closed Cn switch at the seven corners |
| Noise by hand | `make noise` (`signoff extract`, then `python -m baflin.noise --levers`) | the hand model's noise shares beside ngspice's at ss_125 and tt_27, the levers table, build/noise/budget.json |
| Gain curve | `make gain-ctrl` (`make extract`, then `python -m baflin.gain_ctrl`) | range, worst fall, feedthrough floor, supply, S22 and the ACC's saturation margins over VCTRL from 0 to 1.2 V on a 10 mV grid at the seven corners, build/gain_ctrl/extracted/figures.json |
| Mismatch | `python -m baflin.gain_ctrl --schematic --samples 30 --seed 1` | the same figures in 30 mismatch samples at tt_27 |
| NF at -2 dB | `make noise-low` (`make extract`, then `python -m baflin.noise_low`) | the VCTRL where S21 at 500 MHz is -2 dB, found on the 10 mV grid and bisected to within 0.05 dB, with S21 and NF there at the seven corners, build/noise_low/extracted/figures.json |
| IIP3 at the lowest gain | `make iip3-low` (`make extract`, then `python -m baflin.iip3_low`) | IIP3 at both tone powers, the output tone, S21 and the intercept split into the pair, MB4's gate, MB4 and the other paths, with VCTRL at 0 V and the ACC driving the sinks, at the seven corners, build/iip3_low/extracted/figures.json; `--sweep` runs single tone powers at one corner |
| ACC alone | `python -m baflin.acc` | the taps, the slope units, the branch peaks and the ACC's own current at the seven corners |
| Gain steps by hand | `python -m baflin.plateaus` (after `make gain-ctrl`, or with a run folder such as build/gain_ctrl/schematic) | each branch's peak against its own path and every path by the hand back end, the room each plateau needs from the next branch's tail, S21 on either side of MX1's closing, and the ladders' R against S21 at maximum gain and S22 on the ladder paths |
| Handover by hand | `python -m baflin.handover` | the fall at a follower handover against the offset, held to the study deck, and the window of each handover at the seven corners |

The device tables that the plan calls baflin/devices.py are baflin/gmid.py here, because baflin/layout/devices.py already names the layout's device module.

The layout is drawn by Python that writes Magic Tcl. Every device comes from Magic's own generators (`magic::gencell`), and the script reads the generated cells back to find their terminals before it wires them.

### Hdl21 and the jinja2 writer

The sign-off netlist is written by Hdl21 with sky130-hdl21's named kit devices. The jinja2 writer (`python -m baflin netlist CELL`) writes the same netlist as plain SPICE, and a test holds the two to the same devices, nets and sizes. Two things Hdl21 could not express as we need them:

- sky130-hdl21 writes every field of its parameter classes on every device (junction areas and perimeters as formulas, `nrd` and `nrs` unlike the kit's defaults, `mult`, `m`, `mf`). The generator keeps only the sizes that the description sets (W, L and nf for MOS, L for resistors, W and L for MIM), so both netlists simulate alike.
- sky130-hdl21's mapping of generic devices gives a res_xhigh_po with L equal to its width and fails on a low-threshold MOS, so the generator uses the kit's named devices directly.

No part of the three cells needs the jinja2 writer in the sign-off netlist.

## Layout checks of our own

DRC and LVS can't see a missing guard ring, because the layout without it is legal and has the same netlist. baflin/layout/guard_ring.py reads the GDS with KLayout and requires one closed ring of substrate tap, with contacts along it, around the diffusion of ML1 and ML2 together. The fault `deleted_guard_ring` leaves that ring out and must be caught by it.

## Documents and studies

| Page | Contents |
|---|---|
| doc/lna_core.md | The input pair cell, its sizes, and its first look after extraction at the seven corners and six crossings |
| doc/equations.md | The hand equations, the paper's equations and claims recomputed, and the comparison with ngspice |
| doc/gmid.md | The device tables and the passives at the seven corners |
| doc/budget.md | The followers and ladders as cells, the short benches, and the first look at the signal path at maximum gain |
| doc/pair_bias.md | A study of a beta multiplier from IREF outside lna_core, with a PTAT share for MB1's sink, made before the bias was built in the cell (lna_core page, "Pair bias") |
| doc/extraction_cost.md | What lna_core's extraction costs in NF and S21, split by net, with a noise budget by element |
| doc/noise.md | The hand model of the noise figure, held to ngspice's budget by group, and what each lever can still give |
| doc/iip3_limit.md | Which stage limits the intercept at which corner, and what moves it |
| doc/acc.md | The analog control circuit, MB1's switches on MB2's rising step, the plateaus against the ladders by hand, the swapped outputs, S22 at every step, IIP3 at the lowest VCTRL, NF at -2 dB, the handover equation against the study, and the gain curve at the seven corners and in mismatch |
| doc/design_review.rst | The plan's review findings and the later cases, with what covers each here |

Studies outside CI: `make study-handover` runs the follower handover deck in benches/studies/ with the kit's models, `python benches/studies/budget_gap.py` swaps the back end's kit devices for ideal ones one group at a time, `python benches/studies/back_end_sweep.py` and `python benches/studies/pair_variants.py` run sizes of the back end and of the pair through the short benches, `python benches/studies/sizing_patch.py` runs the short benches with the bench's references or the back end patched, `python benches/studies/iip3_limit.py` splits the intercept between the pair and the follower, `python benches/studies/isolation.py` compares MB1's series switch with no switch and with a grounded gate, `python benches/studies/pair_bias.py` runs the bias variants of the pair bias page (written for the cell before its bias was built in, so its variants now feed IREF of the new bias), and signoff/crossings.toml adds resistor and capacitor corners and two at 1.14 V for `signoff sim` (see the lna_core page). None of them is part of sign-off. After `signoff extract`, `python benches/studies/gate_path.py` gives the extracted resistance from the RFIN and VSS ports to ML1's gates and sources and to the Cn array, and `python benches/studies/extraction_split.py` splits the extraction's cost by net and prints ngspice's noise budget by group from baflin/noise.py.

## CI time

A fresh clone through `.ci/run`, with an empty HOME and held to two cores by `taskset`, took 14 min 11 s on this machine at commit 9c6f975 and ended with SIGNOFF OPEN (lvs, pex, drc and faults PASS, the spec rows on signoff/pending). The tests took 773 s of it (690 passed, 22 listed misses), over the 12 min that the tests are held to by 53 s. The same run at 31819ca, before the switch drive, the swap cases, the noise_low and low-gain IIP3 benches and the shared fixtures, took 12 min 34 s with 684 s of tests. The whole run uses about 23.5 core-minutes, so the tests are close to bound by the two cores; the largest item is the gain_ctrl fixture, which runs the design's curve at three corners and each of the three swapped copies at the same corners, twelve runs of about 36 s on one core. The netlists, the layout and the extraction before the tests take about 1 min, and signoff run itself under 1 min. The seven-corner tables of `make budget`, `make gain-ctrl`, `make iip3-low` and `make noise-low` stay out of CI, because their extracted runs take 10 to 40 min a corner on one core.

The sizing test and the probe sizing test start their runs in their own copies of the project when the session begins (tests/conftest.py), so they share the cores with the rest; the sizing runs each bench once per netlists and puts a kept build back from its copy instead of building it again.

Ten slowest tests at 31819ca (pytest `--durations`, two cores):

| Time (s) | Phase | Test |
|---|---|---|
| 389.2 | call | tests/test_sizing.py::test_make_size_writes_the_committed_sizing |
| 79.3 | setup | tests/test_noise.py::test_hand_model_against_ngspice[ss_125] |
| 54.2 | setup | tests/test_acceptance.py::test_prediction_within_tolerance[biased_pair-gm_ml1] |
| 46.1 | call | tests/test_sizing.py::test_cn_on_the_probe_sizing_converges_or_names_the_setting_and_why |
| 34.8 | call | tests/test_gain_ctrl.py::test_swapped_acc_outputs_make_the_gain_fall |
| 8.9 | setup | tests/test_gain_ctrl.py::test_the_ends_of_the_curve_match_the_short_bench_with_the_same_sinks |
| 6.6 | call | tests/test_gain_ctrl.py::test_the_ends_of_the_curve_match_the_short_bench_with_the_same_sinks |
| 6.3 | call | tests/test_gain_ctrl.py::test_the_supply_is_the_short_bench_and_the_acc_own_current |
| 4.0 | call | tests/test_guard_ring.py::test_built_lna_core_passes_and_loses_its_ring_to_the_fault |
| 3.6 | setup | tests/test_ekv.py::test_table_point_regenerates |

Ten slowest tests at 9c6f975. The two sizing tests no longer show, because their runs go on in the background from the session's start and the tests only wait for them at the end.

| Time (s) | Phase | Test |
|---|---|---|
| 431.8 | setup | tests/test_gain_ctrl.py::test_the_ends_of_the_curve_match_the_short_bench_with_the_same_sinks (the twelve-run fixture) |
| 105.5 | setup | tests/test_acceptance.py::test_prediction_within_tolerance[biased_pair-gm_ml1] |
| 92.7 | setup | tests/test_noise.py::test_hand_model_against_ngspice[ss_125] |
| 21.3 | setup | tests/test_iip3_low.py::test_schematic_run_meets_the_post_check_at_the_lowest_gain |
| 17.3 | call | tests/test_noise_low.py::test_the_point_matches_the_gain_ctrl_curve_and_the_noise_bench |
| 11.2 | call | tests/test_gain_ctrl.py::test_the_ends_of_the_curve_match_the_short_bench_with_the_same_sinks |
| 9.6 | call | tests/test_acc.py::test_the_taps_in_ngspice_are_the_string_by_hand |
| 7.5 | call | tests/test_gain_ctrl.py::test_the_supply_is_the_short_bench_and_the_acc_own_current |
| 5.0 | call | tests/test_gain_ctrl.py::test_the_floor_matches_the_short_bench_with_no_sink |
| 4.8 | call | tests/test_noise.py::test_xhigh_po_noise_is_its_heads_in_ngspice |
