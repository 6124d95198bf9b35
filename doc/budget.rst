======
Budget
======

1. Ring bench
=============

The whole brpuf sign-off run has a budget of 13,000 core-seconds, and CI must end within 60 minutes on the machine
it runs on. The ring bench dominates both. Its costs below come from one run of .ci/run on a clean clone of commit
3af1e85 on 2026-12-24, on the 8 cores of this machine with HOME unset, where ``signoff run`` ran the bench 30 times
(10 mismatch samples at each of tt, ss and ff) on the CI deck: two extracted brring8 instances with their buffers and
dummy loads, 16 noise sources, the stop monitor and brctl through d_cosim. Each run is two ngspice decks: the three
known-answer cycles with brctl alone, then one circuit in which the 16 challenges run as successive transients.

.. csv-table::
   :header: "Corner", "Core-seconds", "A run, least to greatest", "Known-answer cycles", "Stopped early", "Simulated time a challenge", "Core-seconds a challenge"
   :widths: 10, 13, 15, 15, 13, 17, 17

   "tt", "637", "29.3 to 97.5", "2.4 (0.19 to 0.32 a run)", "160 of 160", "15.3 ns", "3.98"
   "ss", "1,006", "33.0 to 127.1", "2.4 (0.19 to 0.35 a run)", "160 of 160", "23.6 ns", "6.29"
   "ff", "605", "34.4 to 80.3", "2.7 (0.22 to 0.37 a run)", "160 of 160", "11.3 ns", "3.78"
   "All", "2,248", "29.3 to 127.1", "7.4", "480 of 480", "16.7 ns", "4.68"

Before the change, in the CI run of 6b98e52, every transient had its own deck, the known-answer cycles ran with the
two rings in the deck and the stop rule held for 5 ns. That bench cost 1,113, 1,418 and 895 core-seconds at tt, ss
and ff (3,426 in all), of which 411 went to the known-answer cycles. That is 6.1, 8.0 and 4.8 core-seconds a
challenge without the known-answer cycles, and 7.0, 8.9 and 5.6 with their share (7.1 on average), against 3.98,
6.29 and 3.78 (4.68 on average) after it, with their share. The same 960
responses, settle times and flags came out of both runs.

A challenge at ss splits as given below. The start and set-up lines were measured outside CI on 2026-12-24 on the
deck of ss sample 1 of the change, with ``tran 50p 0.1n`` run once and 16 times in one circuit, twice each
(1.40 and 1.39 core-seconds, 6.14 and 5.98).

.. csv-table::
   :header: "Part", "Core-seconds a challenge at ss", "Notes"
   :widths: 30, 20, 50

   "Start of the circuit", "0.07", "1.09 core-seconds a run: models, parse and expansion of the 464 kit devices,
   once a run. One deck a challenge paid about 1.4 for each challenge"
   "Set-up and operating point of each ``tran``", "0.31", "Repeated at every transient"
   "Known-answer cycles", "0.02", "0.24 core-seconds a run with brctl alone"
   "The transient itself", "5.9", "23.6 ns of simulated time, 4.5 ns before release and the 1 ns hold included"

The stop rule's hold of 1 ns takes 4 ns off every stopped challenge, 15 % of its simulated time at ss and 21 and
26 % at tt and ff. The settle
times of the 320 responses of each corner are given below, with no transient at full length, so the share of
full-length runs at this sizing is below 1 in 480 at every corner. The bench's ``minutes`` is 10, from its longest
run of 127 core-seconds and room for two full-length challenges of about 210 core-seconds each.

.. csv-table::
   :header: "Corner", "Median", "90th percentile", "Longest"
   :widths: 20, 20, 20, 20

   "tt", "0.89 ns", "15.6 ns", "77.3 ns"
   "ss", "1.40 ns", "28.2 ns", "170.9 ns"
   "ff", "0.51 ns", "11.0 ns", "79.8 ns"

``option bypass=1`` is not used. A ``signoff sim`` of the ring bench with it, outside CI on 2026-12-24, failed the
start-state check of ff sample 8, moved one response of the other 29 runs and 387 of their 928 settle times, and
cost no less (doc/design_review.rst, P4).

The lines below were measured before the change on the same CI deck at ss outside CI, by ngspice runs of decks
written by botari/bench_ring.tcl from the header and netlist of ss sample 1 of the CI runs of adb4901 and 6b98e52,
up to three at once while tests ran beside them, so single figures may read up to a third high.

