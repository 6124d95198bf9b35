======
Budget
======

1. Measured costs
=================

The whole brpuf sign-off run has a budget of 13,000 core-seconds, and CI must end within 60 minutes on a machine
of two cores. Only the ring stage is built so far, so the ring benches that dominate the budget have no line yet.
The costs below were measured by one run of .ci/run on a clean clone of commit d5fb968, on 2026-12-24, held to two
cores by taskset and with HOME unset.

.. csv-table::
   :header: "Item", "Measured", "Notes"
   :widths: 30, 20, 50

   "Stage bench, tt", "2.3 core-seconds", "Three ngspice decks on the extracted netlist, 2.2 ns of transient"
   "Stage bench, ss", "2.3 core-seconds", "As at tt"
   "Stage bench, ff", "2.5 core-seconds", "As at tt"
   "Test suites (``make test``)", "23 s wall", "152 tests, up to 3 ngspice runs at once, 6 Magic runs of about 1 s"
   "KLayout and Magic DRC of brstage", "3 s wall", "From the ``signoff run`` report"
   "Whole .ci/run", "34 s wall", "Tools present, so nothing was installed"

The stage bench runs no full-length ring transient, so its count of full-length runs is 0 at every corner. The
first ring bench measures the ring transients on the CI deck and adds their lines here.
