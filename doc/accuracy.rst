Numerical accuracy
==================

Every bench's main figure is checked once at tt against a rerun with reltol ten times tighter,
everything else equal. The rule is that the tighter figure still meets its row and that the two
differ by at most 10 % of the limit (for the duty INL, 0.0015 % of period). The same rule holds a
bench's stand-ins (a held ring, rank A's D inputs) against the running circuit, and its counts
against longer counts. Each bench takes the cheapest settings that pass it. Runs whose figures are
compared with each other share their settings: convert's forced and converting runs, and the
agreement runs with the model's block runs.

The settings table was run on the redesigned modulator (commit 6100778): ``make accuracy`` at tt,
the benches at their own settings in the tree and at reltol ten times tighter in a copy of it
(reltol 1e-5 in ``benches/settings.spice``, ``benches/hysteresis.sp`` and ``benches/dacsw.sp``, 1e-4 in
the carrier and start-up decks), and for the duty bench at its own 1e-5 against 1e-6 in a second
copy. The sections after it were run on the first circuit (commit 2ff6e9a or the tree named, run L,
or run M, ``signoff sim`` of the vco bench of 65ed2ac at the four corners) and were not rerun on the
redesigned modulator. Seconds are the CPU-seconds of the ngspice processes (``benches/pool.py``
writes each run's own at the end of its log), summed over a bench's runs (the trim search's
included), or, where the table says elapsed, ngspice's own analysis time.

Settings
--------

.. list-table::
   :header-rows: 1
   :widths: 10 14 18 12 12 14 20

   * - Bench
     - Settings
     - Figure (limit)
     - Own
     - Tighter
     - Difference (allowed)
     - Seconds (own, tighter)
   * - loop
     - gear, 1e-4
     - unity_mhz (≥ 100 MHz)
     - 153.35
     - 153.35 (1e-5)
     - 0.00 (10)
     - AC, 1, 1; pm_deg 66.197 both
   * - noise
     - gear, 1e-4
     - noise_uv (≤ 26 µV)
     - 21.969
     - 21.969 (1e-5)
     - 0.000 (2.6)
     - .noise, under 1 CPU
   * - hysteresis
     - gear, 1e-4
     - vh_mv (30 to 40 mV)
     - 37.499
     - 37.499 (1e-5)
     - 0.000 (1)
     - 31, 31; delay_ns 1.5109 and 1.5110
   * - dacsw
     - gear, 1e-4
     - ron_pct (≤ 2 %)
     - 0.94044
     - 0.94044 (1e-5)
     - 0.000 (0.2)
     - operating point, under 1 CPU
   * - vco
     - gear, 1e-4
     - f_high_mhz (≤ 90 MHz)
     - 78.547
     - 78.612 (1e-5)
     - 0.065 (9)
     - 362, 731; low_ratio_pct 9.793 and 9.785 (0.5 allowed)
   * - carrier
     - gear, 1e-3
     - fc_mhz (32 to 45 MHz)
     - 38.151
     - 38.150 (1e-4)
     - 0.001 (4.5)
     - 82, 127; skew_ps 4.101 and 3.614 (0.6 allowed)
   * - duty
     - gear, 1e-5
     - inl_pct (≤ 0.015 %)
     - 0.006632
     - 0.006440 (1e-6)
     - 0.00019 (0.0015)
     - 678, 909; at 1e-4 0.004576 (434 CPU), 0.0021 from 1e-5
   * - startup
     - gear, 1e-3
     - settle_us (≤ 5 µs)
     - 0.2616
     - 0.2616 (1e-4)
     - 0.0000 (0.5)
     - 123, 208
   * - convert
     - gear, 1e-4
     - code_error_pct_fs (≤ 2 % of full scale)
     - 0.2080
     - 0.3142 (1e-5)
     - 0.106 (0.2)
     - 1455, 2940; full scale 2.3939 to 24.421 against 2.3939 to 24.441

On the phase-split driver (``signoff sim`` of the duty bench on the tree of 0093ad0 at tt, the
second run in a copy with reltol 1e-6 in ``benches/duty_settings.spice``) the duty INL read
0.003071 % at 1e-5 and 0.003229 % at 1e-6, 0.00016 % apart, in 211 and 329 CPU-seconds.

Cheaper settings that failed or are no candidate:

- Duty at reltol 1e-4 read an INL of 0.004576 % at tt on the redesigned modulator against
  0.006632 % at 1e-5, 0.0021 % apart against the 0.0015 % allowed: at 1e-4 the duty at u = 0 sat
  0.0034 % higher against the ends than at 1e-5, so the bench takes 1e-5
  (``benches/duty_settings.spice``). On the first circuit 1e-4 had passed (0.011758 against
  0.012435 %), and 1e-3 had read 0.026007 %, 0.0142 % apart, with errors that differed from input
  to input (``doc/failures.rst``, Numerical error at reltol 1e-3).
- The duty count: 3 settling and 4 counted periods an input. With 1 and 2 an outlier input read
  0.0169 % at ss_cold against 0.0061 % with 3 and 4, and 3 and 8 read within 0.0004 % of 3 and 4
  at tt and ss_cold (hand runs at reltol 1e-4, ``doc/failures.rst``, Duty count at the slow
  corners).
- The vco and convert benches carry the clocked rank A, where runs at reltol 1e-3 stopped on a NaN
  whose cause is not found (``doc/failures.rst``, Time step collapse; ``signoff/pending``,
  ``nan_stops``). A setting under which a run stops is no candidate, so both stay at 1e-4. For
  reference, the design review read f_high 77.489 MHz at 1e-3 against 78.329 at 1e-4 on the former
  vco bench, and a convert figure 0.14 % of full scale apart.
- The carrier and start-up benches pass at 1e-3 and take it.
- The trim search's runs stop at 150 ns, the carrier's corner run at 180 ns. At tt the search read
  42.973 and 32.379 MHz at codes 2 and 12 and 38.024 MHz at the chosen code 6, against 42.954,
  32.371 and 38.015 MHz at 180 ns (within 0.05 %; hand runs of the carrier bench on the
  paired-cell drivers). It chose codes 6, 1, 1 and 14 at the four corners both ways (the hand runs
  before, run R after), and 5 or 6 over the eight samples, as in run Q.

Held ring against running ring
------------------------------

The carrier and duty benches hold the ring by ``ring_en`` low, with the VCO on ``vctl`` as its load.
Both ways at reltol 1e-4; the running figures are the former benches (commit a0d9718) run beside
them.

.. list-table::
   :header-rows: 1

   * - Figure (allowed difference)
     - Corner
     - Held
     - Running
     - Difference
     - Seconds (held, running)
   * - fc_mhz (4.5)
     - tt
     - 38.748
     - 38.692
     - 0.056
     - 37, 113 elapsed
   * - fc_mhz (4.5)
     - ff_cold
     - 61.011
     - 60.906
     - 0.105
     - 31, 94 elapsed
   * - inl_pct (0.0015)
     - tt
     - 0.011758
     - 0.011771
     - 0.000013
     - 194, 487 CPU
   * - inl_pct (0.0015)
     - ff_cold
     - 0.006817
     - 0.006284
     - 0.000533
     - 194, 420 CPU

Switching bench
---------------

The switching bench's own settings (gear, reltol 1e-4, 20 counted periods) against reltol 1e-5 and
against 40 counted periods, on the committed stage at tt (``signoff sim`` of the bench of commit
c952169, ``-D switching_settings="gear-1e-5"`` and ``"gear-1e-4 40"``). The spread is the bench's,
the larger of the fit's standard error and half the difference of its halves.

.. list-table::
   :header-rows: 1

   * - Run
     - e(−0.5), e(0), e(+0.5) (% of span)
     - Curvature (%)
     - hd2_db
     - Difference from own
     - Seconds
   * - own
     - +0.2763, +0.3316, +0.1888
     - −0.0991 ± 0.0672
     - −54.06
     - —
     - 870
   * - reltol 1e-5
     - +0.2600, +0.3335, +0.1835
     - −0.1118 ± 0.0155
     - −53.01
     - 1.05 dB
     - 1576
   * - 40 periods
     - +0.2734, +0.3353, +0.1882
     - −0.1045 ± 0.0069
     - −53.60
     - 0.46 dB
     - 1165

The figure is within 1 dB of the run twice as long and 1.05 dB from the run ten times tighter, so
the settings pass the rule by the longer run and miss it by 0.05 dB against the tighter one. Both
differences lie inside the own run's spread, whose u = 0 halves read +0.377 and +0.243 %. A
curvature near the row's 0.011 % is not resolved by 20 periods on this stage, whose per-period
error swings by ±0.15 % of the span. The check was made on the committed stage only, at −54 dBc,
not near the limit.

Against the modulator's own curvature at tt and ff_cold, ``make agreement`` on commit c952169
(gear, reltol 1e-4, 150 clocks an input) read the fractions (f − f_low)/(f_high − f_low) below. Their
curvature contains the duty's own, which the duty INL bounds at 0.004 to 0.007 % of period.

.. list-table::
   :header-rows: 1

   * - Corner
     - Agreement fractions at u = −0.5, 0, +0.5
     - Agreement curvature (%)
     - Switching bench curvature (%)
   * - tt
     - 0.25219, 0.50544, 0.75621
     - −0.124
     - −0.099 ± 0.067
   * - ff_cold
     - 0.25815, 0.51156, 0.76049
     - −0.224
     - −0.252 ± 0.026

The two agree within the switching bench's spread at both corners. The agreement runs took 1,405
CPU-seconds at tt and 1,762 at ff_cold, and at this level they are not resolved either (G8).

Switch devices against the held ring
------------------------------------

With the ring held, ``vctl`` and ``vctlb`` see only the gates of the stages' devices that they
drive, and a held stage leaves every node of its pMOS side at ``vdd`` and of its nMOS side at
``vss``. Carrier, duty and every trim search therefore carry ``vco_bias`` and, 31 times, each
``vco_stage`` device gated by ``vctl`` or ``vctlb`` with its source and drain on its bulk.
``benches/held.py`` writes this stand-in into the run folder from the netlist that the run
simulates, so it follows the stage. ``make held-check`` runs both benches at tt and ff_cold with
the stand-in and with the held ring itself (``SEIVCO_HELD=ring``) on commit c952169 with the committed
cells. Seconds are CPU-seconds summed over each bench's runs at that corner, trim search
included.

.. list-table::
   :header-rows: 1

   * - Figure (allowed difference)
     - Corner
     - Switch devices
     - Held ring
     - Difference
     - Seconds (switch devices, held ring)
   * - fc_mhz (4.5)
     - tt
     - 38.004
     - 38.015
     - 0.011
     - 35, 72
   * - fc_mhz (4.5)
     - ff_cold
     - 37.503
     - 37.504
     - 0.001
     - 37, 80
   * - skew_ps (0.6)
     - tt
     - 0.305
     - 0.455
     - 0.150
     - (carrier's runs)
   * - skew_ps (0.6)
     - ff_cold
     - 0.452
     - 0.522
     - 0.070
     - (carrier's runs)
   * - inl_pct (0.0015)
     - tt
     - 0.003142
     - 0.003848
     - 0.000706
     - 291, 666
   * - inl_pct (0.0015)
     - ff_cold
     - 0.006543
     - 0.006465
     - 0.000078
     - 302, 766

Both benches keep their codes (6 at tt, 14 at ff_cold) and meet the rule at both corners for
less than half the CPU. The allowed carrier difference is 10 % of the row's 45 MHz limit, as in the
section above.

Rank A's D inputs against clocked rank A
----------------------------------------

The start-up bench, and the agreement runs, load each phase with the first stage of the
flip-flop (``spice/rank_a_load.spice``). The vco bench with that load (``make vco-dload``) against
the clocked rank A, at reltol 1e-4:

.. list-table::
   :header-rows: 1

   * - Corner
     - f_high_mhz, D inputs
     - f_high_mhz, clocked
     - f_low_mhz, D inputs
     - f_low_mhz, clocked
     - CPU-seconds, D inputs
   * - tt
     - 77.171
     - 78.548
     - 7.6413
     - 7.6923
     - 58
   * - ss_cold
     - 55.905
     - 56.618
     - 7.6287
     - 7.7062
     - 51
   * - ss_hot
     - 61.742
     - 62.625
     - 8.0966
     - 8.1834
     - 52
   * - ff_cold
     - 81.743
     - 83.394
     - 6.9240
     - 6.9361
     - 64

The D inputs run the ring 1.8 % slower than the clocked rank A at tt (2.0 % at ff_cold), well
inside the 9 MHz that the accuracy rule allows on f_high, and f_low 0.2 to 1.1 % slower; the two
vco runs cost about an eighth as much (456 CPU-seconds clocked at tt). Both columns are run M (the
present vco bench at the four corners, with ``make vco-dload`` beside it); run L read the same
f_high. The start-up figure is the end of the reset
sequence, 0.2616 µs with the D inputs at every corner (52 to 64 CPU-seconds a corner) as with the
clocked rank A before (828 to 1006 seconds a corner, run J).

Counts and windows
------------------

Convert. The counts are read from one run at tt with 40 counted clocks after 8 settling ones (and
8 after 8 for the forced runs), each shorter count taken from the first clocks of that run; the
transient of a shorter run is the same up to its end. The bench's counts (4 settling and 4 counted
clocks forced, 6 and 20 converting) read 0.3144 % of full scale against 0.3749 % for the longest,
and the bench run with those counts read the same 0.3144 %.

.. list-table::
   :header-rows: 1

   * - Forced runs, settling and counted clocks
     - Converting runs
     - Simulated ns
     - code_error_pct_fs
   * - 8, 8
     - 8, 40
     - 905
     - 0.3749
   * - 8, 8
     - 8, 24 (the former bench)
     - 665
     - 0.3896
   * - 4, 4
     - 8, 40
     - 825
     - 0.2650
   * - 4, 4
     - 6, 20 (the bench)
     - 495
     - 0.3144
   * - 4, 4
     - 6, 14
     - 405
     - 0.3787
   * - 4, 4
     - 4, 12
     - 345
     - 0.4730

The count of 14 also passes the rule at tt, but 13 spans between its clock edges leave no whole
period of the ss_hot carrier (44 ns) for about half of its phases, and the post needs one
(``doc/failures.rst``, Convert count and a slow carrier).

VCO. The forced-low rate creeps up by about 0.4 % over the first 50 ns after the release from any
start, so the forced-low run settles 50 ns (``doc/failures.rst``, VCO bench from a random start).
From a seeded random start (17 wavefronts, ``make vco-start``) the halves of the windows read:

.. list-table::
   :header-rows: 1

   * - Corner, start
     - high_drift_pct
     - low_drift_pct
     - f_high_mhz
     - f_low_mhz
   * - tt, the bench's three wavefronts
     - −0.010
     - −0.023
     - 78.548
     - 7.6923
   * - tt, random
     - 0.050
     - −0.019
     - 78.350
     - 7.6874
   * - ff_cold, the bench's three wavefronts
     - −0.127
     - −0.002
     - 83.394
     - 6.9361
   * - ff_cold, random
     - −0.024
     - 0.036
     - 83.253
     - 6.9352

The random start moves f_high by 0.25 % at tt and 0.17 % at ff_cold, far inside the rule's 9 MHz.
With 20 ns of forced-low settling the random start at tt had read low_drift_pct 0.411 %.

Agreement runs
--------------

The agreement runs (``make agreement``, outside CI until the model predicts them) carry adsm and
vco with rank A's D inputs: forced high and forced low, then u = −0.5, 0 and +0.5, each 150
counted clocks after 8 settling ones (795 ns a run). Each input's mean VCO frequency is the
transition rate of all phases between two instants a whole number of carrier periods apart, and
its place in the span is (f − f_low)/(f_high − f_low). At tt, hand runs of the bench as first written
(the decks and post as committed, run two at a time outside the pool):

.. list-table::
   :header-rows: 1

   * - Figure
     - gear, 1e-4
     - gear, 1e-3
     - Difference, % of full scale
   * - f_high_mhz
     - 77.1035
     - 76.0365
     - −1.536
   * - f_low_mhz
     - 7.6484
     - 7.6483
     - 0.000
   * - u = −0.5: MHz, place in the span, carrier periods
     - 24.8776, 0.248063, 20
     - 24.6192, 0.248155, 20
     - +0.009
   * - u = 0
     - 42.4892, 0.501630, 28
     - 41.9749, 0.501938, 28
     - +0.031
   * - u = +0.5
     - 60.0065, 0.753841, 21
     - 59.1882, 0.753637, 21
     - −0.020
   * - CPU-seconds, five runs
     - 1561
     - 884
     -

The longest run took 461 CPU-seconds (forced high at 1e-4), far inside the 30 minutes that a run
may take. That is 0.39 to 0.53 CPU-seconds a simulated ns at 1e-4 and 0.22 to 0.27 at 1e-3, so
the four corners price at about 6,000 to 8,400 CPU-seconds at 1e-4 (a second pass on a machine
at a load of 8 took 2093). At 1e-3 the places in the span move by up to 0.031 % of full scale,
over the 0.03 % (10 % of the 0.3 % limit) that the rule allows agree_pct_fs, so the agreement
runs and the model's block runs take 1e-4. A run at 1e-5 was not made. The places lie 0.27 to
0.32 % of full scale above the duty at ``vctl`` (0.24540, 0.49846, 0.75115): the ring's phase error
per carrier period, which the model must carry.
