=============
Design review
=============

1. Architecture design review
=============================

The Botari architecture was reviewed once before any design work, with only the requirements and the architecture
as input. Every finding came with a failing case and was fixed in the architecture, and no limit of the
specification was eased. The ring stage brstage and the folded ring brring8 are built so far, with their netlists,
Magic layouts, LEF views, noise sources, the ring bench with the controller brctl in the loop, the counter, tcltest
suites, Icarus testbenches and ``signoff run`` in CI. The runs that cover 1.1 to 1.5, 2.1 to 2.4, 3.1, 3.3, 3.5, the
area check and the record check of 3.4 are therefore in place now. Every other finding names the later block that brings its test, and that block stands as a
row of signoff/pending until it is built.

Severity is high when a row could pass or fail wrongly or CI could not finish, medium for a gap in cost or coverage,
and low when no failing case was found. The findings are listed in the table below.

.. csv-table::
   :header: "ID", "Failing case", "Severity", "Fix", "Covered by"
   :widths: 6, 34, 7, 30, 23

   1.1, "The locked rows named ring.intra_noise_pct, ring.intra_ripple_pct and ring.intra_temp_settled_pct, figures
   that the benches ring_noise and ring_temp print. Each row would fail with ``no bench named``.", high, "The rows
   name ``ring_noise.*`` and ``ring_temp.*``. The worst-instance row has its own figure
   ring_noise.intra_noise_max_pct, and the temperature row has no ``at`` because its bench sweeps
   temperature.", "``signoff run`` reads every locked row on every CI run. In place now."
   1.2, "A deck stops only when both rings have latched, and a held ring with noise costs 109 s a microsecond
   against 47 s for an active one. About 12,500 ring transients at a settled fraction of 0.9 need
   67,000 core-seconds (140 minutes on 8 cores).", high, "Every run is counted (Botari architecture, Sec. 10). A
   held ring runs without noise, the rings may run one at a time, and the first ring bench measures the early-stop
   fraction and cost at three corners on extracted netlists before any wider bench.", "doc/budget.rst, Sec. 1, from
   the ring bench's runs at tt, ss and ff in CI. Both rings share one transient, which measured cheaper than one
   ring at a time (tests/ring_bench.test, 7.1). The projected whole run is over its budget, and the table names the
   lever tried next."
   1.3, "A halved confirmation window is more lenient, so the monitor flags more responses settled and the settled
   row still passes. A run that only crashes is no catch.", high, "A second monitor checks known-answer references
   in every run (last edges before 904 ns, at 904 to 952 ns and at 952 to 1000 ns). A wrong flag sets settled_pct to
   0, so halved_confirmation fails spec:settled.", "tb/ (``make tb`` in CI): edges inside 904 to 952 ns and 952 to
   1000 ns, a pulse shorter than a clock period and the known-answer cycles. The fault halved_confirmation (window
   of 48 ns) reruns the settled row in every ``signoff run``."
   1.4, "The trrandom stream runs on between transients, so a response at noise seed 3 depends on the challenges
   simulated before it.", high, "``setseed`` is called from the noise seed and challenge index before every
   transient, each ring has one set of sources, and challenges are applied with ``alter``. ``setseed`` alone left
   each source holding its last value into the next run's operating point, which moved ring0 by 12.7 mV and resp
   by 0.135 V, so every source's trrandom parameters are also given again before the seed
   (botari/noise_runs.tcl).", "tests/noise_runs.test: challenge 5 at noise seed 3 alone and after a full-length run
   of challenge 2 give equal waveforms on all eight ring nodes and resp (1.1), and differ without ``setseed``
   (1.2). A chain with mismatch on keeps its stage delay after ``setseed`` and after a whole challenge run (2.1),
   and two mismatch seeds give different delays (2.2)."
   1.5, "The counter's test read raw files from build/, which is empty in a fresh clone, so it could not run in
   CI.", high, "The counter is tested on files in tests/cases, and after ``signoff run`` CI runs it over the run
   folders and report.json and fails on a differing figure or a missing file.", "tests/counter.test, on run folders
   that tests/cases/counter/runs.tcl writes into build/tests, and the counter step of .ci/run after ``signoff
   run``."
   2.1, "At ss a ring with its last edge at 930 ns has held for 5 ns at 935 ns, so the run stopped and its implied
   flag disagreed with the waveform, which zeroed a sample of a good design. At p = 0.99 about one response a corner
   latches inside 904 to 1000 ns.", high, "A run stops early only when the stable state is reached before the window
   opens, less the ADC bridge delay (1 ns by default). Otherwise it runs to 1000 ns and the monitor gives its own
   flag.", "tests/ring_bench.test: the stop rule one step either side of the limit (3.5, 3.6), and rings released
   925 ns late, which latch inside the window and are run to full length (7.4). Every bench run checks each early
   stop against the rule applied to its waveform."
   2.2, "The settled row is a mean over 10 samples. Nine samples at 95 % and one zeroed sample give 85.5 %, which
   passes the 80 % limit.", high, "Every run prints monitor_agrees, and a locked row holds it at 1 in every sample.
   The reference results go into responses.csv for the counter.", "The monitor_agrees row in every ``signoff run``,
   and the counter, which recounts monitor_agrees and settled_pct from responses.csv (tests/counter.test, 6.x)."
   2.3, "A sampled row with no corners ran at tt alone (``tt, mean of 2 samples`` on a scratch project), so five
   binding ring rows went unjudged at ss and ff.", high, "Every sampled row of the locked specification lists tt, ss
   and ff.", "report.json of the CI run gives inter_hd and hamming_weight as ``mean of 10 samples`` at tt, ss and
   ff, and the counter requires the run folders of each corner to number as many as the samples that values.csv
   states for it, 10 in every CI run."
   2.4, "Under a layout fault signoff probes only nets labelled in the top cell, so the noise sources and probes on
   the ring nodes would void every run of the nor_pulldown_4x copy.", high, "The eight ring nets and the response
   are labelled on metal in the top cell of brring8 with the schematic's net names.", "The labels are in place in
   layout/brring8.tcl, and the layout bench traces every ring net from its label in each ``signoff run``. The
   nor_pulldown_4x fault, whose rerun probes every ring node of the patched layout, fails spec:inter_hd in
   every ``signoff run``."
   2.5, "At ss, 125 C and 1.62 V a 50 mV ripple leaves 170 mV above the 1.4 V output, while the dropout row allows
   200 mV at 1 mA. The clocked load draws more at its edges, so a passing sizing drops out at every
   trough.", high, "The optimiser holds its own dropout goal of 150 mV at ss, 125 C and the peak load
   current.", "Comes with the LDO."
   3.1, "The cost table came from one schematic ring of minimum devices, while CI simulates two extracted rings with
   buffer, dummy loads and brctl. A shared transient stops early with probability p squared, and the loads add at
   least 12 %.", medium, "The first ring bench measures every line again on the CI deck at ss, with a line for a
   held ring without noise, and replaces the table.", "doc/budget.rst, Sec. 1, measured on the CI deck (two
   extracted rings with buffers and dummy loads; brctl is not built yet) at tt, ss and ff."
   3.2, "A stopped run of 1.5 s implies settling within about 28 ns, but the search rewarded settling within 100 ns
   (a 109 ns run costs 4.4 s, so CI takes 124 minutes on 8 cores). At 80 % settled, ring_noise takes 34 minutes,
   past the 30-minute run limit of signoff.", high, "Settling is a hard constraint of the search. At ss at most 1 %
   of the population may be unlatched 100 ns after release, and the mean latch time must stay within 10 ns. Every
   bench prints its simulated time and full-length count, and its ``minutes`` is set from its worst measured
   run.", "The ring bench prints core_seconds, sim_ns, full_length_runs and early_stop_pct, and its ``minutes`` is
   set from its longest measured run. The hard constraint comes with the sizing optimiser."
   3.3, "Three microseconds of held rings in every run cost about 39 s at the noise-free rate, 5,850 core-seconds
   over 150 runs, with no line in the budget.", medium, "The cycles run once before the first challenge of each
   bench run, with noise idle and a maximum step for the digital edges. Their measured cost has its own
   line.", "The ring bench runs them once a run, before its first challenge, and prints their cost as
   reference_core_seconds. doc/budget.rst has the line."
   3.4, "A search of 100 evaluations on a short population adds at least 28 minutes to CI.", high, "The committed
   sizing record is the source of netlists and layouts. The full search runs by ``make size`` with its own budget
   line, and CI checks the equations against the record and runs a few evaluations.", "tests/sizing.test reruns the
   equations and compares them with the committed record, and CI builds netlist and layout from the record. In place
   now. The short search run comes with the optimiser."
   3.5, "The early-stop test needed 32 full-length runs twice over, about 21 minutes in sequence, and the 150
   ngspice starts add 750 core-seconds. Neither was counted.", medium, "Each test case is simulated once at full
   length and the stop rule is applied to its waveform. The transients run in parallel, and the tests and starts
   have their own budget lines.", "tests/ring_bench.test runs its five decks as parallel processes, two of them at
   full length once each (7.2 to 7.4), and doc/budget.rst has lines for the test suites and the ngspice start."
   Area, "16 transistors against the stage limit of 60 um2 gave no failing case.", low, "None needed.", "The
   stage_area row in ``signoff run``. In place now."