.. csv-table::
   :header: "Item", "Measured", "Notes"
   :widths: 30, 20, 50

   "A full-length challenge, both rings, without brctl", "185 core-seconds for 1,000.5 ns", "0.185 core-seconds a
   ns, the rings latched early and then held"
   "The same with brctl", "210 core-seconds for 1,001 ns", "d_cosim adds 25 core-seconds (14 %)"
   "Ring A alone, ring B held in reset with its noise off", "12.6 core-seconds for 4 challenges, 57.1 ns", "0.195
   core-seconds a ns after the start; responses equal to those of the joint CI run"
   "Ring B alone, ring A held in reset with its noise off", "9.3 core-seconds for 4 challenges, 48.0 ns", "0.165
   core-seconds a ns after the start; responses equal to those of the joint CI run"

A transient of one ring with the other held costs 0.17 to 0.20 core-seconds a ns, against 0.25 for both rings, so
two rings one at a time cost more than one joint transient whenever both latch early. tests/ring_bench.test measured
the same on the schematic ring in the CI run of fa2c20c: 25.9 core-seconds for three joint challenges against 11.0
and 19.4 for the rings one at a time. The bench therefore runs both rings in one transient.

The other lines of the CI run of 3af1e85 are given below.

.. csv-table::
   :header: "Item", "Measured", "Notes"
   :widths: 30, 20, 50

   "``make rtl``", "about 10 s wall", "Verilator and g++ at -Os with Botari's shim"
   "``make tb``", "under 1 s wall", "Seven Icarus testbenches"
   "``signoff run``, spec check", "341 s wall", "The ring bench's 30 runs and the stage and layout benches"
   "Fault nor_pulldown_4x", "1,496 core-seconds", "30 runs of the inter_hd row on the patched ring; 453, 637
   and 406 at tt, ss and ff"
   "Fault halved_confirmation", "2,215 core-seconds", "30 runs of the settled row with the patched brctl"
   "Both faults", "625 s wall", "Copy, patch, build, extraction and 60 runs"
   "Test suites (``make test``)", "309.6 s wall", "354 tests. Their 82 ngspice runs cost 582 core-seconds"
   "Stage bench", "3.1 to 4.2 core-seconds a corner", "Three decks, 2.2 ns of transient"
   "Counter", "under 1 s", "Over the 30 run folders and report.json"
   "Whole .ci/run", "1,297 s wall", "Tools present, so nothing was installed"

1.1 The balanced ring
---------------------

Shielding the buffer outputs and the row tracks removed the ring's lean toward response 1
(doc/design_review.rst, Sec. 10). A ring without that lean takes longer to resolve, so the same bench
costs more. The figures below come from the .ci/run of a clean clone of 5d203ca on 2026-12-24, on the 8 cores
of this machine with HOME unset.

.. csv-table::
   :header: "Corner", "Core-seconds", "A run, least to greatest", "Simulated time a challenge", "Core-seconds a challenge", "Median settle time"
   :widths: 10, 14, 18, 19, 19, 20

   "tt", "796", "46.2 to 144.6", "18.7 ns", "4.97", "1.23 ns"
   "ss", "1,381", "72.0 to 220.2", "34.4 ns", "8.63", "2.35 ns"
   "ff", "574", "42.5 to 76.1", "12.4 ns", "3.59", "0.60 ns"
   "All", "2,751", "42.5 to 220.2", "21.8 ns", "5.73", ""

That is 22 % more than the 2,248 core-seconds of the run of 3af1e85, and 37 % more at ss, where the 90th
percentile settle time went from 28.2 to 44.2 ns. No challenge ran to full length. The other lines of the same
run are given below.

.. csv-table::
   :header: "Item", "Measured", "Notes"
   :widths: 30, 20, 50

   "Balance bench", "25.2 core-seconds", "8.43, 9.04 and 7.77 at tt, ss and ff, 20 transients of one ring each"
   "Fault nor_pulldown_4x", "1,693 core-seconds", "582, 684 and 427 at tt, ss and ff"
   "Fault halved_confirmation", "2,779 core-seconds", "891, 1,298 and 590"
   "Fault ring1_coupling", "147 core-seconds", "45, 79 and 23, the balance bench alone"
   "All three faults", "1,446 s wall", "Against 625 s for two faults in the run of 3af1e85"
   "``signoff run``, spec check", "380 s wall", ""
   "Test suites", "388.5 s wall", "392 tests"
   "Whole .ci/run", "2,238 s wall", "Against 1,297 s in the run of 3af1e85"

1.2 Noise sources that set no breakpoint
---------------------------------------

The trrandom sources set a breakpoint at every sample, after which ngspice restarted with a tenth of the print
step. The filesource that replaced them (README, Sec. 1.2) sets none, and its sample time is 50 ps with a maximum
step of 50 ps. The figures below come from the .ci/run of a clean clone of a5493ee on 2026-12-24, on the 8 cores of
this machine with HOME unset, against the .ci/run of a clean clone of 69a9ded on the same layout.

