Design review
=============

The plan ("irvex architecture") was reviewed before any design work, and so was every later change to it before it
was built, except the rule of rows 74 to 79 and the ihp-sg13g2 kit of rows 80 to 83, which were reviewed in their
first built versions. Each finding was shown
with a concrete case, most of them worked with short ngspice, OpenSTA or Yosys runs. The runs behind rows 13 to 19
are given in "irvex noise" (section "Runs behind these figures"), and those behind row 15 in "Alpha-power fit"
(section "Pull-up threshold"). Rows 31 to 41 come from the review of the history rule, worked with ngspice runs of
nor3_4 and of decks written in the form of the sign-off bench. Rows 42 to 51 come from the review of the change that
added a21oi_2, mux2_1 and fa_1 and the kit corners, worked with ngspice runs of fa_1 and a21oi_2 and with made-up
pending rows. Row 51 was found by a probe of fa_1 while that review ran. Rows 52 to 61 come from the review of the
change that extends the input slews per corner, carries windows within a slew row, leaves failed cells out of the
merge and adds the droop grid and its histograms. That review read the code of commits 86e63d1 and cd9cba5 and the
fa_1 logs of a first grid run that was stopped for it, and ran no simulation. Rows 62 to 73 come from the review of
the alpha-power fit's design before it was built. That review read the design, the requirements and the first draft
of lib/irvex/fit.tcl and alpha.tcl, and ran no simulation. Its estimates in row 62 were replaced by the runs named
there. Rows 74 to 79 come from the review of the rule that takes an arc with a negative K out of its cell's fit.
That review read commit 568347e, the note and the requirements, and replayed the fit of fa_1 and xor2_1 on deck logs
already simulated by make fit-grid and make alpha-power, with no new simulation. It also planted four bugs in a
scratch copy of the rule, none of which the tests of that commit caught. Rows 80 to 83 come from the review of the
ihp-sg13g2 kit, its CI configuration and the pending check across two kits, in commit 3bcb979 and the work after it.
That review read the code, ran the tcltest files it touched, ran short arc decks on one core at the midpoints of the
first load interval and judged made-up pending rows. Rows 84 to 88 come from the review of the design of irvex path
(the path playback note) before it was built. That review ran OpenSTA 3.1.0 and ngspice on parity4 mapped by hand
onto both kits, with our hot_1v0 and hot_1v2 libraries and decks that write_path_spice wrote, and read OpenSTA's
SDF writer and reader. Row 89 was found while the analytic noise command was built, and rows 90 to 93 come from the
review of its fix, the kit's fit load, in its first built version before it was committed. That review read the
change, the IHP fit it wrote and the noise command's report, reran the earlier IHP fit at 125 C in a scratch folder,
and ran ngspice at 125 C and 1.0 V on sg13g2_xor2_1 and sg13g2_inv_1 at the loads that the noise model reads, where
the fitted T_s came within +2.4 and -1.9 % with the same faster edge. Row 95 comes from the review of the change to the
pin capacitance before it was built, with runs of the heavily loaded path of tests/path.test on patched samples and
of capacitance decks at every CI corner. Its other findings are limits of the change, and the characterisation note
(section "Input capacitance") gives them with their figures.