2. Cases from a second review
=============================

Two more cases were found by reading the architecture and the specification, and neither has been simulated yet.
They are listed in the table below.

.. csv-table::
   :header: "ID", "Failing case", "Severity", "Fix", "Covered by"
   :widths: 6, 34, 7, 30, 23

   A, "The inter_hd row compares only rings A and B within each of 10 samples (10 of the 190 instance pairs). With 8
   challenges answered 1 by 4 of 20 instances, 8 answered 1 by 16 of 20, and the four deviating instances in four
   different samples, the row reads 40 % and passes, the Hamming weight of 50 % passes, and the all-pairs mean is
   4 x 16 / 190 = 33.7 %.", high, "The locked row stays. The counter fails CI when the all-pairs mean HD of the
   20 instances lies outside 40 to 60 % at any corner.", "The counter (botari/counter.tcl) after ``signoff run`` in
   CI. tests/counter.test holds this case over 20 instances, where the counter fails at 33.7 %."
   B, "The ring latches within nanoseconds and then draws only leakage. Dropout is held at 1 mA and PSRR with a
   100 MHz clocked load, and phase margin has no floor or stated load. A PSRR of 30 dB at 1 MHz needs a loop
   bandwidth near 30 MHz. At 1 uA the pass device gm is about 25 uS, which with 1 pF puts the output pole near 4 MHz
   inside the loop, so the LDO can ring while the PUF is latched and both rows pass.", high, "Phase margin is a hard
   constraint of the LDO search at every corner from latched-ring leakage to peak load, with a transient bench that
   steps the load between the two.", "Not built yet. The rule is in the LDO's pending row (unbuilt:cell:ldo)."

3. Design decisions of the ring stage
=====================================

The decision below meets the rule of the Botari architecture, Sec. 3.1, that no gate node floats in any challenge
state.

.. csv-table::
   :header: "Case", "Decision", "Covered by"
   :widths: 30, 42, 28

   "A transmission-gate demultiplexer as drawn in the bistable-ring characterisation paper (DATE 2012, Sec. II)
   leaves the unselected NOR input floating, where it drifts into the switching region and draws crossbar
   current.", "A PMOS hold device on each path holds the unselected input high. An NMOS footer between the stage
   output and each NOR pull-down turns the unselected gate off, whose pull-up is cut by the held input, so both
   NOR outputs share the stage output. The stage has 8 NOR devices, 4 transmission-gate devices, 2 holds and 2
   footers, 16 transistors in all.", "The tcltest trip-point comparison against a DC sweep, and the stage bench in
   both challenge states at every corner and crossing (doc/crossings.rst)."

4. Review of the ring stage
===========================

The stage decision of Sec. 3 was reviewed after the first layout by a reviewer who had only the requirements, the
architecture, the decision and the netlist. The reviewer simulated 8-stage rings of the stage at tt, ss and ff with
the kit's mismatch, 20 instances and 8 challenges, without noise sources. The findings are listed in the table
below.

.. csv-table::
   :header: "ID", "Failing case", "Severity", "Fix", "Covered by"
   :widths: 6, 34, 7, 30, 23

   S1, "The footer sat between the NOR pull-down and ground. The unselected NOR's input is held high, so its input
   NMOS stayed on and its pull-down still loaded the output with 1.5 fF at 0.1 V, as much as the rest of the stage.
   With that NOR's pull-down made four times wider, the response was 0 in 100 of 100 runs where the NOR was not
   selected (56 of 100 without the change), so the challenge did not decide which gate carries the
   signal.", medium, "The footer now sits between the output and the NOR pull-down, which isolates the unselected
   pull-down. The reviewer's rerun with the same seeds gave 56 of 100 again, and the mean latch time went from 2.9
   to 2.3 ns.", "Fixed in the netlist and layout. A tcltest shows that widening the unselected NOR's pull-down
   leaves the output load unchanged."
   S2, "Hamming weight moves about 6 points for each 0.1 fF on the response node (44 % to 38 % at tt for 0.1 fF).
   That is 1 to 2 um of metal, finer than the 5 % wire-length check holds.", medium, "An identical buffer on all
   eight ring nodes, and a check of the spread of extracted capacitance per ring net beside the wire-length
   check.", "brring8 has one buffer on every ring node. The layout bench prints ring_cap_spread_ff from the
   extracted netlist, and the project's row ring_cap_match in signoff/brpuf.toml holds it to 0.05 fF. See Sec. 6."
   S3, "The schematic netlist had no diffusion geometry, so schematic runs were optimistic. At ss the mean latch
   time went from 5.4 to 8.2 ns and the unlatched fraction at 56 ns from 0.6 % to 3.1 % once geometry was
   added.", medium, "The netlist writer gives every device the diffusion geometry of the layout's strips.", "Fixed.
   ``make geometry`` in CI compares every terminal off the supply nets with Magic's extraction of the layout
   within 5 %."
   S4, "A transient started from the DC operating point is not the state that a real cycle leaves. After a latched
   evaluation and 4 ns of reset at ss the inner pull-up nodes differ by up to 0.2 V, and 1 of 156 responses
   changed.", low, "Each challenge's transient starts from a latched state (that of response 0), into which every
   ring node is pulled through 1 kOhm until 0.3 ns, and then asserts reset for 4 ns. The state of the previous
   response was used first, and was replaced after finding R3 of Sec. 8.", "Every ring bench run checks that each
   ring sits in that state before reset (tests/ring_bench.test, 6.4 and 6.5)."
   S5, "With c = cb = 0 and reset asserted, every hold device pulls the previous ring net high through its
   transmission gate and both footers are off, so all ring nodes sit at VDD.", low, "brctl drives cb as the inverse
   of c from one value, with an assertion. While idle the value is read from the challenge table without a clock,
   so that the operating point sees the challenge, and once running it comes from one register.", "The assertion in
   rtl/brctl.v in every Icarus testbench, and the ring bench's check of the applied challenge before reset in every
   run."

