======
Budget
======

1. Measured costs
=================

The whole brpuf sign-off run has a budget of 13,000 core-seconds, and CI must end within 60 minutes on a machine
of two cores. The ring stage and the ring layout are built so far, so the ring benches that dominate the budget have
no line yet. The costs below were measured by one run of .ci/run on a clean clone of commit 05f5574, on 2026-12-24,
held to two cores by taskset and with HOME unset.

.. csv-table::
   :header: "Item", "Measured", "Notes"
   :widths: 30, 20, 50

   "Stage bench, tt", "2.7 core-seconds", "Three ngspice decks on the extracted netlist, 2.2 ns of transient"
   "Stage bench, ss", "2.7 core-seconds", "As at tt"
   "Stage bench, ff", "2.6 core-seconds", "As at tt"
   "Layout bench", "0.13 to 0.14 core-seconds a run", "layout/ring_geometry.py on the ring's GDS and extracted
   netlist. signoff runs it at each of the three corners although it has no_corners."
   "Test suites (``make test``)", "39 s wall", "201 tests, up to 3 ngspice runs at once, 9 Magic runs of 1 to 3 s"
   "KLayout and Magic DRC of brstage and brring8", "4 s wall", "From the ``signoff run`` report"
   "Whole .ci/run", "54 s wall", "Tools present, so nothing was installed"

The stage bench runs no full-length ring transient, so its count of full-length runs is 0 at every corner. The
first ring bench measures the ring transients on the CI deck and adds their lines here.

2. Noise sources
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
alike. The ring bench measures its own costs on two extracted rings and replaces these lines.
