Design review
=============

The design review of the plan lists thirty-one findings against Baflin
architecture, and the plan was changed for each of them. This file keeps every
finding as it stands in this project, with the test or run that covers it here.
Only the input pair cell ``lna_core`` is laid out so far, and the followers,
ladders and ACC exist as schematics, so most rows name the part that will
cover them once it exists.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 3 16 7 28 24 22

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix in the plan
     - Covered by
   * - 1
     - Followers controlled only by their sink current never turn off
     - high
     - With the gates on LNAOUT and DC-coupled ladders, the idle native
       followers still carried 0.22 to 0.37 mA at tt and 27 C. The gain range
       was 6.9 dB (6.3 dB at ss and -40 C, 7.1 dB at ff and 125 C).
     - Each follower reaches the RF network through its own DC block and is
       biased by its own sink. The ladders and RFOUT are referenced to VSS and
       carry no DC current.
     - Covered by the gain_ctrl short bench, which prints each sink
       reference at every VCTRL step at the seven corners, with the ACC
       driving the followers. An idle branch carries well under 1 uA above
       its fall (Analog control circuit, "The gain curve"). The 40 dB
       isolation test first planned here is replaced by the range budget of
       finding 12.
   * - 2
     - The input was matched where the real part at the gate equals the
       pair's gm
     - high
     - At gm = w*Ct the pair's channel noise takes the place of the source, so
       NF is at least 3.7 dB at tt and 27 C and 4.7 to 5.0 dB at 125 C
       against 3.5 dB. S21 came to 3 to 10 dB, and the best S11 over the band
       was -3.8 to -7.4 dB.
     - A tuned L-network with a small real part at the gate (Miller path, and
       Rf behind a DC block where needed) and a loaded Q of about 2.5. The
       budget is carried at ss and 125 C.
     - Partly covered. The equations' tests against ngspice
       (tests/test_acceptance.py) hold Re[Zin], S11 and the gain to LNAOUT of
       three input cases at tt and 27 C, and the match search of
       doc/equations.md finds 0.98 to 1.03 from the source EMF to the gate at
       the committed band width. The first sizing's seven-corner table of S11,
       S21, NF, current and LNAOUT headroom ("Signal path at maximum gain",
       "Seven corners") gives NF of 2.6 to 4.7 dB with S11 met, so the row
       stays open at 125 C.
   * - 3
     - The follower stage costs 10 to 12.7 dB, not 8 dB
     - high
     - MB1 at 100 um and 2.4 mA has 11.5 mS at ss and 125 C. Into 50 ohm in
       parallel with the ladders' 103 ohm it gives -11.6 dB.
     - Budgeted at -11 dB, with R and MB1's 1/gm sized for S21 first and S22
       second.
     - Partly covered. The case followers_max_gain holds the hand follower
       and ladder equations to ngspice: four 100/0.5 um instances at 3 mA
       with R = 300 ohm give -7.2 dB by hand and -7.4 dB in ngspice from
       LNAOUT to RFOUT, and one instance gives -10.6 dB by hand at
       R = 150 ohm. The followers and ladders now exist as the schematic
       cells ``buffers`` and ``attenuator``, and the short sparam bench at the
       seven corners behind the extracted input pair gives S21 of 10.5 to
       14.8 dB with four instances at 3 mA and R = 300 ohm ("Signal path at
       maximum gain", "First look"). The first sizing's table will cover the
       rest.
   * - 4
     - Faults planted in the netlist generator never reach the extracted
       layout
     - high
     - signoff simulates the extraction, so a halved ML1 or swapped ACC
       outputs changed only the schematic. S21, S11 and monotonicity still
       passed.
     - Sizes and connections live in one description that both generators
       read. Each fault patches it or the layout script, and its build remakes
       both.
     - Partly covered. The netlist and the layout of ``lna_core`` both read
       design/vglna.sizing.json and design/vglna.cells.json, and the build of
       the deleted_guard_ring fault remakes the layout. The other faults will
       come with the parts they test.
   * - 5
     - Some planted faults move their row less than an honest design's margin
     - medium
     - Opening one shunt leg of the -30 dB ladder raises the minimum gain by
       0.8 to 3.4 dB depending on the leg. Halving ML1 moved S21 by about
       1.8 dB in one case.
     - The tool computes each fault's shift before layout and uses the leg
       that moves most. Where the margin is larger, the fault stays a listed
       miss with its computed shift.
     - Partly covered. ``python -m baflin.hand`` computes the shift of every
       shunt leg of the -30 dB ladder (doc/equations.md, "Fault shifts"). With
       the idle followers' feedthrough the largest is 0.22 to 0.44 dB (leg 5),
       and with their gates grounded 3.4 dB (leg 3), which
       tests/test_acceptance.py holds to ngspice. The fault entries and a test
       that prints each shift beside the margin wait for the attenuator and
       the benches.
   * - 6
     - The noise bench as planned misreads NF
     - medium
     - ``.noise`` counts the 50 ohm load's noise, which adds 0.27 dB at 12 dB
       of gain and 4.2 to 5.0 dB at -2 dB. A resistor at temp=16.85 gave
       317 K at every corner.
     - Port resistors with noisy=0, and
       ``F = 1 + N_out / (|H|^2 * 4k * 290 K * Rs)`` computed in the bench.
     - Covered for the short noise bench. It writes both ports with
       noisy=0 and computes F from the output noise, and tests/test_short.py
       holds it within 0.01 dB to matched 6 dB and 10 dB attenuators at 27
       and 125 C. The sign-off noise deck on the whole block will use the
       same template.
   * - 7
     - The pending policy makes CI fail before the parts exist
     - medium
     - signoff fails a pending row under which nothing fails, and a check with
       nothing to judge fails every row under it. Rows such as
       ``vglna:drc:*`` would turn the first runs to SIGNOFF FAIL.
     - A vglna: row stands in the project's pending list only while its check
       runs and its item fails. Unbuilt parts stand under baflin: rows.
     - Covered by signoff/pending as kept now. It holds vglna: rows only while
       their check runs and fails, and baflin: rows for the parts not built.
   * - 8
     - The area budget left out the attenuator's capacitors and used the wrong
       MIM density
     - medium
     - Magic draws MIM at 1.73 fF/um2, not 2. A shared AC-ground node for the
       shunt legs needed 30 to 100 pF for the gain range to pass.
     - The fix of finding 1 removes the AC-ground node. The DC blocks (about
       24 pF) are in the area model at 1.73 fF/um2, and stacked MIM is
       allowed for them.
     - Not covered yet. The area model's test against the extracted bounding
       box will cover it when the area model exists.
   * - 9
     - Mismatch rows in the optimiser's constraints blow the CI time
     - medium
     - One mismatch sample needs its own model load (about 3.8 s), so 30
       samples cost about 111 core-seconds a candidate. The test step's 1,200
       core-seconds on 2 cores allow about 10 candidates.
     - The optimiser leaves the mismatch rows out and keeps 3 dB of gain
       range in hand. Mismatch is checked on the chosen design, and the first
       bench issue times one corner run and one fault copy.
     - Not covered yet. The grid-search test and the recorded CI timing will
       cover it when the optimiser and the first sign-off bench exist.
   * - 10
     - A failed -2 dB search could void the binding noise row
     - low
     - If the search for the VCTRL that gives -2 dB finds nothing in a run
       that also prints nf_db, signoff voids that run.
     - The low-gain NF has a bench of its own (noise_low).
     - Not covered yet. The noise and noise_low benches will cover it when
       they exist.
   * - 11
     - Excess gain costs IIP3 at the follower
     - high
     - A 2.4 mA sink into 33 ohm with S21 of 18 to 19 dB gave IIP3 of
       -20.6 dBm at tt and 27 C and -18.7 dBm at ss and 125 C, against
       -14 dBm.
     - S21 is held near 13 to 14 dB, the sink is raised to 3 mA, the ladder
       load on RFOUT is lightened, and the three rows are sized together.
     - Partly covered. The hand IIP3 of doc/equations.md trades S21, IIP3
       and the supply current over the seven corners, and a two-tone run of
       the case followers_max_gain holds the follower's intercept to ngspice
       within 0.2 dB. After the first sizing the short iip3 bench at the
       seven corners gives -12.1 to -14.9 dBm with S21 of 13.4 to 17.8 dB
       ("Signal path at maximum gain"), so the row is not met yet.
   * - 12
     - An idle follower's feedthrough sets the minimum gain
     - high
     - An off MB1 passes LNAOUT to RFOUT only 33 to 37 dB below the on path.
       The range fell from 39 to 40 dB to 29.3 to 32.5 dB, and opening a 2R
       leg then moved it by only 0.7 to 1.0 dB.
     - A gain-range budget counts every idle follower's feedthrough at every
       corner after extraction. An ACC-driven switch may ground an idle
       follower's gate where the range needs it.
     - Partly covered. The tool's range budget (``python -m baflin.hand``)
       counts every idle follower's feedthrough, with the idle state fitted
       apart in baflin/data/ekv.json, and the case followers_min_gain holds
       it to ngspice within 0.13 dB at tt and 27 C. The gain_ctrl and
       mc_gain_range rows will cover it at every corner after extraction when
       the followers, attenuator and ACC exist.
   * - 13
     - IIP3 was budgeted at the wrong corner, and the S21 to IIP3 window is
       0.6 dB
     - high
     - Output IP3 hardly moves with corner while S21 spreads 2.9 dB. With S21
       at 13.5 dB at ss and 125 C, IIP3 is -14.4 dBm at ss and -40 C, where
       LNAOUT at 0.25 V leaves the sink about 70 mV of swing instead of
       129 mV.
     - S21 is budgeted at its lowest corner and IIP3 at its highest. The
       follower gates are AC-coupled and biased near 0.8 V, and a gm-holding
       bias keeps the gain spread within 2 dB.
     - Partly covered. The short iip3 and sparam benches run at all seven
       corners. tt at -40 C has the most gain (14.8 dB) and ss at -40 C the
       lowest intercept (-16.9 dBm), with LNAOUT at 0.26 V there. The first
       sizing's seven-corner table will cover the rest.
   * - 14
     - The IIP3 tone rule puts the follower past its third-order region
     - medium
     - At tones 15 dB below IIP3, per-tone outputs of -14 and -19 dBm gave
       IIP3 figures 3.2 dB apart at ss and -40 C, so the 1 dB agreement check
       would fail the row.
     - The tone powers are fixed in the bench so that each tone leaves RFOUT
       below about -24 dBm at the highest-gain corner.
     - Covered for the short iip3 bench. Its tones are -45 and -40 dBm, each
       tone leaves RFOUT at -25.3 dBm at the highest-gain corner, and the post
       script fails when the two intercepts differ by more than 1 dB, which
       tests/test_short.py checks at 0.99 and 1.01 dB. The two powers agree
       within 0.73 dB at the seven corners of the first look.
   * - 15
     - The budget table's arithmetic did not match the trial
     - low
     - 6 + 4 + 9 is 19 dB, not 17, and the trial gives +6.9 dB from gate to
       RFOUT. The MIM line left out Rf's DC block and the largest Cn.
     - The table is recomputed from the trial with every MIM (36 pF, about
       0.049 mm2 in all).
     - Not covered yet. The first sizing, which recomputes every budget line
       at all seven corners, and the area model will cover it.
   * - 16
     - The noise_low bench had no row on the locked pending list
     - low
     - The lock refuses a project pending row that the locked list lacks, so
       the unbuilt bench could not be listed.
     - baflin:benches:noise_low is on the locked list.
     - Covered by signoff's lock check in every CI run, which compares
       signoff/pending with the locked list. baflin:benches:noise_low is listed
       there now.
   * - 17
     - The handover window was measured with too weak an outgoing path
     - high
     - The sweep's ladder put MB2's path 15.4 dB below MB1 instead of 10 dB.
       With MB2's path 12.9 dB below, the sweep met 0.01 dB only at d = -5
       and -6 and fell 0.038 dB at d = -4.
     - The window is measured again with the sized ladders and followers, for
       all three handovers, before the offset becomes the ACC's sizing
       figure.
     - Covered by the hand equation and the gain_ctrl bench. baflin/handover.py
       holds the fall to the study within 5 % at d = 0 and d = -3, and puts
       the window of MB2 to MB1 with the sized back end between about -10 and
       -0.4 units at every corner, around the ACC's -1.5. For the two lower
       handovers the hand back end finds no window, which is a listed miss,
       and gain_ctrl measures their falls at the seven corners instead
       (Analog control circuit, "The gain curve").
   * - 18
     - A threshold spacing fixed in volts drifts out of the window over
       temperature
     - high
     - One slope unit is about 28 mV at -40 C and 48 mV at 125 C, so a
       spacing of 4.5 units at 125 C becomes 7.7 units at -40 C, where the
       sweep fell 0.52 dB.
     - The ACC spaces its thresholds in proportion to absolute temperature.
     - Covered by the ACC's string. Its taps are n VT ln 4 of a beta
       multiplier times resistor ratios, and T1/T6 is 0.254 at every corner.
       The pairs' slope units grow 1.4 to 1.6 times from -40 to 125 C against
       1.7 for the taps, so the offsets shrink by up to 15 % at the cold
       corners. gain_ctrl's worst fall at the seven corners and in the
       mismatch samples is on the Analog control circuit page.
   * - 19
     - Scaling VCTRL into the lvt PMOS pair's input range leaves no room for
       the offsets
     - medium
     - Three offsets and MB1's rise need about 16.5 slope units, 0.60 V at tt
       and 27 C and 0.79 V at 125 C, against about 0.5 V of input range at ss
       and -40 C.
     - The thresholds spread over the whole 0 to 1.2 V, and the upper ones
       are NMOS or level-shifted stages.
     - Covered, with the split the other way round: T4 to T6 are pfet pairs
       on VCTRL itself, and T1 to T3 are nfet pairs on VCTRL and taps lifted
       by one pfet VSG, because a low pfet pair has no room for its fold.
       gain_ctrl prints every ACC transistor's least saturation margin over
       the sweep at the seven corners; the ones that go negative are listed
       with their reason on the Analog control circuit page.
   * - 20
     - The NF line kept the trial's 2.2 dB after the gate lost its passive
       gain
     - high
     - With 0.94 from the source EMF to the gate, the pair's noise referred to
       the source rises about 3.1 times. The extracted estimate gave 6.8 to
       6.9 dB at 125 C, 2.5 dB of it from wire resistance.
     - The budget carries the extracted estimate. The next sizing raises the
       match's loaded Q, shortens and double-contacts ML1's fingers with wide
       metal from RFIN, and straps ML1's sources.
     - Partly covered. The gate path has both ends of every finger
       contacted and wide RFIN and VSS metal, the switched Cn plates are
       strapped straight down to their switches, and ML1 has eighty fingers
       at the same current. The short noise bench on the extracted pair gives
       2.2 to 4.3 dB at maximum gain, against 4.4 to 7.1 dB in the first
       look, and the schematic cell alone gives 3.5 dB at 125 C ("Signal path
       at maximum gain", "Seven corners" and "Schematic at 125 C"). The row
       is still missed at 125 C, with eleven attempts recorded under "Open
       rows and attempts".
   * - 21
     - IIP3 was keyed to ss at -40 C while tt at -40 C has the most gain
     - medium
     - tt at -40 C is the highest-gain corner in every column of the
       extracted estimate, and the spread over seven corners is 4.3 to
       4.6 dB. Lifting ff at 125 C to 12 dB puts IIP3 at about -14.3 dBm.
     - IIP3 is budgeted at the highest-gain corner, whichever it is, with
       the full spread over seven corners.
     - Partly covered. The short iip3 bench runs at all seven corners. After
       the sizing ss at -40 C has the most gain (17.7 dB) and the lowest
       intercept (-14.02 dBm, 0.02 dB short), and the spread is 4.1 dB. The
       followers' level now falls with temperature, which keeps the sink's
       headroom at -40 C and MB1's at 125 C. A PTAT pair current from IREF,
       run with ideal sources, narrows the spread to 3.4 dB but is not built
       in the block yet. The row stays open with its attempts recorded under
       "Open rows and attempts".
   * - 22
     - The noise was said to grow as T squared at a constant current, so a
       PTAT bias was credited with three times its worth
     - high
     - The mirror read LNAOUT, so the pair current already rose 1.04 to
       1.38 mA at ss from -40 to 125 C and ML1's gm fell only 15 to 17 %.
     - Each channel's share is 4kT times the noise factor over gm, read from
       the tables at each corner's own current. The PTAT reference is a tilt
       of gm worth about 0.3 dB at 125 C.
     - Covered. baflin/noise.py is that hand model, held to ngspice's budget
       at ss_125 and tt_27 by tests/test_noise.py (total within 0.5 dB, the
       three largest shares within 30 %). The built bias is worth about
       0.2 dB at 125 C on the extraction (Signal path at maximum gain,
       "Open rows and attempts").
   * - 23
     - A schematic with estimated parasitics cannot carry margins that the
       optimiser drives to zero
     - high
     - Extraction moves NF 0.7 to 0.8 dB and S21 1.2 to 1.6 dB at 125 C.
     - The optimiser's loop closes on extraction.
     - Not covered yet; the optimiser comes later. The lever search
       (python -m baflin.levers) already measures its best hand predictions
       on the extraction. There the hand model put RFIN's fixed capacitance
       low for a wider ML2 and wider switches, so points it kept failed Cn or
       S11 once laid out, as this finding says.
   * - 24
     - A PTAT reference on a mirror that reads LNAOUT, with a wider ML2,
       breaks the supply row at ff and 125 C
     - medium
     - The PTAT step, the ACC's 0.4 mA and the reference give 5.4 to 5.5 mA
       at ff and 125 C, and a 500 um ML2 with the mirror error 6.1 to 6.4 mA.
     - MR sees a replica of ML1's drain voltage, and the slope is sized
       against the supply at 125 C.
     - Covered. The bias's replica holds MR's drain on LNAOUT's level, and
       the sizing takes the largest slope at which the worst 125 C supply
       with the ACC's 0.4 mA is 5.5 mA (lna_core page, "Pair bias"). The
       worst corner is ss and 125 C here, not ff. The bias bench checks every
       bias transistor's saturation at the seven corners and both 1.14 V
       crossings.
   * - 25
     - The optimiser at maximum gain before the ACC hides the gain range and
       the load that isolation puts on LNAOUT
     - high
     - Six MB1 instances bring the idle feedthrough floor to about 24 dB.
     - The ACC comes before the optimiser.
     - Covered. MB1's path is switched at its output, between CD1 and RFOUT,
       so LNAOUT carries the same load in every ACC state. Grounding MB1's gate
       instead took S11 to -6 dB (benches/studies/isolation.py). The switch
       costs 0.5 dB of S21 at maximum gain, and the sizing's S21 aim moved
       from 13.0 to 12.5 dB for it (change 4 below).
   * - 26
     - The IIP3 row cannot be afforded inside the optimiser or in CI as
       planned
     - medium
     - A two-tone run on the extracted pair takes 10 to 30 min a corner.
     - IIP3 from the equations' split inside the optimiser, and a reduced
       extraction for sign-off.
     - Not covered yet; the optimiser and the sign-off iip3 bench come later.
   * - 27
     - The sign-off gain benches cannot fit in CI as planned
     - high
     - One gain_ctrl run on the extracted lna_core takes about 30
       core-minutes, and seven corners, 30 samples and five fault copies need
       42 runs.
     - A sign-off gain_ctrl run costs at most about 1.5 core-minutes, on a
       reduced extraction held to the full one.
     - Not covered yet; it comes with the sign-off benches on vglna. The
       tests were brought under 12 min on two cores meanwhile (README, "CI
       time").
   * - 28
     - Current moved from MB1's sink to the pair was credited with NF that
       other rows forbid
     - high
     - 1.5 times the pair current with the sink kept puts the supply at
       6.25 mA at ff and 125 C, and with the sink halved the follower's
       intercept falls 6 dB.
     - MB1's sink stays a free size bounded by IIP3 and S21.
     - Not covered yet; the optimiser's constraints come with the optimiser.
   * - 29
     - The optimiser's extracted IIP3 check was at the wrong corner
     - medium
     - With the PTAT bias the lowest intercept is at ss and 125 C (0.5 dB of
       margin), not at the highest-gain corner.
     - IIP3 is budgeted at its worst corner, and the two-tone check runs
       there and at the highest-gain corner.
     - Not covered yet; the kept candidate's two-tone runs come with the
       optimiser. IIP3 at the lowest VCTRL now runs at the seven corners
       (Analog control circuit, "IIP3 at the lowest VCTRL").
   * - 30
     - The noise scaling from 27 C to 125 C was too small
     - medium
     - F - 1 is 1.45 to 1.49 times larger at the 125 C corners than at tt and
       27 C, not 1.33 times.
     - The NF target is set at the 125 C corners directly.
     - Not covered yet; the optimiser's NF constraint comes with the
       optimiser.
   * - 31
     - MB1's path switched in "when MB2's branch is full" would never switch
       in
     - medium
     - MB2's branch peaks at 30 to 42 % of a full branch, so a comparator at
       full never fires.
     - MB1's path is switched in on MB2's rising step at levels the ACC
       reaches, and the bench prints the switch edge against IB2's peak.
     - Covered. The comparators read MB2's rising step itself, so they fire
       at every corner and sample whatever the branch's peak. MY1 lets go at
       about 7 % of that step and MX1 closes at about 16 %, before IB2's peak
       at the seven corners and in the samples, and the step at MX1 is
       positive everywhere (Analog control circuit, "MB1's switches").
       Each adjacent exchange of ACC outputs is a planted case; two of the
       three are caught (change 6).
   * - 32
     - Two gain-curve statements understated effects
     - low
     - With both switches open at 125 C, MX1's VDS sign moves S21 by up
       to 1.4 dB; IIP3 near 0 dB gain is below 0 V's.
     - Documents corrected.
     - Covered (Analog control circuit).

Changes made in this project
----------------------------

These departures from the plan were made while the pair's bias and the ACC
were built. Each was checked by the run that the last column names.

.. list-table::
   :header-rows: 1
   :widths: 3 30 37 30

   * - No.
     - Change
     - Reason
     - Checked by
   * - 1
     - Rf is res_high_po, not res_xhigh_po.
     - ngspice gives the body of a res_xhigh_po no noise, only its two
       heads, so every bench left Rf's noise out of NF (about 0.2 dB at
       ss_125 by the hand model). res_high_po is noisy throughout in ngspice
       and keeps its temperature coefficient there.
     - A noise run of a 2.95 kOhm res_high_po gave 4kTR within 0.1 %, and a
       res_xhigh_po of the same value only its heads' share. The bias
       resistors RB1, RB2 and RG1 to RG4 stay res_xhigh_po, because CF, CC,
       CG and NB isolate them at 500 MHz.
   * - 2
     - The pair bias adds a level-shifted nfet amplifier, four replica
       fingers and a MOS capacitor to the plan's "replica of ML1's drain
       voltage".
     - A pfet amplifier fed at LNAOUT's level had no room for its tail at ss
       and -40 C and for its output at 125 C. A one-finger replica read ML1
       12 % off at ss and ff at -40 C, because the kit shifts a narrow
       device's threshold more.
     - The bias bench at the seven corners and both 1.14 V crossings, and the
       loop and start-up runs of the lna_core page ("Pair bias").
   * - 3
     - The Cn targets span 450 to 900 MHz, not 460 to 900 MHz.
     - With the hotter pair the low setting's match at ff and 125 C is
       shallow, and no Rf met S11 of -10.5 dB there with the 460 MHz edge.
     - make size converges with the 450 MHz edge (Signal path at maximum
       gain, "First sizing").
   * - 4
     - MB1's idle path is cut at its output by a series switch MX1 between CD1
       and RFOUT with a shunt switch MY1, not at its gate, and the sizing aims
       S21 at 12.5 dB instead of 13.0 dB.
     - A grounded gate hangs CG1 on LNAOUT and took S11 at the lowest VCTRL
       to -6.0 dB. The output switch sits at 0 V DC with its gate at VDD and
       leaves LNAOUT alone, but costs 0.5 dB of S21 at maximum gain, so with
       six MB1 instances ff_125 reaches 12.61 dB, and no count reached 13.0 dB.
       The limit of 12 dB is unchanged.
     - benches/studies/isolation.py at tt_27, and make size, which returns
       the committed sizing with the new aim.
   * - 5
     - The ACC's lower thresholds are nfet pairs on lifted signals and its
       upper ones pfet pairs, and its branch currents are differences of
       steps rather than a chain of pairs.
     - A pfet pair's output must stay above its fold, which the lowest taps
       cannot give, and two stacked pfet pairs have no headroom at ss and
       -40 C. A difference of two steps lets each branch rise and fall on
       thresholds of its own.
     - python -m baflin.acc and the gain_ctrl bench at the seven corners
       (Analog control circuit).
   * - 6
     - MB1's switches are driven from MB2's rising step at about 7 % (MY1)
       and 16 % (MX1) of it, not at a tenth and a half, and ISO's chain starts
       on a weak inverter.
     - At a half the curve fell 0.09 to 1.3 dB before MX1 closed, because MB2's
       path is full at a few percent of its branch and MB3's falling tail is
       then left uncovered. At 19 % it still fell at ff_m40, and at 9 % the
       exchange of MB2's and MB3's outputs no longer showed at ss_125. The
       comparator's slow edge straight into ISO's large inverter drew up to
       130 uA. The plateaus of MB2 and MB3 stay lifted by the next branch's
       tail (Analog control circuit, "Plateaus against the ladders").
     - The gain_ctrl bench on the schematic at the seven corners and with the
       swap patches at three, on the extraction at six corners and in 60
       mismatch samples (Analog control circuit, "MB1's switches").

Cases from the second reading of the plan
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 55 21 21

   * - No.
     - Case
     - Found here
     - State
   * - 1
     - A constant-sum current handover makes the gain fall as VCTRL rises
       (Baflin architecture, "Analog control circuit"). With R = 150 ohm and
       MB1 at 20 mS for 3 mA, RFOUT's load is about 30 mS, so the gain at the
       end of the MB2 to MB1 handover is 20/(20 + 29.7) = 0.402. Just before
       it, MB1 has 2.9 mA (19.7 mS) and MB2 has 0.1 mA (about 2.2 mS), and
       MB2's ladder adds about 0.6 mS of drive, so the gain is
       20.3/49.6 = 0.409. S21 falls by about 0.14 dB against the 0.01 dB
       limit. Suggested fix: drop the constant sum, set the sink currents so
       that the incoming path's gain rise always exceeds the outgoing path's
       loss, and prove the four-follower curve at all corners before layout.
     - Holds, and the fall is larger. ``make study-handover`` runs four
       nfet_03v3_nvt followers (100/0.5 um) with their DC blocks, the three
       ladders and 50 ohm at tt, 27 C. With the sum held at 3 mA, S21 falls
       0.585 dB from I1 = 2.34 mA to 3 mA. Holding the outgoing sink at 3 mA up
       to I1 = 2.7 mA makes it 0.799 dB.
     - Not built yet. The rule is written in the notes "Analog control
       circuit" and in the reason of baflin:cells:acc on the pending list.
   * - 2
     - S11 is never checked with the MIM capacitors off their nominal value
       (Baflin architecture, "Studies outside CI" and "Input pair and Cn
       array"). The kit's tt, ss and ff sections keep capacitors typical, so
       the seven corners never move Cn. A Cn 10 % low moves the match up by
       about 25 MHz and S11 at 470 MHz to about -8 dB. The low setting already
       has all of Cn switched in, so no other setting can recover it.
       Suggested fix: run the full S11 sweep in all three settings with
       capacitors and resistors low and high at the crossings, and size Cn and
       the band overlap to pass there.
     - Holds in direction and was fixed at the other end. The
       lna_core_look bench at four crossings (lna_core page, "Crossings")
       moves S11 at 470 MHz from -15.2 to -12.8 dB with
       resistors and capacitors low at tt, 27 C. An earlier sizing kept
       470 MHz but missed at 850 MHz (-9.7 dB) at that crossing.
     - Fixed for lna_core. The crossings are part of the sizing runs, and
       every crossing meets -10 dB from 470 to 880 MHz with 2.8 dB in hand.
       The whole block's crossings wait for the sparam bench
       (baflin:study:crossings).
