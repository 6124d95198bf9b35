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
