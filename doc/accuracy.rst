Numerical accuracy
==================

Every transient bench takes its integration settings from ``benches/settings.spice``: gear steps,
reltol 1e-4, and a step limit of 0.1 ns from each deck's ``tran 0.1n``. Each bench's main figure
was run once more at tt with reltol ten times tighter (1e-5), everything else equal. The rule is
that the tighter figure still meets its row and that the two differ by at most 10 % of the limit
(for the duty INL, 0.0015 % of period). The shared figures are those of run G (``.ci/run`` on a
clean clone of 5b7ae90). The tighter runs are ``signoff sim`` at tt in a copy of the tree with
reltol 1e-5, or, where ``signoff sim`` stopped them at the bench's time limit, ngspice on the deck
that it wrote, with the bench's own post; ``make accuracy`` runs the same pairs. Seconds are
CPU-seconds where the table says so (getrusage summed over a command bench's parallel runs, or
``/usr/bin/time``), and otherwise ngspice's own analysis time, which this ngspice measures as
elapsed time; the tighter runs shared the machine with other runs, so their times overstate the
CPU they needed.

.. list-table::
   :header-rows: 1
   :widths: 10 18 12 12 14 14 20

   * - Bench
     - Figure (limit)
     - reltol 1e-4
     - reltol 1e-5
     - Difference (allowed)
     - Seconds (1e-4, 1e-5)
     - Tighter run
ACCURACY_ROWS

Duty. The nine inputs run from a solved operating point (``doc/failures.rst``), let 1 whole period
settle and count 2. At reltol 1e-5 single settled periods agree to ±0.0003 % of period; at 1e-4
they scatter by about ±0.003 %, but the INL carries little of it. INL at tt for other counts, each
read from one longer run (the first periods of a longer run are the run of the shorter count, up to
the pauses that end it: 3 settling and 4 counted periods gave 0.01129 % both as a run of its own
and from the first periods of the run of 8):

.. list-table::
   :header-rows: 1

   * - Settling, counted periods
     - reltol 1e-4
     - reltol 1e-5
   * - 1, 2 (the bench)
     - 0.01177 %
     - 0.01199 %
   * - 1, 4
     - 0.01164 %
     - 0.01186 %
   * - 1, 8
     - 0.01132 %
     -
   * - 2, 4
     - 0.01161 %
     - 0.01207 %
   * - 3, 4
     - 0.01129 %
     - 0.01183 %

The 1e-4 column is one hand run with 3 settling and 8 counted periods (2729 CPU-s), the 1e-5 column
one with 3 settling and 4 counted periods (2834 CPU-s), both ``signoff sim`` at tt in copies of the
tree of 3d05fc9 with only the counts and the settings changed. For the bench's count, doubling it
moves the INL by 0.00013 % and the tighter settings by 0.00022 %; both are within 0.0015 %.

Convert. Full scale comes from the transition rate of the forced runs and the input codes from
whole carrier periods, counted exactly (``README.md``, Benches), so the figure carries no counting
quantisation. CONVERT_NOTE

Earlier shared settings. Run F used reltol 1e-3, at which the duty INL moved by 0.0073 % and the
convert figure by 0.345 % of full scale against reltol 1e-4, and the ring ran 1.2 % slow; trials of
a 25 ps step limit and of ``trtol=1`` at reltol 1e-3 are in ``doc/failures.rst`` (Numerical error at
reltol 1e-3).
