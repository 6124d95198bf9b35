======
Budget
======

1. Ring bench
=============

The whole brpuf sign-off run has a budget of 13,000 core-seconds, and CI must end within 60 minutes on the machine
it runs on. The ring bench dominates both. Its costs below come from one run of .ci/run on a clean clone of commit
6b98e52 on 2026-12-24, on the 8 cores of this machine with HOME unset, where ``signoff run`` ran the bench 30 times
(10 mismatch samples at each of tt, ss and ff) on the CI deck: two extracted brring8 instances with their buffers and
dummy loads, 16 noise sources, the stop monitor and brctl through d_cosim. Each run is 17 ngspice decks one after
another: the three known-answer cycles, then one deck for each of the 16 challenges, both rings in each (README,
Sec. 1.4, on why each transient has a deck of its own).

.. csv-table::
   :header: "Corner", "Core-seconds", "A run, least to greatest", "Known-answer cycles", "Stopped early", "Simulated time a challenge", "Core-seconds a challenge"
   :widths: 10, 13, 15, 15, 13, 17, 17

   "tt", "1,113", "70.5 to 148.5", "139 (11.4 to 17.5 a run)", "160 of 160", "19.5 ns", "6.1"
   "ss", "1,418", "102.1 to 181.0", "142 (12.1 to 18.9 a run)", "160 of 160", "27.9 ns", "8.0"
   "ff", "895", "75.2 to 110.6", "130 (11.1 to 14.9 a run)", "160 of 160", "15.2 ns", "4.8"
   "All", "3,426", "70.5 to 181.0", "411", "480 of 480", "20.9 ns", "6.3"

The cost of a challenge includes its deck's start. The same 30 runs without brctl, all challenges of a sample in
one deck, cost 755, 1,116 and 538 core-seconds at tt, ss and ff (2,409 in all; CI run of fa2c20c), or 4.7, 7.0 and
3.4 core-seconds a challenge. brctl thus adds 1,017 core-seconds (42 %) to the bench: 411 for the known-answer
cycles and about 1.4 a challenge, 670 in all, for the start of each challenge's own deck. The analysis itself costs
about the same with and without brctl. The
simulated time of a stopped challenge holds 4.5 ns before release and the 5 ns hold of the stop rule. The settle
times of the 320 responses of each corner are given below, with no transient at full length, so the share of
full-length runs at this sizing is below 1 in 480 at every corner. The bench's ``minutes`` is 10, from its longest
run of 181 core-seconds.

.. csv-table::
   :header: "Corner", "Median", "90th percentile", "Longest"
   :widths: 20, 20, 20, 20

   "tt", "0.90 ns", "15.8 ns", "95.4 ns"
   "ss", "1.42 ns", "33.7 ns", "170.9 ns"
   "ff", "0.52 ns", "10.7 ns", "79.8 ns"

The lines below were measured on the same CI deck at ss outside CI, by ngspice runs of decks written by
botari/bench_ring.tcl from the header and netlist of ss sample 1 of the CI runs of adb4901 and 6b98e52, up to three at
once while tests ran beside them, so single figures may read up to a third high.

.. csv-table::
   :header: "Item", "Measured", "Notes"
   :widths: 30, 20, 50

   "ngspice start of the two-ring deck", "1.4 and 1.4 core-seconds", "Parse, KLU set-up and the operating point,
   with ``tran 50p 0.1n``; one start for each deck"
   "A full-length challenge, both rings, without brctl", "185 core-seconds for 1,000.5 ns", "0.185 core-seconds a
   ns, the rings latched early and then held"
   "The same with brctl", "210 core-seconds for 1,001 ns", "d_cosim adds 25 core-seconds (14 %)"
   "Four settled challenges, one deck, without brctl", "20.3 core-seconds, 59.4 ns", "Challenges 0 to 3"
   "The same with brctl, one deck each", "15.1 core-seconds, 59.6 ns, and 11.3 for the known-answer cycles", "Run
   after the others, with less load beside it; responses equal"
   "Ring A alone, ring B held in reset with its noise off", "12.6 core-seconds for 4 challenges, 57.1 ns", "0.195
   core-seconds a ns after the start; responses equal to those of the joint CI run"
   "Ring B alone, ring A held in reset with its noise off", "9.3 core-seconds for 4 challenges, 48.0 ns", "0.165
   core-seconds a ns after the start; responses equal to those of the joint CI run"

A transient of one ring with the other held costs 0.17 to 0.20 core-seconds a ns, against 0.25 for both rings, so
two rings one at a time cost more than one joint transient whenever both latch early. tests/ring_bench.test measured
the same on the schematic ring in the CI run of fa2c20c: 25.9 core-seconds for three joint challenges against 11.0
and 19.4 for the rings one at a time. The bench therefore runs both rings in one transient.

The other lines of the CI run of 6b98e52 are given below.