.. csv-table::
   :header: "Corner", "Core-seconds, before and after", "A run after, least to greatest", "Time points a challenge, before and after", "Core-seconds a challenge, before and after", "Simulated time a challenge after"
   :widths: 10, 18, 18, 20, 20, 14

   "tt", "829 and 562", "31.9 to 79.3", "970 and 429", "5.18 and 3.51", "19.6 ns"
   "ss", "1,407 and 743", "42.4 to 105.0", "1,758 and 688", "8.80 and 4.64", "32.5 ns"
   "ff", "581 and 334", "24.2 to 53.6", "654 and 265", "3.63 and 2.09", "11.4 ns"
   "All", "2,818 and 1,639", "24.2 to 105.0", "1,127 and 461", "5.87 and 3.41", "21.1 ns"

The time points fell 2.4 times, but each point costs more (8.2 ms against 5.3 ms at tt), so the cost fell 1.7
times, and the expected 2.5 core-seconds a challenge averaged over the corners was not reached. The same code,
run with ``signoff sim signoff/brpuf.toml ring`` outside CI with nothing beside it, gave 470, 647 and 301
core-seconds (2.95 a challenge on average) and the same 960 responses. A sample time of 100 ps would cost about a
third less (a probe of sample 1 outside CI: 21.8, 48.4 and 22.8 core-seconds against 34.0, 73.0 and 28.3 at 50 ps),
but the source then gives the ff node only 0.71 of its .noise variance when the time points fall between samples
(doc/design_review.rst, F1 and F4). A second .ci/run, of 445bcf3 with the same code, gave 456, 694 and 279
core-seconds (2.98 a challenge) and the same 960 responses, so the figures of one run vary by up to 15 %. No challenge ran to full length. The other lines of the same run are given below.

.. csv-table::
   :header: "Item", "Measured", "Notes"
   :widths: 30, 20, 50

   "``make noise-files``", "10.1 s wall", "Measured outside CI in a copy of the working tree: 16 files of 1,001 ns,
   16 columns at 50 ps, 2.5 MB each (0.63 s a file), and 2.0 s when all are present and only checked"
   "File check in the bench", "about 0.3 s a file", "16 files before each run's deck, every value's format and
   every row's time included (measured outside CI)"
   "File read by the filesource", "about 0.03 s a transient", "A probe deck of 16 resistors and ten transients"
   "Balance bench", "25.2 core-seconds", "7.81, 9.19 and 8.16 at tt, ss and ff"
   "Fault nor_pulldown_4x", "1,044 core-seconds", "353, 398 and 293 at tt, ss and ff"
   "Fault halved_confirmation", "1,576 core-seconds", "511, 734 and 331"
   "Fault ring1_coupling", "139 core-seconds", "The balance bench alone"
   "All three faults", "866 s wall", "Against 1,446 s in the run of 5d203ca"
   "``signoff run``, spec check", "247 s wall", "Against 380 s"
   "Test suites", "about 260 s wall", "410 tests"
   "Whole .ci/run", "1,402 s wall", "Against 2,246 s in the run of 69a9ded"

2. Projection
=============

The whole brpuf sign-off run will hold the benches and reruns below. The ring, ring_noise and fault lines are
measured in the .ci/run of a clean clone of 12e5287 on 2026-12-25 (Sec. 4), with every transient stopped early,
and ring_temp is counted as three ring_noise circuits.

.. csv-table::
   :header: "Item", "Circuits a sample", "Core-seconds"
   :widths: 40, 25, 20

   "ring", "1", "1,534"
   "ring_noise, noise seeds 1 to 5, ripple and 0.9 x VDD", "7", "11,629"
   "ring_temp, -40, 27 and 125 C", "3", "about 5,000"
   "balance and stage benches", "", "about 35"
   "Fault nor_pulldown_4x, the inter_hd row", "1", "936"
   "Fault halved_confirmation, the settled row", "1", "1,381"
   "Fault ring1_coupling, the ring_balance row", "1", "102"
   "Total", "", "about 20,600"

The sign-off run without ring_temp came to about 15,600 core-seconds, 1.2 times the budget of 13,000, and the
whole CI run took 55 minutes on 8 cores, against the 60 that CI allows. On 2 cores the same run would take about 2
hours 20 minutes. The ring noise bench therefore stays out of signoff/brpuf.toml (Sec. 4). The next lever is the
settling tail (the hard constraint of the sizing search), since the slow responses set most of the cost.

3. Noise sources
================

