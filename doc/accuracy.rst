Numerical accuracy
==================

The vco, carrier, duty and convert benches take their integration settings from
``benches/settings.spice``: gear steps, reltol 1e-4, and a step limit of 0.1 ns from each deck's
``tran 0.1n``. The start-up bench sets its own, gear and reltol 1e-3. Each bench's main figure
was run once more at tt with reltol ten times tighter, everything else equal. The rule is
that the tighter figure still meets its row and that the two differ by at most 10 % of the limit
(for the duty INL, 0.0015 % of period). The shared figures are those of run H (``.ci/run`` on a
clean clone of 684a855) but for startup's and convert's. The tighter runs are ``signoff sim`` at tt in a copy of
the tree with reltol 1e-5, or, where ``signoff sim`` stopped them at the bench's time limit, ngspice on the deck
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
     - Shared, 1e-4
     - Tighter, 1e-5
     - Difference (allowed)
     - Seconds (1e-4, 1e-5)
     - Tighter run
   * - loop
     - unity_mhz (≥ 100 MHz)
     - 169.35
     - 169.35
     - 0.00 (10)
     - 0.0 elapsed, 1.8 CPU
     - ``signoff sim`` at tt in a copy of the tree of 3d05fc9; AC, so only the operating point's
       tolerance changes
   * - vco
     - f_high_mhz (≤ 90 MHz)
     - 78.329
     - 78.403
     - 0.074 (9)
     - 1523 elapsed (482 CPU in a hand run), 927 CPU
     - ``signoff sim`` at tt in a copy of the tree of 0ea1a45, whose vco bench is the present one;
       low_ratio_pct 9.798 and 9.792 (0.5 allowed)
   * - carrier
     - fc_mhz (32 to 45 MHz)
     - 38.692
     - 38.686
     - 0.006 (3.2)
     - 399 elapsed (174 CPU in a hand run), 249 CPU
     - ``signoff sim`` at tt in a copy of the tree of 3d05fc9
   * - duty
     - inl_pct (≤ 0.015 %)
     - 0.01177
     - 0.01199
     - 0.00022 (0.0015)
     - 1006 CPU, 2834 CPU
     - ``signoff sim`` at tt in a copy of the tree of 3d05fc9, with 3 settling and 4 counted
       periods; the bench's 1 and 2 read from the same run (below)
   * - startup
     - settle_us (≤ 5 µs)
     - 0.2616 (reltol 1e-3)
     - 0.2616 (reltol 1e-4)
     - 0.0000 (0.5)
     - 1430 elapsed, 1769 elapsed
     - run F at tt (reltol 1e-3, the bench unchanged since but for the settings line) and run H,
       which ran it at reltol 1e-4 and read 0.2616 at every corner; the figure is the end of the
       reset sequence, which both reach settled. A run at 1e-5 was stopped unfinished.
   * - convert
     - code_error_pct_fs (≤ 2 % of full scale)
     - 0.3896
     - 0.3810
     - 0.009 (0.2)
     - 3301 CPU, 6414 CPU
     - ``signoff sim`` at tt in a copy of the tree of 030eaa1 with reltol 1e-5, beside one of the
       tree itself; both read with the present post (below)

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

Convert. Full scale comes from the transition rate of the forced runs and each input's code from
whole carrier periods (``README.md``, Benches). The pair of runs above was read with the present
post, which counts between instants half the median high stretch of ``vctl`` after a rising edge,
with the fraction of a transition at each window end interpolated and the transitions around rank
A's sampling instants counted on the side where rank A put them. Codes at u = −0.5, 0 and +0.5 of
7.8288, 13.4034 and 18.9341 at reltol 1e-4 against 7.8382, 13.4157 and 18.9456 at 1e-5 over 13.9,
20.7 and 20.5 clocks of whole carrier periods, with full scale 2.3860 to 24.3362 against 2.3859 to
24.3539; the errors are 0.2036, 0.1931 and 0.3896 % of full scale against 0.1808, 0.2086 and
0.3810 %. The
two runs' CPU-seconds are the bench's own line (getrusage over its five parallel runs). Run J,
the README's results, read the same 0.3896 % at tt.

The post before read the same runs as 0.2041 % (1e-4) and 0.4163 % (1e-5), 0.212 apart, which
failed the rule: it counted whole transitions between two rising edges of ``vctl``, where the ring
changes speed, and took the transitions near rank A's sampling instants from one sampling delay
for all 31 flip-flops, so each window end could be a transition off, 0.05 to 0.07 codes, 0.22 to
0.33 % of full scale over these windows (``doc/failures.rst``, Convert window ends counted whole).

Earlier shared settings. Run F used reltol 1e-3, at which the duty INL moved by 0.0073 % and the
convert figure by 0.345 % of full scale against reltol 1e-4, and the ring ran 1.2 % slow; trials of
a 25 ps step limit and of ``trtol=1`` at reltol 1e-3 are in ``doc/failures.rst`` (Numerical error at
reltol 1e-3).