.. csv-table::
   :header: "Item", "Measured", "Notes"
   :widths: 30, 20, 50

   "``make rtl``", "about 10 s wall", "``ngspice vlnggen``: Verilator and g++ at -Os"
   "``make tb``", "under 1 s wall", "Seven Icarus testbenches"
   "``signoff run``, spec check", "493 s wall", "The ring bench's 30 runs and the stage and layout benches"
   "The faults nor_pulldown_4x and halved_confirmation", "925 s wall for both", "Copy, patch, build, extraction and 30 runs of
   the row each"
   "Test suites (``make test``)", "303.5 s wall", "307 tests. Their 71 ngspice runs cost 567 core-seconds"
   "Stage bench", "2.3 to 2.6 core-seconds a corner", "Three decks, 2.2 ns of transient"
   "Counter", "under 1 s", "Over the 30 run folders and report.json"
   "Whole .ci/run", "1,741 s wall", "Tools present, so nothing was installed"

2. Projection
=============

The whole brpuf sign-off run will hold the benches and reruns below. The ring bench and the fault that reruns the
settled row are counted at the measured 3,426 core-seconds with brctl, and the noise and temperature benches at the
2,409 of the bench without it, because their rows need no flag of the monitor, each with every run stopping early as
in the CI runs.

.. csv-table::
   :header: "Item", "Bench runs at three corners", "Core-seconds"
   :widths: 40, 25, 20

   "ring, with brctl", "1", "3,426"
   "ring_noise, noise seeds 1 to 5, ripple and 0.9 x VDD", "7", "16,863"
   "ring_temp, -40, 27 and 125 C", "3", "7,227"
   "Fault nor_pulldown_4x, the inter_hd row with brctl", "1", "about 2,100"
   "Fault halved_confirmation, the settled row with brctl", "1", "3,426"
   "Test suites, stage and layout benches", "", "about 800"
   "Total", "", "about 33,800"

The nor_pulldown_4x line scales the 1,498 core-seconds that its rerun cost without brctl by the 42 % that brctl
adds. This is about 20,800 core-seconds (2.6 times) over the budget of 13,000. It would take about 70 minutes on 8
cores and 4.7 hours on 2 cores, against the 60 minutes that CI allows. The two factors are the time simulated, 21 ns
a challenge on average against the 12 ns that the architecture's estimate assumed, and the cost of two extracted
rings, 0.24 core-seconds a ns against 0.05 to 0.09 for two schematic rings of minimum devices. Even with no latching
time at all, a challenge would hold 9.5 ns and cost about 2.2 core-seconds, and the 13 bench runs about 14,000
core-seconds, so sizing alone cannot meet the budget.

The lever tried next is the first of the Botari architecture, Sec. 10: sizing for fast settling, the hard constraint
of the sizing search (Sec. 3.2), which the next stage sizing issue builds. The cost of a nanosecond is the second
target, by solver options. Single runs of 100 ns of the two extracted rings at tt, outside CI on 2026-12-24, showed
KLU 15 % faster than the default solver with the same final states and settle times, so the bench uses it, and
``option bypass=1`` 16 % faster than the default but with one settle time moved by 0.56 ns, so bypass needs the
bench's equality tests before it can be used. Running brctl's known-answer cycles and challenges in one deck would
save about 1.4 core-seconds a challenge once ngspice's Verilator shim reports every output of a new transient. The
noise sample time of 100 ps stays, because the noise study set it.

3. Noise sources
================

The noise study (botari/noise.table) chose a trrandom sample time of 100 ps, half the 200 ps that the
architecture's estimate assumed, because at ff a 200 ps source gives the output node only 70 % of its .noise
variance. Each sample is a breakpoint, so the sample time sets the cost of every noisy nanosecond. The costs below
were measured on 2026-12-24 by single ngspice runs, one at a time, of one extracted brring8 (eight stages, ten
buffers, four dummy stages) as built from commit 0e91786, at tt, with ``tran 50p 44n``, reset released at 4 ns,
challenge 10110010 and noise seed 1. Each case was run twice.

.. csv-table::
   :header: "Item", "Measured", "Notes"
   :widths: 30, 20, 50

   "ngspice start, parse and operating point", "0.68 and 0.72 s", "``tran 50p 44p``"
   "44 ns with sources at 100 ps, 295 nA", "4.12 and 4.41 s, 2,209 time points", "81 ms a nanosecond once the start
   is taken off"
   "44 ns with no sources", "1.72 and 1.76 s, 895 time points", "24 ms a nanosecond; this ring latches without
   noise because its extracted capacitance is not balanced to the last 0.03 fF"
   "Noise tests (``tests/noise.test``)", "18 s wall, 39 core-seconds", "Three .noise runs and five transients of
   1 us of one stage, three at once"
   "Reproducibility tests (``tests/noise_runs.test``)", "19 s wall, 41 core-seconds", "Schematic rings and chains
   of 40 ns, three at once"

Runs of the schematic ring with a 10 ps step and 240 nA sources gave 159 ms a nanosecond at 100 ps, 128 ms at 200 ps
and 112 ms at 400 ps. The schematic ring without noise oscillated for all 40 ns, because its nodes are exactly
alike.
