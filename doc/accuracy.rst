Numerical accuracy
==================

Every transient bench takes its integration settings from ``benches/settings.spice``: gear steps,
reltol 1e-3, and a step limit of 0.1 ns from each deck's ``tran 0.1n``. Each bench's main figure
was run once more at tt with reltol ten times tighter (1e-4), everything else equal, by
``make accuracy`` or by the same ``signoff sim`` in a copy of the tree. The rule is that the tighter
figure still meets its row and that the two differ by at most 10 % of the limit (for the duty INL,
0.0015 % of period). The seconds of each run are CPU-seconds where the table says so (getrusage
summed over a command bench's parallel runs, or ``/usr/bin/time``), and otherwise ngspice's own
analysis time, which this ngspice measures as elapsed time; those runs shared the machine with
other runs (the tighter carrier run with run F), so their elapsed time overstates their CPU time.

.. list-table::
   :header-rows: 1
   :widths: 10 18 14 14 12 12 20

   * - Bench
     - Figure (limit)
     - Shared settings
     - reltol 1e-4
     - Difference (allowed)
     - Seconds
     - Run
   * - loop
     - unity_mhz (≥ 100 MHz)
     - 169.35
     - 169.35
     - 0.00 (10)
     - 0.08, 0.26 elapsed
     - ``signoff sim`` at tt, tree of f122f1e; AC, so only the operating point's tolerance changes
   * - vco
     - f_high_mhz (≤ 90 MHz)
     - 77.489
     - 78.329
     - 0.84 (9)
     - 213, 482 CPU
     - ``signoff sim`` at tt of the bench committed in 94a44c7; low_ratio_pct 9.907 and 9.798 (0.5
       allowed)
   * - carrier
     - fc_mhz (32 to 45 MHz)
     - 38.825
     - 38.691
     - 0.13 (3.2)
     - 123, 548 elapsed
     - ``signoff sim`` at tt, tree of f122f1e
   * - duty
     - inl_pct (≤ 0.015 %)
     - 0.01201
     - 0.01127
     - 0.0007 (0.0015), by chance
     - 1454, 1398 CPU
     - ``signoff sim`` at tt of the bench committed in 94a44c7 (16 counted periods at reltol 1e-3,
       4 at 1e-4). Fails the rule: see below
   * - startup
     - settle_us (≤ 5 µs)
     - 0.2616
     - 0.2616
     - 0.0000 (0.5)
     - 1430, 1133 elapsed
     - run F at tt, and ``signoff sim`` at tt in a copy of the tree of f122f1e; the figure is the end
       of the reset sequence, which both runs reach settled
   * - convert
     - code_error_pct_fs (≤ 2 % of full scale)
     - 0.4726
     - 0.1274
     - 0.345 (0.2)
     - 2440, 4610 CPU
     - run F at tt, and ``signoff sim`` at tt in a copy of the tree of f122f1e. Fails the rule:
       see below

The duty INL at reltol 1e-3 is set by numerical jitter, not by the circuit. The duty of single
periods scatters by 0.007 to 0.023 % of period (about 10 ps) at reltol 1e-3 and by 0.0003 to
0.001 % at 1e-4, where the nine residuals form a clean parabola. A likely mechanism, not shown: near
the threshold the integrator ramps at about 6 mV/ns, so the 0.3 mV that reltol 1e-3 allows on
``vint`` is tens of picoseconds of decision time. Averaging over whole periods brings such scatter
down only as the square root of the count. With the OTA of d127641 (same bench), 16 periods gave 0.01873 % at reltol 1e-3 and 0.01141 %
at 1e-4, a difference of 0.0073 %, five times the allowed 0.0015 %; doubling the count to 32 moved
the figure at reltol 1e-3 by 0.0011 %, within the rule, because both counts carry the same kind of
noise. At 1e-4 the INL is 0.01125, 0.01129, 0.01152 and 0.01141 % for 2, 4, 8 and 16 periods. The
agreement with the present OTA (0.0007 %) is one draw of that noise. The duty figures of the
sign-off at reltol 1e-3 therefore carry about ±0.007 % of numerical scatter, and the bench fails the
accuracy rule; it stands in ``signoff/pending`` (``duty_numerical_floor``). A duty bench at reltol
1e-4 with 2 to 4 counted periods costs about as much as the present one (1398 CPU-s with four), but
leaves the single set of settings, and needs its own check at 1e-5.

The convert bench fails the rule too. At reltol 1e-4 the forced-high code rises from 24.00 to 24.35
a clock (the ring runs 1.5 % faster, as the plan's accuracy budget expects), the forced-low code
stays at 2.41, and the codes at u = −0.5, 0 and +0.5 lie −0.09, −0.01 and +0.13 % of full scale from
their line, against +0.10, +0.08 and +0.47 % at the shared settings. Both figures meet the row, but
they differ by 0.345 % of full scale against the 0.2 % allowed: at the shared settings part of the
error at u = +0.5 is numerical. It stands in ``signoff/pending`` (``convert_numerical_floor``).