The reviewer also noted that the Hamming weight of one instance has a standard deviation of about 0.30 at tt, so
the mean over 20 instances has a standard deviation of about 6.8 points. A design with a true weight of 50 % then
misses the 40 to 60 % row with about 14 % of seed sets. The figure came from 8 challenges per instance, and the
specification's 16 may lower it. The population and its seeds are fixed, so this is an open risk for the ring
bench and no row was changed. Reset, the held inputs, hang states, leakage and the nor_pulldown_4x fault gave no
failing case in the same runs.

5. Repairs from a trial on a clean clone
========================================

A bad sizing record was tried on a clean clone of commit e2e85e8, as a new user would, and two inputs passed that
must fail. Both were reproduced with the same record (wn_in set to 0.2 um) before the repair. The cases and their
repairs are listed in the table below.

.. csv-table::
   :header: "ID", "Failing case", "Severity", "Fix", "Covered by"
   :widths: 6, 34, 7, 30, 23

   R1, "``magic -dnull -noconsole -rcfile ... layout/brstage.tcl`` printed ``can't read ""y_last"": no such
   variable`` and exited 0, and ``make layout`` then exited 0 with the GDS of the previous build in place. Any error
   in a generator ended the same way, so a local ``make`` could sign off a stale layout.", high, "Every generator
   runs under layout/run.tcl, which sources it under catch, removes the cell's GDS and .mag before the run and after
   a failure, fails when either view is missing at the end, and exits 1. The Makefile deletes a target whose recipe
   fails.", "tests/layout.test: a generator that raises after writing its GDS, one that writes nothing, and the stage
   with a bad record, each with stale views in place beforehand."
   R2, "``tclsh botari/botari.tcl netlist brstage`` wrote ``w=0.2`` and exited 0. The record reader refused only a
   value that was not a positive number.", high, "The reader refuses a size off the 5 nm grid or outside the kit's
   range for the device (widths 0.42 to 1009.995 um, lengths 0.15 to 20.195 um, from the periphery rules difftap.2
   and poly.1a and one grid step inside the top model bins, whose edges ngspice refuses under ngbehavior=hsa),
   naming the file, line and bound. The layout generator reads the record through
   the same reader.", "tests/sizing.test: a width and a length one grid step past each bound, sizes on the bounds,
   and a size off the grid. tests/kit.test compares the bounds with the bins in the kit's model file and simulates
   both devices on every bound and one grid step beyond. tests/layout.test
   requires the same message from the layout and the netlist paths."

The same repair moved the layout rules that the netlist writer also uses (the strip end and the gap between two
gates) into one table, botari/rules.tcl, which the generator and the writer both read. The limits files are now read
by Python's tomllib, because the hand-written reader took only a subset of TOML (no multi-line arrays and no dotted
keys). tests/corners.test keeps every earlier failing case and adds a file in those forms.

6. Balance of the ring wires
============================

The ring wires of brring8 were drawn to one length first, and the extracted capacitance of each ring net was then
compared with the others, because S2 makes that the figure that moves Hamming weight. Three drafts of
layout/brring8.tcl, none of them committed, were measured on 2026-12-24 with ``signoff extract`` and
layout/ring_geometry.py. The cases and their fixes are listed in the table below.

.. csv-table::
   :header: "ID", "Failing case", "Severity", "Fix", "Covered by"
   :widths: 6, 34, 7, 30, 23

   B1, "A ring of eight folded into rows of four changes rows between stages 3 and 4 and between stages 7 and 0, so
   both crossing wires are odd ring nets. With a metal4 jog on the shared vdd rail they carried 5.84 and 5.86 fF
   against 5.75 to 5.80 fF for the rest, and the odd nodes 0.13 fF more than the even ones.", medium, "A crossing
   wire rises to its own row's track height and crosses the rail on metal4 beside the tracks. The crossing nets
   then carry 0.028 fF more than the others.", "The row ring_cap_match in every ``signoff run``."
   B2, "The rst wire that joins the two rows' tracks ran beside one crossing wire only, which gave that net 0.18 fF
   more coupling to rst than its mirror image had.", medium, "rst joins the tracks at the outer end of both end
   dummies, so both crossing wires see the same rst wire.", "The row ring_cap_match."
   B3, "Only ring0's buffer drove a wire (resp), and that wire added 0.22 fF of coupling to ring0 that ring4 did not
   have.", medium, "Every buffer output drops to the edge of its row on the same metal3 wire, the dummy buffers'
   too. Ring net k and ring net k+4 now extract to equal capacitance.", "The row ring_cap_match."

The remaining spread is 0.028 fF, on the two crossing nets, so the odd nodes still carry 0.056 fF more than the even
ones. By S2 that could move Hamming weight by about 3 points. Without mismatch the extracted ring of commit 05f5574
latched with ring0 high in all 9 runs of a probe outside CI (three challenges at tt, ss and ff), so this imbalance
decides a ring that has no mismatch. With the kit's mismatch, a second probe of 12 seeds and 4 challenges at tt gave
ring0 high in 22 of 48 runs (45.8 %), each with ring0 and ring1 at opposite rails 55 ns after release, so mismatch
outweighs it there. The ring
bench then measured the weight on 20 instances at each corner (README, Sec. 1.3). It lies within the row at tt and
ss and 2.5 points above it at ff (CI run of 6b98e52, with brctl in the loop; 1.9 points in the run of fa2c20c
without it), and the row stays in signoff/pending with those figures. The same three samples
(2, 6 and 7) give mean weights of 84 to 100 % at every corner, so the excess at ff comes from a few strongly biased
instances, and whether the 0.056 fF imbalance adds to it has not been measured. Sec. 10 measured the imbalance
with the balance bench, found two causes that total capacitance does not show and fixed both.

7. The controller in the loop
=============================

Putting brctl into the ring bench through d_cosim showed three cases on 2026-12-24, each found by a run of the
bench's decks outside CI on one schematic sample at tt. They are listed in the table below.