The noise study (botari/noise.table) first chose a trrandom sample time of 100 ps, because at ff a 200 ps source
gave the output node only 70 % of its .noise variance. Each trrandom sample was a breakpoint, so the sample time set
the cost of every noisy nanosecond. The costs below were measured on 2026-12-24 by single ngspice runs, one at a
time, of one extracted brring8 (eight stages, ten buffers, four dummy stages) as built from commit 0e91786, at tt,
with ``tran 50p 44n``, reset released at 4 ns, challenge 10110010 and noise seed 1, with those trrandom sources.
Each case was run twice.

.. csv-table::
   :header: "Item", "Measured", "Notes"
   :widths: 30, 20, 50

   "ngspice start, parse and operating point", "0.68 and 0.72 s", "``tran 50p 44p``"
   "44 ns with sources at 100 ps, 295 nA", "4.12 and 4.41 s, 2,209 time points", "81 ms a nanosecond once the start
   is taken off"
   "44 ns with no sources", "1.72 and 1.76 s, 895 time points", "24 ms a nanosecond; this ring latches without
   noise because its extracted capacitance is not balanced to the last 0.03 fF"

The filesource of Sec. 1.2 has no breakpoints, so its sample time sets only the maximum step. Its study runs 72
transients of 1 us of one stage (three ratios at eight sample times and three corners) in 73 s wall with four at
once. tests/noise.test runs three .noise analyses and seven transients, and tests/noise_runs.test three 40 ns runs
of the schematic ring and two chains.

4. Ring noise bench
===================

The ring noise bench (README, Sec. 1.6) ran inside ``signoff run`` once, in the .ci/run of a clean clone of 12e5287
on 2026-12-25, on the 8 cores of this machine with HOME unset. Its costs are given below. Every transient stopped
early, and no run went to full length.

.. csv-table::
   :header: "Corner", "Core-seconds", "A run, least to greatest", "Simulated time a challenge", "Time points a challenge", "Core-seconds a challenge"
   :widths: 10, 14, 18, 19, 19, 20

   "tt", "3,767", "236 to 544", "20.6 ns", "469", "3.36"
   "ss", "4,952", "358 to 652", "34.4 ns", "732", "4.42"
   "ff", "2,910", "204 to 391", "12.8 ns", "352", "2.60"
   "All", "11,629", "204 to 652", "22.6 ns", "518", "3.46"

Each of the seven circuits of a sample cost about what the ring bench's one circuit costs: 1,602 to 1,785
core-seconds over the 30 samples for each nominal seed, 1,535 for the ripple and 1,805 for the drop, against 1,534
for the ring bench with brctl in the same run. The core-seconds of one deck moved by up to 50 % with the load
beside it, so the ring bench's 30 runs cost 1,374 in the .ci/run of e573363 and 1,896 in that of ac14e09, where
other runs shared the machine. The other lines of the run of 12e5287 are given below.

.. csv-table::
   :header: "Item", "Measured", "Notes"
   :widths: 30, 20, 50

   "``signoff run``, spec check", "2,056 s wall", "The ring bench, the noise bench and the stage, layout and balance benches"
   "All three faults", "817 s wall", "2,419 core-seconds, after the spec check"
   "Test suites", "322 s wall", "462 tests"
   "Whole .ci/run", "3,308 s wall", "Against 1,612 s for ac14e09 without the noise bench"

Three levers were measured outside CI on 2026-12-25, on the decks of ss samples 1 and 2 of the .ci/run of ac14e09,
six runs at once with nothing else on the machine. The results are given below.

.. csv-table::
   :header: "Deck", "Sample 1, core-seconds", "Sample 2, core-seconds", "Notes"
   :widths: 30, 18, 18, 34

   "brctl in the loop (the ring bench)", "69.7", "47.0", "615 and 334 ns simulated"
   "Voltage sources for reset and challenge", "65.5", "38.8", "The same 32 responses in each sample, 612 and 335 ns"
   "The same with a reset of 1 ns", "59.7", "59.1", "521 and 481 ns; the noise after release is another stretch of the file, so one challenge of sample 2 took 314 ns to settle"

Dropping brctl saved 6 and 17 %, and the noise bench runs without it. The seed-1 circuits of the CI run gave the
ring bench's responses in 957 of 960. A reset of 1 ns in place of 4 ns removes 3 ns from every challenge, about
10 % of the bench at the measured cost per nanosecond, but the deck would then leave the controller's timing,
and it was not taken. One circuit for the five noise seeds would save four circuit starts a sample, about 130
core-seconds over the 30 samples. Together these reach about 1,200 core-seconds of the 2,600 over the budget, so
the bench waits for a shorter settling tail. At ss the 61 responses (of 320) that latch after 25 ns flip in 12.5 %
of the seed pairs, and they set most of the simulated time (README, Sec. 1.6).
