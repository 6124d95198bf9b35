======
Budget
======

1. Ring bench
=============

The whole brpuf sign-off run has a budget of 13,000 core-seconds, and CI must end within 60 minutes on the machine
it runs on. The ring bench dominates both. Its costs below come from one run of .ci/run on a clean clone of commit
fa2c20c on 2026-12-24, on the 8 cores of this machine with HOME unset, where ``signoff run`` ran the bench 30 times
(10 mismatch samples at each of tt, ss and ff) on the CI deck: two extracted brring8 instances with their buffers and
dummy loads, 16 noise sources and the stop monitor. brctl is not built yet, so the deck holds no d_cosim model and
runs no known-answer cycles. Each run is one ngspice process that runs the 16 challenges of its sample as 16
transients, both rings in each.

.. csv-table::
   :header: "Corner", "Core-seconds", "A run, least to greatest", "Stopped early", "Simulated time a transient", "Core-seconds a transient", "Core-seconds a simulated ns"
   :widths: 10, 14, 16, 14, 16, 15, 15

   "tt", "755", "39.5 to 119.3", "160 of 160", "19.3 ns", "4.7", "0.240"
   "ss", "1,116", "51.6 to 141.5", "160 of 160", "27.9 ns", "7.0", "0.247"
   "ff", "538", "35.5 to 72.2", "160 of 160", "15.4 ns", "3.4", "0.213"
   "All", "2,409", "35.5 to 141.5", "480 of 480", "20.9 ns", "5.0", "0.236"

The simulated time of a stopped transient holds 4.5 ns before release and the 5 ns hold of the stop rule, so the
latching itself took 6 to 18 ns on average. The cost a simulated nanosecond is taken after 1.4 core-seconds of start
for each run. The longest settle time of any response was 168 ns (ss sample 4), and no transient ran to full
length, so the share of full-length runs at this sizing is below 1 in 480 at every corner. The bench's ``minutes``
is 10, from its longest run of 141.5 core-seconds.

The lines below were measured on the same CI deck at ss outside CI, by single ngspice runs of decks written by
botari/bench_ring.tcl from the header and netlist of ss sample 1 of that CI run, three at once.

.. csv-table::
   :header: "Item", "Measured", "Notes"
   :widths: 30, 20, 50

   "ngspice start of the two-ring deck", "1.4 and 1.4 core-seconds", "Parse, KLU set-up and the operating point,
   with ``tran 50p 0.1n``; one start for each bench run"
   "A full-length challenge, both rings", "185 core-seconds for 1,000.5 ns", "0.185 core-seconds a ns, the ring
   latched early and then held"
   "Ring A alone, ring B held in reset with its noise off", "12.6 core-seconds for 4 challenges, 57.1 ns", "0.195
   core-seconds a ns after the start; responses equal to those of the joint CI run"
   "Ring B alone, ring A held in reset with its noise off", "9.3 core-seconds for 4 challenges, 48.0 ns", "0.165
   core-seconds a ns after the start; responses equal to those of the joint CI run"

A transient of one ring with the other held costs 0.17 to 0.20 core-seconds a ns, against 0.25 for both rings, so
two rings one at a time cost more than one joint transient whenever both latch early. tests/ring_bench.test measured the same on the schematic ring in the CI
run: 25.9 core-seconds for three joint challenges against 11.0 and 19.4 for the rings one at a time. The bench
therefore runs both rings in one transient.

The other lines of the CI run are given below.

.. csv-table::
   :header: "Item", "Measured", "Notes"
   :widths: 30, 20, 50

   "``signoff run``, spec check", "343 s wall", "The ring bench's 30 runs and the stage and layout benches"
   "The fault nor_pulldown_4x", "243 s wall", "Copy, patch, ``make netlist layout``, extraction and 30 runs of the
   inter_hd row. The same 30 runs outside CI cost 1,498 core-seconds, because the patched rings latch sooner"
   "Test suites (``make test``)", "258.5 s wall", "288 tests. Their 67 ngspice runs cost 476 core-seconds, of which
   tests/ring_bench.test's five decks took 362 (two full-length joint runs of the schematic ring at 153 each)"
   "Stage bench", "2.3 to 2.6 core-seconds a corner", "Three decks, 2.2 ns of transient"
   "Counter", "under 1 s", "Over the 30 run folders and report.json"
   "Whole .ci/run", "855 s wall", "Tools present, so nothing was installed"

2. Projection
=============

The whole brpuf sign-off run will hold the benches and reruns below. Each bench at three corners is counted at the
ring bench's measured 2,409 core-seconds, with every run stopping early as in the CI run, and the fault that reruns
the settled row is counted as one more ring bench.

.. csv-table::
   :header: "Item", "Bench runs at three corners", "Core-seconds"
   :widths: 40, 25, 20

   "ring", "1", "2,409"
   "ring_noise, noise seeds 1 to 5, ripple and 0.9 x VDD", "7", "16,863"
   "ring_temp, -40, 27 and 125 C", "3", "7,227"
   "Fault nor_pulldown_4x (measured outside CI)", "1", "1,498"
   "Fault halved_confirmation", "1", "2,409"
   "Test suites, stage and layout benches", "", "about 500"
   "Total", "", "about 30,900"

This is about 17,900 core-seconds (2.4 times) over the budget of 13,000, before the known-answer cycles of brctl,
which are not built yet. It would take about 64 minutes on 8 cores and 4.3 hours on 2 cores, against the 60 minutes
that CI allows. The two factors are the time simulated, 21 ns a transient on average against the 12 ns that the
architecture's estimate assumed, and the cost of two extracted rings, 0.24 core-seconds a ns against 0.05 to 0.09 for
two schematic rings of minimum devices. Even with no latching time at all, a transient would hold 9.5 ns and cost
about 2.2 core-seconds, and the 13 bench runs about 14,000 core-seconds, so sizing alone cannot meet the budget.

The lever tried next is the first of the Botari architecture, Sec. 10: sizing for fast settling, the hard constraint
of the sizing search (Sec. 3.2), which the next stage sizing issue builds. The cost of a nanosecond is the second
target, by solver options. Single runs of 100 ns of the two extracted rings at tt, outside CI on 2026-12-24, showed
KLU 15 % faster than the default solver with the same final states and settle times, so the bench uses it, and
``option bypass=1`` 16 % faster than the default but with one settle time moved by 0.56 ns, so bypass needs the
bench's equality tests before it can be used. The noise sample time of 100 ps stays, because the noise
study set it.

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