.. csv-table::
   :header: "ID", "Failing case", "Severity", "Fix", "Covered by"
   :widths: 6, 34, 7, 30, 23

   C1, "ngspice's Verilator shim keeps the model's last outputs in a static table across transients and reports only
   the bits that differ. After the known-answer cycles, the first challenge's transient drove c = 0100 0000 for
   challenge 0 (a7 in the table), and the rings evaluated a challenge that is not on the list.", high, "First each
   transient ran in its own ngspice deck. Now brctl is linked with Botari's own shim (rtl/brctl_shim.cpp), which
   keeps the table with each model instance and fills it at set-up with a value no output can hold, so every
   output is reported at the first step of each transient and all challenges run in one circuit (Sec. 9).", "The
   bench's check of the applied challenge before reset in every run, tests/shim.test 2.1 to 2.4 (three transients
   of brctl alone, which fail with ngspice's shim), and tests/ring_bench.test 7.7 and 7.8 (one circuit against one
   deck a challenge)."
   C2, "A digital node given twice in one DAC bridge's list (brctl's rst to both rings) scrambled every output of the
   bridge.", high, "Ring B's reset has a bridge of its own.", "The same check and test as C1."
   C3, "d_cosim evaluates the model only when an input changes, so every output is low at the operating point, and
   c = cb = 0 until run rises.", medium, "run rises at 0.05 ns, and the pull that sets the previous latched state
   holds the ring until 0.3 ns, so the inner nodes settle with the challenge in place before reset at 0.5 ns.",
   "The bench's start-state check before reset in every run."
   C4, "ngspice 45 runs no XSPICE event in a transient that follows a ``destroy`` of the plots without a ``reset``,
   so with the plots destroyed after each challenge brctl drove nothing from the second challenge on, the rings sat
   high and every later challenge ran full length.", high, "The bench keeps its plots and starts each ``tran``
   from an empty plot (``setplot new``), so a failed ``tran`` still cannot leave the previous waveform to be
   written.", "tests/shim.test 2.3 (plots kept after each transient) and tests/ring_bench.test 7.8 (each transient
   of the circuit sees its own challenge at 0.1 ns and at release)."
   C5, "d_cosim passes on only the outputs that differ from its own copy of them, and in a later transient of one
   circuit that copy can still hold values of an earlier transient. In the fault rerun of nor_pulldown_4x of a .ci/run
   of a clean clone of 6fb190e, ss sample 10, challenge 8 was applied with c1 = 0 where the list has 1 (c1 was 1 in challenge
   7 as well), the rings never stopped and the run failed, so the fault was not counted as caught. The same deck
   run again outside CI applied c1 = 1, so the copy depends on the heap and the case does not repeat.", high, "At
   the first step of each transient the shim reports every output as unknown, which leaves d_cosim's copy unknown
   for every bit, and the levels follow at the next step, so every level differs from the copy. The bridges see
   the levels about 1 ps later than before.", "The bench's check of the applied challenge before reset in every
   run, which found the case. No test repeats it, because the stale copy comes from the heap; the CI runs after
   the fix are the evidence (Sec. 9.1)."

8. Review of the bench departures
=================================