The table keeps every finding that held, with its failing case, its fix or the reason for none, and the test or run
that covers it. Where nothing covers the case yet, the last column says "not covered yet" and names the
signoff/pending row that keeps it open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - 1
     - A whole-table alpha-power fit of sky130 xor2_1 at 27 C over 0.6 to 1.8 V missed unseen points by 62 to 106 %.
     - serious
     - Fit each arc, temperature and load over the region the noise model reads, on supplies above the pull-up
       threshold, dropping the lowest supply while the fit misses.
     - not covered yet, not built: irvex:fit:alpha-power
   * - 2
     - With one supply per temperature, Vth and alpha are not determined.
     - serious
     - At least three supplies per temperature, or a named error.
     - not covered yet, not built: irvex:fit:alpha-power, irvex:fit:cold-supplies
   * - 3
     - At cold_0v6, inv_1 delays run to 299 us and slews to 477 us, past any fixed window and the kit's 1.5 ns index.
     - serious
     - Windows sized from the drive current with a count-limited retry, one edge per window, the step a fixed share of
       the window. Index extension below the pull-up threshold.
     - not covered yet. The window rule of decks/edge.sp has run only above the pull-up threshold, because cold_1v2
       lies above it, and the index extension is not built: irvex:fit:subthreshold
   * - 4
     - At the default noise corners 1 - p is 0.0004 to 0.02, so a deck with no noise passes the 0.03 bound.
     - serious
     - Mark only discriminating cases, add sigma 0.4 and a low-supply case.
     - not covered yet, not built: irvex:noise:playback
   * - 5
     - A non_unate group with no ``when`` held no state, and STA timed IHP xor2_1 with the 139 ps default arc against
       the 86 ps state that the deck plays.
     - serious
     - A non_unate group holds the states of both senses. sta/path.tcl turns off the default arcs.
     - tests/arcs.test (kit-1.6, the IHP xor2_1 groups). The STA part is not covered yet, not built:
       irvex:path:command
   * - 6
     - At T_n = 10 ps both fa_1 outputs filter the noise completely, so the study cannot show two rates.
     - serious
     - Use the setting of "Modeling multi-output filtering effects in PCMOS" (sections IV-A and IV-B), 0.5 ns noise
       steps and sigma 0.2 V.
     - not covered yet, not built: irvex:noise:fa1-outputs, with the rules of rows 13, 14 and 16 to 19
   * - 7
     - Plain and extracted builds of tt_025C_1v80 wrote the same files.
     - serious
     - The netlist mode is part of every path and library name.
     - not covered yet, because the extracted mode is not built: irvex:kit:extracted
   * - 8
     - The CI budget was 20 to 30 minutes short.
     - serious
     - Budget from measured times, and make check prints each step's time.
     - make check prints every step's time. The CI run of this release is given in "Characterisation" (section
       "Results").
   * - 9
     - At -tn 50p on IHP cold_1v2, equation (3) amplified the noise by sqrt(50/18).
     - moderate
     - sigma_eq = sigma sqrt(min(1, T_n / T_s)).
     - tests/noise_model.test (equation3-1.2 and equation3-1.3, T_n / T_s just either side of 1 and T_n = 2 T_s)
   * - 10
     - Yosys cannot read parity4.v, which instantiates the kit-neutral XOR2 and INV.
     - moderate
     - Read behavioural XOR2 and INV first, flatten, then map with abc -liberty.
     - yosys/neutral_cells.v, tests/map.test and make map in every CI run
   * - 11
     - A noise period of 178.5 T_n read the output between samples, at 1/sqrt(2) of the noise RMS.
     - moderate
     - The period is a whole number of T_n and the output is read at a sample time.
     - not covered yet, not built: irvex:noise:playback
   * - 12
     - ``option temp`` followed by ``reset`` in a ``.control`` loop left the 27 C delays at every temperature.
     - moderate
     - Every deck sets ``.temp``, one temperature a deck.
     - decks/cell.sp, which decks/arc.sp and decks/capacitance.sp share, and tests/deck.test (deck-2.1)
   * - 13
     - The fa_1 outputs are read at a noise sample time, so two pure delays of 0.5 and 0.75 ns see 0.200 and 0.141 V
       RMS and give error rates of 0.0122 and 0.00073, whose 95 % intervals at 2000 samples separate with no filtering
       at all.
     - serious
     - Read both outputs at one seeded random instant, uniform over a read window of whole noise steps.
     - not covered yet, not built: irvex:noise:fa1-read-phase
   * - 14
     - With the paper's 2 ns period and the noise off, fa_1 at 0.9 V counted 1037 SUM and 888 COUT errors in 2000
       periods at 27 C, and 491 SUM errors and none at COUT at 125 C.
     - serious
     - Run at hot_0v9 with a period of at least 1.5 times the slower output's delay, a read window after 1.5 times its
       settling time, and a noise-off run that must count no errors.
     - not covered yet, not built: irvex:noise:fa1-settling
   * - 15
     - At -40 C only 1.2 and 1.8 V of the requirements' grid lie above the pull-up threshold (1.031 V at 50 mV), so
       every cell would be refused there, and at 27 C and 125 C no supply could be dropped after a miss.
     - serious
     - Fit-only supplies of 1.35 and 1.65 V for sky130A, apart from the unseen points, and a -40 C fit in CI.
     - not covered yet, not built: irvex:fit:cold-supplies
   * - 16
     - In the fa_1 study at sigma 0.2 V and T_n = 0.5 ns, equation (3) leaves predicted rates of 8.2e-7 (COUT) and
       3.7e-8 (SUM), which need about 1.1e7 periods to separate. At sigma 0.5 V the same deck separates them in 1999
       periods.
     - serious
     - Take the smallest sigma whose predicted rates separate within 2000 periods, fail with a named error when none
       up to 0.6 V does, and keep sigma 0.2 V as information.
     - not covered yet, not built: irvex:noise:fa1-sigma
   * - 17
     - In the fa_1 study with the window from 4.0 ns, the noise-off run counts nothing, yet at sigma 0.4 V SUM counts
       23 errors in 1016 periods after a change of A against 1 in 983 without, because the noise makes edges late.
     - moderate
     - Count the periods with and without a change of A apart, take the rates from the latter, and fail when the two
       classes disagree.
     - not covered yet, not built: irvex:noise:fa1-late-edges
   * - 18
     - One fa_1 study case with its noise-off run is estimated to take about 750 s on one core, which the CI budget
       lacks, and no fit or table gives fa_1's T_s at hot_0v9.
     - moderate
     - A make check step on two cores (about 6.5 minutes, also an estimate), and fa_1 at 125 C in the CI fit sample.
     - not covered yet, not built: irvex:noise:fa1-ci
   * - 19
     - fa_1 settling was measured with a 50 ps edge, but the study's A edge is a 0.5 ns segment, after which SUM
       settles 3.84 ns into the period, so the window must start at 6.0 ns, not 5.5 ns. No rule gave the 7.5 ns
       period.
     - minor
     - Measure settling with the study's own edge from the period start, fix the window at four noise steps and take
       the period as the window's end.
     - not covered yet, not built: irvex:noise:fa1-settling
   * - 20
     - Moving the arc deck from both edges in one transient to one transient per edge, each from the DC operating
       point, does not bring nor3_4 within the bound at cold_1v2. Its A to Y rise delay at 45.6 ps and 1.1 fF moves
       from 457.5 ps (-14.5 %) to 593.8 ps (+10.9 %) against signoff's 535.4 ps.
     - serious
     - None in the deck. nor3_4 was left out of the written library. The arcs decks of signoff 1.6c start every edge
       from the DC point as ours do, and give 593.6 ps here against our 593.8 ps, so nor3_4 is back in the library.
     - the arcs check of signoff in every CI run, which holds this item. nor3_4 passes at all three CI corners in the
       run of commit d53ad12 ("Characterisation", section "History before each edge").
   * - 21
     - At -40 C the DC voltage of a floating nor3_4 stack node is 0.598 V with the default gmin and 0.510 V with
       1e-15, which moves the delay by 2.2 %.
     - moderate
     - Fix gmin at 1e-12 in every deck and say so in the note.
     - tests/deck.test (deck-2.9, gmin in the arc and capacitance decks)
   * - 22
     - A step of the sum of both windows over 800 is too coarse for the faster edge. nor3_4's slew at cold
       (202 ps, 41 fF) came out 4.1 % high and buf_1's delay at cold 1.6 % low against converged runs.
     - moderate
     - Each transient takes a step of at most its own window over 800.
     - tests/limits.test (limits-4.1 halves the step at one point of inv_1 and xor2_1 at cold_1v2 and bounds the
       change at 0.25 %, limits-1.1 checks the step of one point against its formula)
   * - 23
     - A table from DC starts is the slow end of the history range. nor3_4 at cold (10 ps, 0.5 fF) switches in 378 ps
       one window after the opposite edge and in 558 ps from DC.
     - moderate
     - State the limit where tables are read for recently toggled cells.
     - ``make hold-study`` gives the spread at one point per corner, in "Characterisation" (section "History
       before each edge"). tests/history.test (history-3.5) plays nor3_4 with the rule and after 3 and 30 ns.
   * - 24
     - The figure of 577 ps after a 10 us hold was a step artefact. With the state carried by ``.ic`` it is 592.0 ps.
     - minor
     - Figures corrected. The ``.ic`` decks are gone, and the hold figures now come from ``irvex hold``.
     - tests/history.test (history-3.5 compares the 3 ns hold figure with the hand-written deck
       tests/cases/nor3_hold.sp)
   * - 25
     - The capacitance deck shares the case template, and its charge limits assumed one transient of two windows.
     - minor
     - Each transient integrates the input charge over its own window.
     - tests/capacitance.test (capacitance-1.2, 1.3 and 2.1 to 2.3). Pin B of nand2_1 falls short of its DC charge
       within the window, a listed miss: test:capacitance.test:capacitance-2.4
   * - 26
     - The pending rule judged a row by words in its key. A missed path written as irvex:left-out:parity4/hot_1v0
       passed, and so did a failing gate test listed as test:fit.test:fit-2.1 and a fit dropped in CI with no row.
     - serious
     - A fixed table of the accuracy gates with their signoff checks and ``gate`` tcltest cases. One left-out form
       with a number, accepted only while the part is absent. An absent part with no row fails. Left-out CI cells are
       signed off in a side build, and a row whose part now passes fails.
     - tests/pending.test (pending-2.1 to 2.15 for the gates and their ``gate`` cases, among them 2.7 for the listed
       fit-2.1 and 2.9 for the left-out path, and pending-3.1 to 3.11 for the left-out form, the side build and an
       absent part with no row) and the pending step of make check. A fit dropped from build/fit is not covered yet,
       because the fit is not built: irvex:fit:alpha-power. A not-built row under a key of its own still excuses a
       built gate, a listed miss: test:pending.test:pending-4.5
   * - 27
     - The hold sweep for stacked cells finds only the DC point again. nor3_4's A to Y rise at cold_1v2 took 608 ps
       from DC and 461 to 585 ps after holds of 0.1 to 100 ns, and the bench then gave 535 ps.
     - serious
     - One history rule for every cell, the sign-off bench's, read from the decks it leaves, with the DC-point delay
       given beside stacked cells. The bench of signoff 1.6c starts each edge from the DC point of the previous
       vector, so that is the rule.
     - ``irvex history`` (``make history-study``) and tests/history.test (history-1.1 to 1.13 for the reader,
       history-2.1 and 2.2 for the deck text)
   * - 28
     - The CI budget counted one transient for both edges, so the sample's cost doubles with one edge a transient.
     - serious
     - A budget rebuilt from the measured sample, a 45 minute ceiling, and a sample that shrinks by cells only.
     - make check prints every step's time. The CI run of this release is given in "Characterisation" (section
       "Results").
   * - 29
     - Splitting a deck could change its values, if a point's window came from the point before it.
     - serious
     - Every window sized from its own point, and a test that a deck written whole and split gives identical values.
     - tests/schedule.test (schedule-3.1, a deck written whole and split gives identical values). limits-1.1 checks
       one window against its own point's formula.
   * - 30
     - The scheduling ratio could not fail for scheduling, because any pool that never idles finishes within the
       summed time over the workers plus the longest deck.
     - moderate
     - The ratio of wall time to summed time over the workers plus one model load, decks split by share and ranked by
       cost, and a planner test that fails with splitting off.
     - tests/schedule.test (schedule-2.3, and schedule-2.4, which applies tests/faults/no_deck_split.patch to a copy
       and shows that the planner case then fails), tests/pool.test (pool-3.1 and pool-3.2, jobs of unequal length
       in both orders), schedule-5.1 and 5.2 for the limit, and the benchmark step of make check
   * - 31
     - The bench reader looked at the arcs deck alone. An ``.ic`` on two nor3_4 stack nodes in the included netlist
       passed every stated rule and gave 532.7 ps against 593.6 ps from the DC point.
     - moderate
     - Follow every include outside the kit's tree and fail on ``.ic`` or ``.nodeset`` there.
     - tests/history.test (history-1.6 and 1.7)
   * - 32
     - The reader judged the cell's inputs only. A pull on the output that forced Y for 100 ps gave 532.6 ps, the
       delay of a 3 ns hold.
     - moderate
     - Every independent source is judged. Exactly one changes in a transient, once, and a source form the reader
       does not know fails.
     - tests/history.test (history-1.8, 1.10)
   * - 33
     - A PWL that ends in ``r=0`` repeats. With one listed change, A fell at 158.8 ps and again at 458.8 ps.
     - minor
     - Any keyword inside a PWL fails, and so do pulse, sin and exp sources.
     - tests/history.test (history-1.10)
   * - 34
     - An ``alter @v[pwl]`` survives ``destroy all``, so a ramp left on B by one transient plays again in the next.
     - minor
     - The reader carries each source's state from one transient to the next.
     - tests/history.test (history-1.9)
   * - 35
     - The leads first given for the bench (96 to 917 ps) were read from one deck.
     - minor
     - The leads are taken from the reader's output over all decks.
     - ``make history-study``, in "Characterisation" (section "History before each edge")
   * - 36
     - Nothing checked that the toggled state had settled before the measured edge. At 15.8 fF a 2 ns hold left Y at
       0.977 V and gave 53.3 ps against 66.3 ps from DC, all of it from the unsettled output.
     - moderate
     - A hold deck measures the output where the edge starts, and the study prints the hold as unsettled when it is
       more than 1 % of the supply from its previous level.
     - tests/history.test (history-3.1, a level just inside and just past the limit)
   * - 37
     - A test of the rule against a 3 ns hold alone misses a rule moved to a hold of 6 ns or more.
     - minor
     - The deck text of the rule is checked, and the ngspice case plays a 30 ns hold as well, so only a rule moved
       to a hold above 30 ns would pass it.
     - tests/history.test (history-2.1 and history-3.5)
   * - 38
     - The figures of the design (608 ps from DC, 546 ps after 3 ns) were not from today's deck.
     - minor
     - Figures are quoted from the study's run.
     - "Characterisation" (section "History before each edge")
   * - 39
     - The old hold deck counted the hold from ramp start to ramp start, and its point lay between grid points.
     - minor
     - The hold counts from the end of the toggle to the start of the measured edge, at a grid point, and the old
       deck is gone.
     - ``make hold-study``
   * - 40
     - The hold study had no timing sense, so xor2_1 B to X could not pick its side state or its library value.
     - moderate
     - ``irvex hold`` takes ``-sense`` and ``-output`` and refuses an arc that needs them.
     - tests/history.test (history-3.3)
   * - 41
     - A hold deck steps through the hold at the edge's step. 100 ns took 41 s and 340 MB, and 1 us would take
       minutes and gigabytes.
     - minor
     - Holds are limited to 100 ns.
     - tests/history.test (history-2.3, a hold just past the limit)
   * - 42
     - ``make hold-study`` stopped at fa_1. After a 1 ns hold at cold_1v2, SUM was still at 1.247 V when A rose, so
       ``delay_up`` never crossed, ngspice printed a measure error and the whole study failed.
     - serious
     - A hold deck measures the output level first and skips the delay and slew of an unsettled edge, which print as
       ``unsettled``. The study fails when a printed delay and the level disagree.
     - tests/history.test (history-3.1b, history-3.6)
   * - 43
     - fa_1 CIN to SUM with A and B high has no floating stack node, because CIN is the top device of the
       three-NMOS stack. The rule and holds of 1 and 10 ns gave 105.13 ps at tt_025C_1v80.
     - moderate
     - The study plays A to SUM rise with B and CIN high, A being the bottom device.
     - ``make hold-study``, in "Characterisation" (section "History before each edge")
   * - 44
     - The second capacitance method missed 0.5 % on most fa_1 edges (A fall -1.46 %, B fall -2.44 %).
     - moderate
     - The second method had too few steps for fa_1 and probed too fast for leakage-held nodes. It now probes at
       10 Hz on 600 steps and compares A, whose rise agrees. A fall misses by 1.26 % because leakage-held stack
       nodes are still moving when the window ends, and stays in as a listed test case.
     - tests/capacitance.test (capacitance-4.3, and 4.4 listed in signoff/pending)
   * - 45
     - Choosing the capacitance state that toggles the most outputs changes nothing, because the first state of each
       fa_1 input already toggles COUT and SUM.
     - minor
     - The rule was not built, and a test pins that each state toggles both outputs.
     - tests/capacitance.test (capacitance-4.1)
   * - 46
     - ``unlisted_parts`` counted a present row under any name, so ``sky130:liberty:hot_1v2/present`` hid a lost
       hot_1v2 library of the CI run.
     - moderate
     - Only rows of the run's own configuration, named by ``-configuration``, count for the run.
     - tests/pending.test (pending-8.1)
   * - 47
     - A rule of "not built yet" for rows of another configuration accepted a cell row that hides an accuracy miss,
       and refused the measured-error row that signoff asks for.
     - moderate
     - A row of another configuration is judged against that configuration's own file. A corner without a lib
       stands as not built yet, and a cell row gives its measured error at a corner with a lib.
     - tests/pending.test (pending-8.2 to 8.9)
   * - 48
     - Splitting decks by weighted transients rewrote the line that the planted planner fault patches, and decks of
       the planner tests name no cell.
     - moderate
     - The planted fault patches the new line, and a deck without a weight weighs 1.
     - tests/schedule.test (schedule-2.4, 2.10, 2.11)
   * - 49
     - fa_1 figures came from tt_025C_1v80 only. At cold_1v2 the SUM fall with B and CIN low took 1.8 ns against a
       first window of 0.24 ns, and settled only on the fourth and last doubling.
     - moderate
     - fa_1 has its own self capacitance of 10 fF, which lengthens its windows at every corner. At cold_1v2 the first
       slew row then settles within two doublings.
     - tests/kit.test (corners-4.1, 4.3)
   * - 50
     - The fa_1 hold arc named no output, and CIN drives both COUT and SUM.
     - minor
     - The arc is given with ``-output SUM -sense positive_unate``.
     - ``make hold-study``
   * - 51
     - A case set only its own output's load, so the other output kept the last load of the case before. fa_1 B to
       SUM (A low, CIN high) gave 330.4 ps after a COUT case that ended on 156.6 fF and 347.6 ps alone.
     - serious
     - Every case sets every output to the point's load, as the sign-off bench does.
     - tests/schedule.test (schedule-3.5), tests/deck.test (deck-2.10)
   * - 52
     - ``make grid`` could not fail on the verdict. ``signoff run`` was piped into tee, so a SIGNOFF FAIL left the
       target at status 0 and the histograms were drawn from the failed report.
     - serious
     - grid-signoff checks the last line for SIGNOFF PASS or SIGNOFF OPEN before it writes the histograms, and
       ``make grid`` runs the fit and the judgement in order.
     - tests/cli.test (cli-3.1, 3.2)
   * - 53
     - The committed sample would go stale, because the extension adds two slews to the tt_025C_1v80 index
       (inv_1 reached 1.908 ns there) and max_transition becomes 3.45759.
     - serious
     - The sample is rebuilt with ``make samples`` on the new code and committed with it.
     - signoff's rebuilt check in ``bash .ci/run``
   * - 54
     - The doublings of one load were carried as a factor into the larger loads of the row. fa_1 SUM at cold_0v6
       carried 16 times into 155.65 fF, a first window of 444.7 us for a 25.0 us delay with about 9 steps across its
       slew.
     - serious
     - The next load starts from the larger of its own window and the window the last load settled in, since the
       slow inner delay does not grow with the load.
     - tests/limits.test (limits-2.3, 2.5)
   * - 55
     - A window sized from the output's drive can be far too long for a multi-stage edge. fa_1 SUM rise at cold_0v6
       drew 142 pA at the probe and got 266 us for a 2.68 us delay, a 0.333 us step across a 2.86 us slew.
     - moderate
     - An edge whose slew spans fewer than 10 steps runs a second transient at its slew over 20 (row 94).
     - tests/limits.test (limits-4.2, 4.3)
   * - 56
     - An unsettled point doubled its window once more after its last try, and with the carried factor the loads
       after it grew without bound.
     - moderate
     - No doubling after the last try, and the floor of row 54 carries the last window tried.
     - tests/limits.test (limits-2.6)
   * - 57
     - The extended index depends on the cells of the run. inv_8 alone at tt_025C_1v80 reaches 1.384 ns and keeps the
       kit's last slew of 1.5 ns, where with inv_1 in the run it gets 3.46 ns.
     - moderate
     - None. A path's input slews come from the cells its library holds, so each run extends to its own cells. The
       characterisation note says so.
     - doc/characterisation.rst, section "Input slews past the kit's index"
   * - 58
     - An extension that could not be made raised out of the whole fit, so no corner wrote a fragment.
     - minor
     - The error fails that corner's cells with its message, in their .failed files.
     - tests/characterise.test (characterise-4.13)
   * - 59
     - The histogram gave only a signed median, where signoff's reference check bounds the median of magnitudes.
       Errors of -30, -1 and +30 % read -1 %.
     - minor
     - The table gives the median of magnitudes beside the signed median.
     - tests/histogram.test (histogram-2.4)
   * - 60
     - The note claimed grid results and pending rows were settled before the grid had run, and the histogram's label
       named a commit even for a dirty tree.
     - minor
     - The grid figures and the removal of the grid rows follow the run, and the label is ``git describe --always
       --dirty``.
     - the grid run of commit cd9cba5
   * - 61
     - Progress restarted at deck 1 in each round with no round named.
     - minor
     - Each line names its round. A reporter that fails still stops the pool with running children, which we left.
     - tests/pool.test (pool-1.3, 1.4)
   * - 62
     - The draft fitted a Vth and alpha for every arc and load, where the requirements' command and its issue ask for
       one Vth and alpha per cell and temperature, with K1 and K2 per input. The extra freedom hid how far the asked
       model misses.
     - serious
     - One Vth and alpha per cell and temperature, shared by all its arcs and loads, with K1 and K2 per arc and load.
       The shared fit misses where one pair must follow both the pull-up and the pull-down edge. The alpha-power fit
       note gives the measured misses (section "Results").
     - tests/alpha.test (alpha-1.x), the fit of make check
   * - 63
     - A dropped supply left no row, so a fit narrowed from 0.9 to 1.35 V passed CI with its range unnoted.
     - serious
     - Each dropped supply is a part of the run, CELL/fit_TEMPERATURE/supply_SUPPLY, that stands on the list with the
       error of the fit that dropped it, and the pending check fails while it is absent with no row.
     - tests/pending.test (section FIT ROWS), tests/fit.test (fit-8.x)
   * - 64
     - No unseen point lay at T_n between two fitted loads, which is the point the noise model reads, and no point
       tested the slew alone at a fitted load.
     - serious
     - The unseen decks run 1, 1.5, 2.5, 3.5 and 4 T_n at the fitted loads and the midpoints between them, and every
       point counts unless its supply, slew and load are all fitted ones.
     - tests/fit.test (fit-6.x)
   * - 65
     - The gate could never fail CI, because every miss became a left-out row. A temperature whose arcs all missed
       would pass after judging nothing.
     - serious
     - The pending check fails when a fit temperature has no written arc.
     - tests/fit.test (gate cases fit-11.x)
   * - 66
     - Levenberg-Marquardt clamped its joint step at a bound, so a case just past a bound crawled to the iteration
       limit instead of ending on the bound. The normal matrix of Vth and alpha was never checked.
     - moderate
     - A parameter on its bound with its descent pointing outward is held while the other moves, and a singular
       normal matrix of Vth and alpha fails as FIT_SINGULAR. A fit that converges within the limit passes, so the
       count may reach the limit on the converging step.
     - tests/alpha.test (alpha-2.5 and alpha-2.9 failed before the hold)
   * - 67
     - A miss could mean a training miss or an unseen miss, and the two give different supply ranges.
     - moderate
     - Only training points and named failures drop a supply. Unseen points judge the result and never choose it.
     - doc/fit.rst, section "Design"
   * - 68
     - A fit that failed by name had no error to give first on its pending row.
     - moderate
     - A named failure keeps the values the fit ended with, and its row gives their worst training error.
     - tests/fit.test (fit-7.x)
   * - 69
     - A row for a fit outside the CI sample was undecided in CI.
     - moderate
     - In CI such a row is accepted as outside the run. make fit-grid judges it against its own fit.
     - tests/pending.test (section FIT ROWS)
   * - 70
     - The fit takes the slowest side state at each point, which makes T_s and so the filtered noise larger than the
       state the path plays, and the maximum over states can bend where two states cross.
     - moderate
     - None in this release. It matches our Liberty tables, and the analytic noise model reads the slowest state from
       the fit and from the table alike.
     - tests/noise_model.test (table-1.3) holds the slowest state. Its effect on p is measured only by the playback,
       which is not built yet: irvex:noise:playback
   * - 71
     - The fitter had no tests of its limits, its worst picks or its inputs.
     - serious
     - tests/alpha.test and tests/fit.test cover each limit from both sides, each worst pick in both orders, and
       missing and garbled inputs.
     - tests/alpha.test, tests/fit.test
   * - 72
     - Least squares minimise the RMS share, while the gate bounds the worst share.
     - minor
     - None. We keep plain least squares as the requirements' fitter, and the note says so.
     - doc/fit.rst, section "Design"
   * - 73
     - The slew convention of t_in and the source of the path load were not stated.
     - minor
     - t_in is the Liberty slew with the kit's thresholds and derate. The path load is a kit value with its source in
       a comment, and the fit prints it.
     - doc/fit.rst, section "Design"
   * - 74
     - Supplies are dropped before an arc is taken out, so a negative K that goes away on fewer supplies still costs
       every arc of the cell its low supplies, and the arc with the negative K is then written. xor2_1 at 125 C drops
       0.9 V for K1 of B-X_fall@0, where taking B-X_fall out would let the other three arcs pass from 1.2 V.
     - serious
     - The order stays supplies first and the note says why. It is the order of the fit's requirements, and it keeps
       every arc that a path through the cell needs. The dropped supplies stand on signoff/pending.
     - doc/fit.rst, section "Design", and the supply rows of signoff/pending
   * - 75
     - Every arc taken out in one round carried the message of the first negative constant, often another arc's, and
       the message read as a supply limit.
     - moderate
     - Each taken-out arc names its own negative constants, and its message says it was taken out of the cell's fit.
     - tests/fit.test (fit-8.5, fit-8.7)
   * - 76
     - A whole arc is taken out when only some of its loads are negative.
     - moderate
     - None. T_s is read between neighbouring loads from the smallest up to the fit load, so an arc with a gap in its
       loads could not be read there. The note says so.
     - doc/fit.rst, section "Design"
   * - 77
     - The note said a negative K1 is a delay that falls as the input slows, while the fa_1 A-SUM fall delay rises
       with slew and its K1 still came out negative, and it counted negative constants from messages that name only
       the first.
     - moderate
     - The note now says that a negative K marks an arc that the shared Vth and alpha cannot follow, and gives no
       count.
     - doc/fit.rst, section "Design"
   * - 78
     - The tests missed four planted bugs in the rule: only a single last arc kept, arcs taken out on any failure
       code, the remaining arcs counted over all points, and one round only.
     - moderate
     - Cases with a scripted fit for two rounds, for two arcs both negative, for the arcs counted in the fit, and for
       the other failure codes. Each fails under its planted bug.
     - tests/fit.test (fit-8.7 to fit-8.10)
   * - 79
     - The per-temperature summary said "passed" with a Vth and alpha fitted over only some of the cell's arcs.
     - minor
     - The line names the arcs the fit was made without.
     - tests/fit.test (fit-8.11)
   * - 80
     - The load halvings of commit 3bcb979 covered only the cells where signoff's one point between grid points
       missed, and even those still missed between their own points. At hot_1v0 inv_8 A to Y rise at 796 ps and
       47.55 fF gave 157.6 ps against 184.0 ps (-14.3 %), and nor3_2 C to Y fall at 3125 ps and 6.725 fF missed by
       5.5 % on its doubled load axis. The delay bends within the first load interval, so a halving only halves the
       error there.
     - serious
     - The first load interval of every cell is split into five intervals of one ratio in place of the load halvings,
       checked by the index study at hot_1v0 and typ_1p20V_25C. Every table of one side state then holds the bound
       but one of mux2_1. The output slew of a group of several states still jumps where its slowest state changes,
       which no index can interpolate, and stands on signoff/pending.
     - doc/characterisation.rst, section "ihp-sg13g2", tests/characterise.test (characterise-1.7 to 1.9), and
       irvex:index:state-slews
   * - 81
     - The row irvex:fit:ihp-sg13g2, worded as not built yet, kept the built unseen-points gate of the IHP fit on the
       list, because the gate table ties only irvex:fit:alpha-power to that gate.
     - serious
     - make check fits sg13g2_xor2_1 and inv_1 at -40 and 125 C and judges them with -fits, and the row is gone. The
       general case stays the listed miss pending-4.5.
     - make check, step "alpha-power fit ihp-sg13g2"
   * - 82
     - A fit row of a sky130A cell that no make check run fits passed the IHP run with the words "judged by that
       kit's run", though only make fit-grid judges it.
     - moderate
     - Such a row now reads "not judged in this kit's run". The rows of make fit-grid are judged by that target, as
       before.
     - tests/pending.test (pending-11.1)
   * - 83
     - make hold-study KIT=ihp-sg13g2 ran nothing and passed, since no hold arcs were set for the kit.
     - minor
     - The IHP hold arcs are nor3_2 A rise, xor2_1 B negative rise and a21oi_2 A1 rise, and the target fails on an
       empty list. The IHP hold study has not been run.
     - make -n hold-study KIT=ihp-sg13g2
   * - 84
     - OpenSTA's SDF reader lets an IOPATH without COND annotate every timing group of its two pins. On IHP xor2_1
       write_sdf put the disabled default group's zero IOPATH between the two COND entries, and after read_sdf the
       ``when B`` arcs read 0. Both worst paths from a0 use only B=0 arcs, so their arrivals still agreed. With a1,
       a2 and a3 held high the falling arrival dropped from 631.263 to 221.118 ps.
     - serious
     - Every group that shares its pins with another carries an ``sdf_cond``, and the default group is written
       after the conditional groups of its pin, so its IOPATH comes first. The read-back compares every arc delay
       of the design as well as the two paths.
     - tests/libwrite.test, tests/path.test (path-3.4, path-8.9) and make check, step "irvex path"
   * - 85
     - write_sdf writes three decimals by default. The IHP paths then read back at 741.000 and 729.000 ps against
       740.253 and 728.005 ps, 0.10 and 0.14 % off.
     - moderate
     - write_sdf takes ``-digits 6``, and both sessions report with six digits.
     - tests/path.test (path-8.9) and make check, step "irvex path"
   * - 86
     - The gate and the second simulation shared the deck's temperature, model and load lines. An IHP deck at 27 C
       gave -3.7 and +0.6 %, and one without the 4 fF load +3.5 and +9.4 %, all inside the bound.
     - serious
     - The command reads the finished deck's ``.temp``, model lines, sources and load back against the corner and
       STA's load before ngspice runs. The whole-netlist deck has its own template, decks/design.sp.
     - tests/path.test (path-7.1 to 7.8, with the planted faults path_room_temperature.patch and
       path_no_load.patch)
   * - 87
     - The second simulation failed whenever two vectors of the other inputs gave the path's edges. From a2 the side
       pin u_xor2/A is a0^a1, so (0,0) and (1,1) both do, and a valid path would fail.
     - minor
     - The kept vectors must agree at the side pins of the path's cells, and the first is played.
     - tests/netlist.test (netlist-7.5 and 7.8)
   * - 88
     - No tolerance was set for the input ramp. write_path_spice prints four digits, so the sky130A ramp of
       204.123 ps is written as 2.041e-10 s, 0.011 % short, and an exact comparison refuses every sky130A deck.
     - minor
     - The ramp may differ by 0.05 % at most.
     - tests/path.test (path-5.1) and make check, step "irvex path sky130A"
   * - 89
     - On ihp-sg13g2 the tables' slews start at 18.6 ps, so every T_s at T_n = 10 ps must come from the fit. In
       parity4 an XOR output drives the next XOR's A pin, 5.70 fF at hot_1v0, past the last fitted load of 4.486 fF
       (the first index load at or above the 4 fF path load), and ``irvex noise -analytic -kit ihp-sg13g2`` failed.
     - serious
     - The fit runs to the first index load at or above the kit's fit load, 6 fF on ihp-sg13g2 (to 7.398 fF) and 4 fF
       on sky130A. The path load stays the output load of irvex path.
     - tests/propagate.test (kit-1.1) and make check, step "irvex noise ihp-sg13g2"
   * - 90
     - On ihp-sg13g2 the analytic p runs only where a fit covers the corner. At typ_1p20V_25C there is no 25 C fit,
       and at cold_0v6 no 0.6 V fit of inv_1, so both fail by name.
     - moderate
     - None in this release. The noise note says so, and the error names the table's range and the uncovered point.
     - tests/propagate.test (command-1.5)
   * - 91
     - A netlist whose fan-out loads a cell past its last fitted load fails with a message that gives the point but
       not the fitted range or the kit key that sets it.
     - minor
     - None. The fit does not know the netlist, so the reach stays a kit constant, and the message says that no
       passing fit covers the point.
     - tests/noise_model.test (settling-1.3)
   * - 92
     - The kit-wide reach fits inv_1 out to 7.398 fF, though parity4 loads it to 4.0 fF at most. Its left-out parts
       miss by more (1.06, 1.57 and 1.15 of the bound before, 1.32, 1.98 and 1.51 after), and the planned transients
       grow by 28 %.
     - minor
     - None now. At the points the noise model reads, T_s moved by 0.2 % at most. The left-out rows carry the new
       figures.
     - make alpha-power KIT=ihp-sg13g2 (doc/fit.rst, section "Results")
   * - 93
     - No test held parity4's instance loads within the fitted loads, so a change of the fit load or the index would
       be caught only by the noise step of make check.
     - minor
     - A test reads parity4's loads from the committed libraries against each kit's fit plan.
     - tests/propagate.test (kit-1.1)
   * - 94
     - mux2_1 S to X rise slew at 3.458 ns and 0.5 fF was 23.78 ps against 20.05 ps at a tenth of the step.
     - serious
     - An edge under 10 steps runs again at its slew over 20.
     - tests/limits.test (limits-5.1, 5.2)
   * - 95
     - Writing only the charge up to the delay threshold put the inv_1 past a falling net of eight inv_8 14 % early on
       sky130A.
     - serious
     - Write the larger of that charge and the charge over the swing.
     - tests/path.test (path-10.2)
   * - 96
     - The larger charge timed buf_1 into xor2_1 B, inv_8 A and nor3_4 C over 10 % late.
     - serious
     - Swing charge, inv_8 moving 0.6 toward the threshold charge, one way per edge.
     - tests/path.test (path-10.5 to 11.6)