The departures of the ring bench from the architecture (the latched start state, one deck for each transient with
brctl, the 0.5 ns shift of the cycle, the monitor's flag for a stopped run and ``xtrtol``) were read on 2026-12-24 by
a helper that was given only the requirements, the architecture and a description of the departures. It checked them
against the measured figures of that description without simulating and without reading the code. The findings are
listed in the table below.

.. csv-table::
   :header: "ID", "Failing case", "Severity", "Fix", "Covered by"
   :widths: 6, 34, 7, 30, 23

   R1, "The whole brpuf run projects to about 34,000 core-seconds with ring_noise and ring_temp, 72 minutes on 8
   cores and far past 60 minutes on 2. The 17 ngspice starts of each ring run cost 714 core-seconds a bench against
   200 planned for all starts.", high, "Partly fixed. Each run is now one circuit with Botari's own shim, the
   known answers run with brctl alone and the hold is 1 ns (Sec. 9), which brings the ring bench from 3,426 to 2,248
   core-seconds and the projection to about 29,000. The rest of the projection and its levers stand in
   doc/budget.rst, Sec. 2.
   The reviewer's idea of driving every output of brctl to its complement for one step, so that ngspice's shim
   reports every bit in a second transient, would change the controller to suit a simulator and was not
   taken.", "doc/budget.rst. The ring_noise and ring_temp benches are not built, so CI does not overrun yet (1,741 s
   on 8 cores)."
   R2, "brctl sees each response through a 1 ns ADC bridge, so its window on the analog time axis is 903.5 to 999.5
   ns, while the waveform flag looked at 904.5 to 1001 ns. A last crossing at 904.0 ns or at 999.8 ns makes the two
   flags differ, zeroes settled_pct of the sample and fails the settled row by a bench artefact.", high, "The
   waveform flag counts crossings from 903.5 to 999.5 ns, the window as the monitor sees it, and the same for the
   known-answer references.", "tests/ring_bench.test 4.10: crossings at 903.4, 903.6, 999.4 and 999.6 ns give the
   flags 1, 0, 0 and 1."
   R3, "With the previous response as the start state, challenge k depends on challenge k - 1 in the fixed order 0
   to 15. A sizing where reset leaves 20 % of responses following the previous one passes every row, yet in use,
   in any order, up to about 10 % of responses change, and `make mc` on several machines would start each block
   from response 0.", medium, "Every challenge starts from the same latched state (response 0), so no response
   depends on those before it. Challenges 0 to 3 of one schematic sample give the same responses from the latched
   state of response 1 (Sec. 9), so the 4 ns reset erases the start state.", "The start-state check in every run
   and tests/ring_bench.test 7.9 (challenges 0 to 3 from both latched states)."
   R4, "Each of the 17 processes parses the netlist again, so a seed that reached each parse differently would draw
   new mismatch for every challenge, and a brctl that applied the wrong challenge would go unseen.", medium, "None
   needed: the header fixes the seed for every parse, and every run checks the applied c against the list before
   reset.", "tests/ring_bench.test 7.5 (brctl, one deck a challenge, gives the responses of the single-deck run),
   the measurement at ss in doc/budget.rst (equal responses), and the applied-challenge check in every run."
   R5, "With 1 ns DAC edges, c would reach its rail only at 1.05 ns, after reset begins.", low, "None needed: the
   DAC bridges have 20 ps edges, so c is at its rail by 0.07 ns.", "The applied-challenge check at 0.45 ns in every
   run."
   R6, "xtrtol = 7 could move an edge by one step near 903.5 or 999.5 ns.", low, "None; no failing case was
   found.", "Not covered by a test of its own."
   R7, "All 480 challenges stopped early in CI, so brctl never judged a ring response there; only the known-answer
   cycles exercise its monitor in CI.", low, "None; as planned.", "The known-answer cycles of every run and
   tests/ring_bench.test 7.6."
   R8, "Both faults catch as intended.", low, "None.", "The faults check of every ``signoff run``."

9. One circuit a run
====================

The ring bench now runs the 16 challenges of a run as successive transients of one circuit, with brctl linked to
Botari's own d_cosim shim, runs the known-answer cycles in a deck of brctl alone, and holds the stop rule for 1 ns
in place of 5 ns. These changes follow the architecture (Sec. 5, 7.2 and 10) and its review of the cost change
(design review of the plan, Sec. 5). The cases that the work showed are listed in the table below, with C4 of
Sec. 7.

.. csv-table::
   :header: "ID", "Failing case", "Severity", "Fix", "Covered by"
   :widths: 6, 34, 7, 30, 23

   P1, "A ring that reaches a valid state and leaves it again after more than 1 ns would be stopped with a wrong
   response under the 1 ns hold, where the 5 ns hold had let it run on.", high, "None needed. Over the 960 rings
   (10 samples, two rings and 16 challenges at tt, ss and ff) of ``signoff sim signoff/brpuf.toml ring`` on a clean
   clone of 4c71fcc on 2026-12-24, whose corner figures equal those of the CI runs of 6b98e52 and 4c71fcc, every
   ring reached a valid state after release, and none left it again in the rest of its waveform. With the 1 ns hold
   no response, settle time or flag of that population moved (Sec. 9.1).", "The stop rule of every run against its
   waveform, tests/ring_bench.test 3.8 and 3.9 (valid for 0.9 ns then broken does not stop, valid for 1.1 ns
   stops). No test shows that a stopped ring would not have left its state later; the count above is the
   evidence."
   P2, "ngspice goes on with the next command after a ``tran`` that fails, so inside one circuit a failed
   transient leaves a short waveform like a stopped one, and a ``wrdata`` after a ``tran`` that never started
   writes the previous challenge's plot.", high, "The deck echoes a marker before each challenge. The bench reads
   from the log how each transient ended (stop condition, full length or error) and fails on an error line, a
   missing or repeated marker, or a waveform whose end disagrees with the log, naming the challenge. Each ``tran``
   starts from an empty plot, so a failed one leaves nothing to write.", "tests/ring_bench.test 6.8 to 6.14 (logs
   and waveforms that disagree, an error line in a middle transient, a missing or repeated marker, a missing log)
   and 7.10 (a circuit whose middle ``tran`` is broken fails with challenge 1 named)."
   P3, "Time points 14.5 and 15.5 ns differ by a hair less than 1 ns in binary, so a ring valid from 14.5 ns did
   not meet a hold of exactly 1 ns at 15.5 ns.", low, "The rule allows 1 fs of slack.", "tests/ring_bench.test
   3.3."
   P4, "``option bypass=1`` changed the bench's result.", high, "Not used. With bypass, ff sample 8 failed the
   start-state check at challenge 9 (ring A not latched before reset), one response of the other 29 runs moved (ff
   sample 10, ring B, challenge 5) and 387 of 928 settle times moved by up to 14.9 ns, with no saving of
   core-seconds in that run (Sec. 9.1).", "The start-state check in every run."

9.1 Runs of the change
----------------------

The runs below were made outside CI on 2026-12-24, each a ``signoff sim signoff/brpuf.toml ring`` of 10 samples
at tt, ss and ff on the extracted netlists, in a clean clone of the named state, with up to eight runs at once on
this machine's 8 cores and other work beside them.

.. csv-table::
   :header: "Run", "Core-seconds at tt, ss, ff", "Responses against 4c71fcc"
   :widths: 30, 30, 40

   "4c71fcc (one deck a transient, 5 ns hold)", "1,114, 1,267, 902", "the reference"
   "The change (the code of 6fb190e)", "721, 1,086, 630", "none of 960 moved; every settle time and flag equal"
   "The change with ``option bypass=1``", "929, 1,357, 526 (ff with 9 samples)", "ff sample 8 failed; 1 of 928 moved"

The .ci/run of a clean clone of 6fb190e on 2026-12-24 (8 cores, HOME unset) gave the same 960 responses, with 695,
979 and 482 core-seconds at tt, ss and ff, and failed on finding C5 in the nor_pulldown_4x rerun. The .ci/run of a
clean clone of 3af1e85, with the fix of C5, passed (365 passed, 0 failed, 1,297 s wall) with the same 960
responses, settle times and flags and the same 90 known-answer results as 4c71fcc, 637, 1,006 and 605 core-seconds
at tt, ss and ff, and both faults caught (nor_pulldown_4x at an inter-HD of 8.75 % at ff, halved_confirmation at a
settled share of 0 % at every corner).

10. Balance of the drawn ring
=============================

Without mismatch and noise, the extracted brring8 of commit d763a51 latched with ring0 high for every challenge,
and the mean Hamming weight of the CI population sat above 50 % at every corner (57.2, 56.6 and 62.5 % at tt, ss and
ff in the CI run of 6b98e52). The balance bench (README, Sec. 1.5) measures this directly: it finds by bisection
the capacitance that must be added to each even ring net, or to each odd one when negative, for the nominal ring to
flip its latched state. The layout bench prints each ring net's coupling weighted by phase, which locates the cause.
The cases are listed in the table below.

.. csv-table::
   :header: "ID", "Failing case", "Severity", "Fix", "Covered by"
   :widths: 6, 34, 7, 30, 23

   N1, "Each buffer output ran 0.33 um from the left drain column of the next stage, whose output is the next ring
   net, with 0.272 fF between them. A buffer output moves with its own ring net and so against the next one, which
   makes that coupling count about twice. Stages 0 and 4 had a dummy buffer beside them instead, whose output is
   static, so ring0 and ring4 were lighter than the other six ring nets by about 0.28 fF of phase-weighted
   coupling.", high, "brbuf carries a vss strip on metal1 at its right edge, a metal1 space from its output, and is
   0.12 um wider. The coupling of a buffer output to the next ring net fell from 0.272 to 0.035 fF, the rest on li,
   and every stage now has a static neighbour on its left.", "The row ring_balance in every ``signoff run``, and the
   fault ring1_coupling."
   N2, "Both nets that change rows are odd (ring3 and ring7, as for any ring folded into two rows of four). A ring
   net on a row's track runs opposite the ring net on the other row's track, 2.4 um away, which moves with it
   (ring0 and ring6, ring1 and ring5, ring2 and ring4, 0.106 fF), while the crossing nets have no such neighbour and
   couple 0.15 fF more to the rails. With N1 fixed, the crossing nets were still 0.12 fF heavier in phase-weighted
   coupling, and the balance was 0.07 to 0.11 fF.", high, "Segments of a vdd strip on metal4, 0.3 um wide and 2.4
   um long, along the shared rail between the tracks, one for each track pair, repeated with the stage pitch
   about the centre of the turned rows and tied to the rail at their middles. They take the place of the
   opposite track for the six nets that have one.", "The row ring_balance, and ring_cap_match for the capacitance
   that the strips add."
   N3, "The two rows' ring nets extract to equal total capacitance, so ring_cap_match passed (0.028 fF) while N1
   and N2 held. A check of total capacitance cannot see a coupling that moves with or against the net.", medium,
   "The own row ring_balance, from the balance bench, and the phase-weighted coupling in the layout bench's
   output.", "tests/balance.test, tests/ring_geometry.test 5.1 to 5.7."

10.1 Measurements
-----------------

The balance bench was run with ``signoff sim signoff/brpuf.toml balance`` outside CI on 2026-12-24, in a clean
clone of d763a51 with the bench added (before), and on the working tree with N1 fixed and with N1 and N2 fixed,
which is the committed layout. The results are listed in the table below, in fF, for challenges 0x00 and 0xff. The
bisection spans -1 to +1 fF in eight steps of 0.0078 fF.

.. csv-table::
   :header: "Layout", "tt", "ss", "ff"
   :widths: 28, 24, 24, 24

   "d763a51", "0.168, 0.191", "0.168, 0.199", "0.199, 0.238"
   "N1 fixed", "0.066, 0.098", "0.074, 0.105", "0.066, 0.105"
   "N1 and N2 fixed", "-0.004, 0.020", "-0.004, 0.027", "-0.004, 0.027"

The strip length of N2 was scanned from 0.8 to 4.7 um at tt, ss and ff. Longer strips move the balance negative
and spread the extracted capacitance (0.003 fF at 0.8 um, 0.043 fF at 2.5 um, 0.080 fF at 4.7 um), so 2.4 um keeps
both ring_balance and ring_cap_match with margin (0.027 fF against 0.044 fF, 0.043 fF against 0.05 fF). Challenge
0xff gives a balance 0.02 to 0.04 fF above that of 0x00 in every layout, so part of the imbalance depends on which
path of the stages is selected. It has not been traced.

The phase-weighted coupling of the eight ring nets is given below in fF, from layout/ring_geometry.py on the
netlist extracted in the .ci/run of d763a51, on a ``signoff extract`` of the working tree with N1 fixed, and in
the .ci/run of 5d203ca.

.. csv-table::
   :header: "Layout", "ring0, ring4", "ring1, ring5", "ring2, ring6", "ring3, ring7"
   :widths: 28, 18, 18, 18, 18

   "d763a51", "6.109", "6.391", "6.390", "6.512"
   "N1 fixed", "6.203", "6.247", "6.247", "6.369"
   "N1 and N2 fixed", "6.357", "6.401", "6.401", "6.368"

The limit of ring_balance comes from the Hamming weight's sensitivity to a capacitance on one node. With 1 fF
added to ring0 of both rings, ``signoff sim signoff/brpuf.toml ring`` (10 samples, layout with N1 fixed) gave a
weight lower by 15.9 points at tt, 13.8 at ss (7 samples, 3 timed out under other load) and 16.9 at ff, and no
response moved from 0 to 1. A balance is added to each of the four even nets, so it moves the weight about 68
points for each fF, and the 3 points that ring_cap_match allows give 0.044 fF. The sensitivity is about a quarter
of the 6 points for each 0.1 fF of S2, which came from a schematic ring without noise; ring_cap_match keeps its
limit.

The bisection was compared once with a second simulation, the nominal ring with noise through the ring bench's
16 challenges at three noise seeds and both rings (``tclsh botari/botari.tcl study balance -corner tt -added FF``,
96 responses a run), on the layout of d763a51, whose balance at tt is 0.191 fF. The weights are listed below.

.. csv-table::
   :header: "Added to each even net", "0", "0.096 fF (half)", "0.191 fF (the balance)", "0.383 fF (twice)"
   :widths: 28, 18, 18, 18, 18

   "Hamming weight", "100 %", "95.8 %", "41.7 %", "0 %"

So the ring with noise crosses 50 % close to the bisection's result, and a factor of 2 either way or a swapped
sign would give 96 %, 0 % or 100 %. On the committed layout the same study gave 53.1 % with nothing added and 36.5 %
with 0.020 fF, the balance of challenge 0xff. Its 16 challenges flip at balances between those of 0x00 and 0xff, so
the study's weight falls steeply within that range.

10.2 Population
---------------

The Hamming weight and inter-HD of the ring bench's population (10 samples, 20 instances, 16 challenges) are
listed below. The first row is the CI run of 6b98e52 and the last the .ci/run of a clean clone of 5d203ca,
which gave the same 960 responses as a ``signoff sim signoff/brpuf.toml ring`` of that layout outside CI. The
middle row is such a ``signoff sim`` of the layout with N1 fixed, on 2026-12-24.

.. csv-table::
   :header: "Layout", "Hamming weight tt, ss, ff", "Inter-HD tt, ss, ff"
   :widths: 30, 35, 35

   "d763a51 (CI run of 6b98e52)", "57.2, 56.6, 62.5 %", "44.4, 46.9, 42.5 %"
   "N1 fixed", "50.6, 50.0, 50.3 %", "56.3, 50.0, 58.1 %"
   "N1 and N2 fixed (.ci/run of 5d203ca)", "44.1, 45.3, 45.0 %", "49.4, 50.6, 58.8 %"

The weight moves with the balance as the sensitivity above predicts, about 6 points for the 0.09 fF between the
last two rows. This fixed population therefore sits about 5 points below 50 % when the ring is balanced, and the
layout with N1 fixed met the row at 50 % only because its remaining imbalance offset the draw of its seeds. The
hamming_weight row is met in both, and its pending row was removed. Inter-HD at ff is 1.25 points inside its limit of 60 %. The balanced ring resolves more slowly, and the ring
bench cost 2,751 core-seconds in that run against 2,248 before (doc/budget.rst, Sec. 1.1).

10.3 Rule for later rings
-------------------------

Every coupling of a buffer output or midpoint to a ring net is drawn alike on every node, with the row ends closed
by cells whose nets couple to the end stages as the ring's own buffers do to the others. Any net that a ring net
runs beside, a ring net of the other row included, must either be static or be the same net relative to its
neighbour on every node. The 32-stage ring must meet ring_balance at every corner before its population is run.

11. Noise sources that set no breakpoint
========================================

The ring benches' trrandom sources were replaced by one XSPICE filesource a deck, with one output current a ring
node, linear between Gaussian samples that Botari draws from a seed formed from the noise seed and the challenge
index (README, Sec. 1.2). This follows the architecture (Sec. 6) and its review of the cost change (design review
of the plan, Sec. 5). Findings 5.1 to 5.3 of that review, and the cases that the work showed, are listed in the
table below.

.. csv-table::
   :header: "ID", "Failing case", "Severity", "Fix", "Covered by"
   :widths: 6, 34, 7, 30, 23

   5.1, "A filesource reads its whole file at every circuit set-up, which ngspice does at every ``tran``, so one
   long file a run would cost about 1.3 s a transient, and drawing 1 us of 16 sequences in Tcl takes about 0.35
   s.", high, "``make noise-files`` draws one file for each noise seed and challenge once a CI run into
   build/noise, and each transient's link points at its own file of the full-length transient. A whole file is
   kept, and a file is written under a private name and renamed.", "doc/budget.rst, Sec. 1.2 (drawing and
   reading cost); tests/noise_runs.test 4.3 (a file that fails its check is drawn again, no partial file left)."
   5.2, "Past its last line a filesource holds a value without a word and ngspice exits 0, so a truncated file
   gives a ring with too little noise. A probe of this work showed worse: past the end of a short file it gave the
   previous file's values, read from memory it no longer fills.", high, "The bench checks each file before it
   writes the deck: its header, its characters, the value count of every line, the row count and the first and
   last time against the transient's end. The filesource's warning for a value that does not read and a failed
   link are log faults, and a link to a missing file stops ngspice.", "tests/noise_runs.test 4.1 (a file one row
   short of the end), 4.2 (truncated, missing, a letter, a short line, no header, a wrong time step), 4.4 (the
   ring bench fails on a truncated, a missing and a garbled file and runs on a whole one), 1.6 (a missing file
   stops the run); tests/ngspice.test 4.7 and 4.8."
   5.3, "With no breakpoints, a step longer than the sample time injects only part of the intended charge
   variance, and the step grows in the slow phase after release.", high, "Every noisy ``tran`` of the benches and
   of the study has a maximum step of the sample time.", "tests/ring_bench.test 7.0 (every ring deck's
   transients), tests/noise.test 2.4 (every transient of the study)."
   F1, "Whether the benches' time points land on the source's corners depends on the circuit, and the variance of
   the stage's output moves with it. In the first version of the study (print step 10 ps), the ratio to .noise at
   ff with the samples on the step grid was 0.942, 0.936 and 1.507 at 100, 200 and 400 ps, and 0.693, 0.602 and
   0.401 at 75, 150 and 300 ps. A study on the grid alone chose 200 ps, where the source itself (step of a quarter
   sample) gives 0.632 at ff, and a probe of sample 1 at 200 ps outside CI left one challenge unsettled for the
   whole cycle at each of tt, ss and ff.", high, "The study requires the ratio within 0.8 to 1.25 three times at
   every corner: on the grid, half a sample off it, and with a step of a quarter sample. 100 ps fails at ff
   (0.711 half off, 0.784 fine), so the sample time is 50 ps.", "tests/noise.test 4.5 (each of the three ratios
   failing alone, limits just past), 2.1 (the chosen time and half of it on the grid, and the chosen time half
   off, at tt and ff)."
   F2, "The linear source's spectrum falls as sinc^4 in place of sinc^2, so its variance and the sigma that gives
   a density are not those of the held source.", medium, "The density at low frequency is 2 sigma^2 T for both,
   which sets sigma, and the study measures the rest.", "tests/noise.test 2.3 (2 sigma^2 T |Z|^2 B from the
   table's own columns against a fresh transient at tt, where twice the density falls outside), 2.2 (a source of
   twice the power falls outside)."
   F3, "A repeatable source must give one waveform for one seed and challenge whatever ran before it in the
   circuit, another for another seed, and the same sequence in every process.", high, "The files are the only
   random input. No ``setseed`` is used, and a ring held in reset keeps its columns at zero sigma in the same
   file.", "tests/noise_runs.test 1.1 (challenge 5 at noise seed 3 alone and after a full-length run of challenge
   2), 1.2 (another seed), 1.3 and 1.4 (a second process, another seed drawn in between), 1.5 (unit Gaussians),
   2.1 (the mismatch sample keeps its stage delay across a challenge run); tests/ring_bench.test 7.1 (one ring at
   a time)."
   F4, "The study ran its transients with a print step of 10 ps and the time step tolerance of 1 that XSPICE sets,
   while the ring bench runs with 50 ps and ``xtrtol=7``. The print step moves the time points and the variance
   with them: at ff and 100 ps, 0.942 on the grid and 0.778 half off with 10 ps, against 0.802 and 0.711 with 50
   ps. Found by a review helper on the committed change.", medium, "The study takes the ring bench's print step
   and sets ``xtrtol=7``, and the table was written again. The sample time stays 50 ps, with 0.863 to 0.989 over
   the three ratios and corners.", "The table's run (Sec. 11.1). No test compares the study's print step with
   the bench's; tests/noise.test 2.4 checks only the maximum step."
   F5, "The file check passed tokens that the filesource reads in part without a warning (1-8358 reads 1.0,
   1.83.58 reads 1.83), a middle row at another time, and another seed's file, since only the characters, the
   value counts and the first and last time were checked. Found by the same review.", medium, "The header must
   name the noise seed, challenge and column count asked for, every value must have the written format, and every
   row its own time.", "tests/noise_runs.test 4.5 (a dash, two points, five places, a double blank, a moved time,
   another seed's file) and 4.2."
   F6, "The noise table loaded with a sample time of 050 (octal 40 in Tcl), a sample time outside the study's list
   or one that does not match the sigma (twice the density at 100 ps), a density of Inf, a repeated corner row,
   and missing ratio lines, and ``choose`` passed a ratio of NaN and returned the longest time for no corner.
   Found by the same review.", medium, "The table's sample time must be a plain decimal from the study's list,
   every sigma must follow from its density within 0.1 %, rows must be single and finite (1e999 reads as Inf), all three ratio lines
   must be there and must choose the table's sample time, and ``choose`` fails on no corner and on a ratio that
   is not a number.", "tests/noise.test 4.9 and 4.10, with the cases in tests/cases/noise."
   F7, "Tcl's generator is Park and Miller's, one cycle of 2^31 - 2 states, and each seed starts at its own state,
   so two files can share a stretch of the stream: among the 99 x 16 files the seeds allow, 383 pairs do within
   one 50 ps file, and ring A of noise seed 8, challenge 10 repeats ring B of seed 5, challenge 0. Found by the
   same review.", medium, "None in the generator. The files of noise seeds 1 to 5, which the ring bench, the
   balance study and the planned noise bench use, share no stretch, and a test searches them.", "tests/noise_runs.test
   3.5 (the generator's step, no shared stretch among seeds 1 to 5), 3.6 (the search finds the pair 5 and 8).
   ``study balance`` refuses more than 5 seeds (tests/study.test 5.7), and a bench that uses a noise seed above 5
   must widen 3.5 first."
   F8, "``challenge_lines`` took a tran line with no maximum step or one above the sample time, and fewer bits than
   stages, and ``tran_line`` an end before the print step. Found by the same review.", low, "Both check them.",
   "tests/noise_runs.test 5.3 and 5.4."

11.1 Runs of the change
-----------------------

The density study was run with ``tclsh botari/botari.tcl noise`` on the extracted stage (unchanged since commit
0e91786) on 2026-12-24, 72 transients of 1 us of one stage, first with a print step of 10 ps (90 s wall) and again
with the bench's print step after F4 (73 s wall, 178 core-seconds). The second table is committed as
botari/noise.table. Its sigma and sample time equal those of the first, so the ring bench's figures below hold for
both. The ring bench was run with ``signoff sim signoff/brpuf.toml ring`` outside CI on a copy of
the working tree that became a5493ee, on the layout of 69a9ded, and compared with the .ci/run of a clean clone of
69a9ded. The .ci/run of a clean clone of a5493ee on 2026-12-24 (8 cores, HOME unset) then gave the same 960
responses, settle times and flags as that run, 422 passed and 0 failed, and caught all three faults
(nor_pulldown_4x at an inter-HD of 30 to 35 %, halved_confirmation at a settled share of 0 %, ring1_coupling at a
balance of 0.137 to 0.145 fF). The results are listed in the table below.

.. csv-table::
   :header: "Corner", "Responses moved of 320", "Median settle time of the moved ones, before and after", "Hamming weight, before and after", "Inter-HD, before and after"
   :widths: 10, 15, 25, 25, 25

   "tt", "20", "29.8 and 24.7 ns", "44.06 and 44.06 %", "49.4 and 54.4 %"
   "ss", "16", "31.9 and 35.1 ns", "45.31 and 44.69 %", "50.6 and 50.6 %"
   "ff", "11", "17.9 and 13.4 ns", "45.00 and 44.69 %", "58.75 and 58.1 %"

The cost fell from 2,818 to 1,639 core-seconds over the 30 runs of the .ci/run (5.87 to 3.41 a challenge), with
2.4 times fewer time points (doc/budget.rst, Sec. 1.2). Of the 47 responses that moved, 5 had settled within 2 ns before the change. The others are the slow ones that
noise decides, as expected from a new draw of the noise. The median settle time of all 320 responses of a corner
stayed at 1.20 to 1.23 ns at tt, 2.35 to 2.53 ns at ss and 0.59 to 0.60 ns at ff.

12. Mutation draw of the counter and the noise files
====================================================

A mutation draw at review (seed 20261225, on e573363) made 25 single-line mutants of botari/counter.tcl, run
against tests/counter.test, and 15 of botari/noise_runs.tcl, run against tests/noise_runs.test. The suites
caught 34 of the 40. The draw's script and diffs are not part of the project; the cases that now cover its
survivors, and two weaknesses named in the closing notes of the balance and noise source work, are listed in
the table below. The draw is a score and gates nothing; the cases are tests of the suites and run in CI.

.. csv-table::
   :header: "ID", "Survivor or weakness", "Code", "Covered by"
   :widths: 6, 40, 14, 40

   M1, "The scan of spec/ring went on past a stray entry with ``continue``; a ``break`` there survived, although
   a stray file that sorts ahead of the run folders would stop the scan and report no run folders.", "right,
   pinned", "tests/counter.test 4.27 (a stray spec/ring/notes.txt beside the good fixture's folders gives exactly
   one problem, naming it)."
   M2, "``counter::agrees`` takes its relative limit from the larger magnitude; a mutant that took the smaller
   survived.", "right, pinned", "tests/counter.test 2.4 (100.0 against 100.001 agrees at 1e-5 and 100.0011 does
   not, in both orders and with both signs)."
   M3, "Every unreadable run of a corner is reported; a ``break`` in the run loop survived.", "right, pinned",
   "tests/counter.test 4.28 (two missing responses.csv of one corner are both named, with '2 of 2 runs could not
   be read')."
   M4, "The noise file's column count is held to 1 to 64; a mutant of either end survived.", "right, pinned",
   "tests/noise_runs.test 4.6 (64 columns drawn and checked whole, 65 and 0 refused)."
   M5, "The noise study's print step and time step tolerance are the ring bench's (finding F4 of Sec. 11), with no
   test.", "right, pinned", "tests/noise.test 2.5 (every study deck at the table's sample time against the ring
   deck with brctl in the loop: its xtrtol line, print step and maximum step)."
   M6, "The balance log reader ignored a logged challenge that the job does not hold (closing note of the balance
   work).", "defect, mended", "tests/balance.test 3.5 (a log with an extra challenge fails, naming it)."
   M7, "A first ``make test`` on a clean clone of e573363 with an empty HOME gave 348 passed and 5 failed, since
   the shim, ring bench and noise suites read brctl's library and the extracted stage that only ``make`` built.",
   "defect, mended", "The test target now depends on ``rtl``, the stage's extraction and ``noise-files``, and
   the Makefile gives Magic a HOME under build/ when none is set. ``make test`` alone on a clean clone passed
   (README, Sec. 2)."

The two equivalent survivors, a tie in ``counter::range`` and the two equal indices of a one-character match in
the file check, have no case, as no input tells them apart.

13. Ring noise bench
====================

The ring noise bench (README, Sec. 1.6) runs the ring bench's deck seven times a sample: the 16 challenges at
noise seeds 1 to 5, under the supply ripple and at 0.9 x VDD, each in a circuit of its own. The findings of the
architecture's design review that bear on it, and the cases that its first runs showed, are listed in the table
below.

.. csv-table::
   :header: "ID", "Failing case", "Severity", "Fix", "Covered by"
   :widths: 6, 34, 7, 30, 23

   5.4, "Levels that ngspice expands from the corner's VDD (the stop rule's rails, the reset, select and start
   levels) stay put when the supply is altered inside a running circuit, so at 0.9 x VDD the high rail sits at the
   supply and no run stops early.", high, "Every supply and every noise seed runs in a circuit of its own, and the
   drop circuit is written with 0.9 x VDD in each of those levels. A ring job with brctl refuses another supply,
   and a ripple only replaces the corner's own supply source.", "tests/ring_noise.test 4.1 (a challenge at 0.9 x
   VDD after one at VDD in one circuit runs to full length, and in a fresh circuit stops), 3.2 (no level of the drop
   circuit or its control comes from 1.8 V), 3.1 (seven circuits a sample), 3.3."
   5.5, "A transient that fails inside one circuit leaves a short waveform like a stopped one.", high, "The noise
   bench reads every circuit through the ring bench's outcomes: the log's marker and ending of each challenge, an
   error line, and the waveform's end against the log.", "tests/ring_bench.test 7.10 (a failed tran in the middle
   of a circuit fails the run and names the challenge), on the same code."
   N1, "A ripple of the wrong sign, amplitude, period or phase step would pass every row unseen, as the figures
   only compare responses.", medium, "The ripple is one PULSE source whose delay the deck sets before each
   challenge, negative for every challenge but the first.", "tests/ring_noise.test 1.1 and 1.2 (the deck's own
   supply and alter lines into a resistor, against hand values: 1.8 and 1.75 V, a fall 0.5 ns after release, 100
   ns period, 50 ns half period, 6.25 ns step between two challenges)."
   N2, "The counter was written for a worst-sample row given as one line of values.csv. The first ``signoff sim``
   of the bench (ss, 2 samples, outside CI) showed one line a sample, ``ss sample 1``.", medium, "The counter reads
   one line a sample for intra_noise_max, requires one for each run folder and none other, and compares each with
   its run.", "tests/counter.test 7.16, 7.17 and 7.26."
   N3, "The first ``signoff sim`` of the bench failed every run on a key error after the first circuit: the cost
   totals were summed over a dict that the loop also extended.", medium, "The totals are summed over a fixed list
   of names.", "The bench's command runs only under the sign-off tool, so ``signoff run`` in CI covers it; no test
   of the suites runs the whole command."
   N4, "brctl through d_cosim adds cost to every transient, and the noise figures need no monitor flag.", medium,
   "The bench drives reset and the challenge with voltage sources. Its seed-1 circuits in the .ci/run of 12e5287
   gave the ring bench's responses in 957 of 960.", "tests/ring_bench.test 7.5 (the same responses with brctl and with sources);
   doc/budget.rst, Sec. 4."
   N5, "The counter required report.json items for the two stretch rows. The .ci/run of 12e5287 showed that the
   sign-off tool lists binding rows alone as items, and the counter failed that run.", medium, "The counter
   requires the items intra_noise and intra_ripple.", "tests/counter.test 7.19."
   N6, "The bench cost 11,629 core-seconds in the .ci/run of 12e5287, so the sign-off run came to about 15,600
   of its 13,000, and CI took 55 of its 60 minutes.", high, "The bench stays out of signoff/brpuf.toml and runs
   from signoff/noise/ring_noise.toml outside CI. Its two binding rows stay in signoff/pending with the figures of
   that run. The counter counts a run without it for the ring bench alone and says so.", "doc/budget.rst, Sec. 4
   (the cost and the levers measured); tests/counter.test 7.24 and 7.28."

The projection of finding R1 (Sec. 8) is now measured for ring_noise: each of its seven circuits costs about one
ring bench run, as projected, and the settling tail of Sec. 3.2 of the architecture is the lever that is left.
