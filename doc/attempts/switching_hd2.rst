Switching HD2
=============

The row holds the second harmonic that the ring's switching error gives a −6 dBFS tone at a 45 MHz
carrier at −73 dBc or below at every corner. Attempts 1 to 3 below were read on the first switching
bench (commit 065b012: gear and reltol 1e-4, a plain mean over eight periods an input after 60 ns).
That bench read a beat as a curvature (``doc/failures.rst``). Attempts 4 to 6 and the committed
stage's five corners were read on the present bench: 20 periods with dithered high stretches, e
the constant of a fit over the wavefront's places at both edges, and a spread that is the larger
of the fit's standard error and half the difference of its halves. All are ``signoff sim`` runs of
the switching bench at its default settings (gear, reltol 1e-4), the committed stage on commit
c952169's bench, the variants in copies of the tree. No variant is committed.

Committed stage on the present bench
------------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - f_high, f_low (MHz)
     - e(−0.5), e(0), e(+0.5) (% of span)
     - Curvature (%)
     - HD2 (dBc)
     - Phase error (ps)
   * - tt
     - 77.22, 7.647
     - +0.276, +0.332, +0.189
     - −0.099 ± 0.067
     - −54.1
     - +73.7
   * - ss_cold
     - 55.93, 7.632
     - +0.036, +0.032, +0.074
     - +0.024 ± 0.013
     - −66.5
     - +7.0
   * - ss_hot
     - 61.79, 8.104
     - +0.001, +0.006, −0.020
     - −0.015 ± 0.006
     - −70.2
     - +1.3
   * - ff_cold
     - 81.81, 6.927
     - +0.622, +0.783, +0.439
     - −0.252 ± 0.026
     - −46.0
     - +173.9
   * - ff_hot
     - 78.42, 6.434
     - +0.692, +0.829, +0.381
     - −0.293 ± 0.013
     - −44.7
     - +184.3

The best figure at the worst corner is −44.7 dBc (ff_hot). At the fast corners the high state runs
faster under switching than forced, and more so at low duty, and each period gains 170 to 180 ps.

First bench
-----------

.. list-table::
   :header-rows: 1
   :widths: 22 12 10 10 10 36

   * - Stage
     - f_high, f_low (MHz)
     - e(0) (% of span)
     - Curvature (%)
     - HD2 (dBc)
     - Observed
   * - Committed stage (switched sources, 14/1 µm p and 7/1 µm n)
     - 77.22, 7.647
     - +0.352
     - −0.153 ± 0.054
     - −50.3
     - The high state ran at 78.06, 77.74 and 77.42 MHz at u = −0.5, 0, +0.5 against 77.22 forced,
       so the bias lines follow the duty. The error at u = +0.5 still fell from 0.48 to 0.12 % of
       the span over eleven periods.
   * - Attempt 1a: each main source steered between the stage and one held node of all stages
       (0.58 to 0.68 V, held by a seventh of a stage's sources in ``vco_bias``)
     - 78.52, 7.650
     - −9.80
     - +2.427 ± 0.042
     - −26.3
     - The VCO took 1.26 mA forced low against 0.16 mA forced high. Each ``vctl`` edge stepped
       ``vbp`` by about 65 mV, because the source's drain moved 0.44 V at every mode change: while
       the stage runs, its drains sit within 10 mV of the rails, not at the held node.
   * - Attempt 1b: the same steering, the dump switches to the rails
     - 78.52, 7.647
     - +0.408
     - −0.149 ± 0.059
     - −50.5
     - No better than the committed stage: pinning the open drains at the rails removes no error.
   * - Attempt 2: switched sources with short gates (5.2/0.25 µm p, 2.6/0.25 µm n) and half-size
       dummy switches on the opposite control
     - 70.03, 7.703
     - −0.087
     - +0.035 ± 0.059
     - −63.1
     - The state frequencies lost their duty dependence (70.10 to 70.05 MHz against 70.03
       forced), and the edges now carry most of e (−0.03 to −0.10 %). The spread from period to
       period is larger than the curvature, so the figure is not resolved.
   * - Attempt 3: only the nMOS side switched, the pMOS side a fixed source
     - 64.70, 6.854
     - +0.738
     - −0.442
     - −41.1
     - A larger edge error, since one edge of each stage carries the whole modulation.

None of the three met the row at tt, and none was run at the other corners. Attempt 2 points at the cause: the gate charge of the main sources on the bias
lines makes the state frequencies follow the duty, and the edges then leave an error of about 20 ps
a period. The per-period error beats with the ring's phase at the edges over several carrier
periods, so eight periods do not resolve a curvature of 0.01 %.

Present bench
-------------

Attempt 4 took attempt 2's short-gate sources (5.2/0.25 µm p, 2.6/0.25 µm n, ng 2; bypass 0.6/0.25
and 0.3/0.25) with dummy switches of the switches' own size (pMOS 2u/0.13 on ``vctl`` at ``pa``,
nMOS 1u/0.13 on ``vctlb`` at ``na``), and ``vco_bias``'s diodes at L 0.25 µm (p 4u, n 2u), so that
the mirror holds over the corners.

Attempt 5 steered each main source's drain instead of leaving it open: an always-on trickle of a
few µA (a 0.2/1 nMOS copy of ``vbn`` on the p side, a 2.0/1 pMOS copy of ``vbp`` on the n side) is
steered onto the drain in low mode by a half-size switch and parked at the rail in high mode, with
main sources 7.0/0.25 p and 7.7/0.25 n (ng 2). The trickles cost 216 µA at tt (0.26 mW).

Attempt 6 took attempt 4's stage and aligned the drivers. In the committed ``adsm_driver``,
``vctlb`` crosses mid-rail 39.7 ps ahead of ``vctl`` at the rising edge and 74.7 ps ahead at the
falling one at tt. Most of that is the test mux, whose input ``decision`` drives six mux inputs and
the ``pwm`` buffer. The 35 ps difference shortens the pMOS side's on-time against ``vctl``'s duty.
Three one-way follower inverters (inv_2, inv_4, inv_8) from ``vctl``'s path to ``vctlb``'s at each
level cut the difference to 4.6 ps at tt (2.5 ps at ff_cold in a short deck) with a skew of
4.23 ps. Cross-coupled pairs in their place aligned the edges too, but dragged ``vctl`` towards
``decisionb``'s timing, which the DAC's dummy path does not copy, and the skew read 48.9 ps.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Corner
     - f_high, f_low (MHz)
     - e(−0.5), e(0), e(+0.5) (%)
     - Curvature (%)
     - HD2 (dBc)
     - Phase error (ps)
   * - 4
     - tt
     - 69.78, 7.609
     - −0.004, −0.008, −0.011
     - +0.001 ± 0.028
     - not resolved (−98.5 printed)
     - −1.8
   * - 4
     - ff_cold
     - 78.30, 7.678
     - +0.134, +0.192, +0.147
     - −0.052 ± 0.013
     - −59.7
     - +42.8
   * - 4
     - ss_hot
     - 56.36, 7.328
     - −0.197, −0.261, −0.202
     - +0.061 ± 0.046
     - −58.3
     - −58.0
   * - 4
     - ff_hot
     - 76.23, 7.406
     - +0.159, +0.210, +0.155
     - −0.053 ± 0.011
     - −59.5
     - +46.8
   * - 4
     - ss_cold
     - —
     - —
     - —
     - failed (forced high stopped)
     - —
   * - 5
     - tt
     - 71.98, 7.247
     - −0.082, −0.106, −0.088
     - +0.022 ± 0.022
     - −67.3
     - −23.6
   * - 5
     - ff_cold
     - 74.58, 6.433
     - +0.082, +0.109, +0.079
     - −0.029 ± 0.016
     - −64.8
     - +24.3
   * - 6, full-size dummies, cross-coupled pairs
     - tt
     - 69.78, 7.609
     - +0.095, +0.138, +0.098
     - −0.041 ± 0.012
     - −61.7
     - +30.6
   * - 6, half-size dummies, followers
     - tt
     - 68.81, 7.609
     - +0.070, +0.101, +0.070
     - −0.032 ± 0.016
     - −64.0
     - +22.5

Attempt 4 met the row at tt only because two terms of opposite sign cancel there: the drivers'
35 ps difference (about −35 ps a period, measured with ``vctlb`` replaced by ``vctl``'s exact
complement in a diagnostic deck) and the stage's own +47 ps. The sum moves from −58 ps at ss_hot to
+47 ps at ff_hot. Its forced-high run at ss_cold stopped with "timestep too small" in the
operating point, and the vco bench on its half-size-dummy form read f_high 52.4 MHz at ss_cold,
under the 56 MHz that the VCO budget asks. Attempt 5 brought the bias lines' difference between
states from about 3 mV to 0.1 mV, but its phase error changes sign from tt to ff_cold. Its 0.25 µm
sources track the 1 µm bias diodes poorly, and on the vco bench at ss_cold it ran at about 46 MHz
and too slow for the bench's window. Attempt 6 removed the drivers' term. The stage's term remained
(+22 to +31 ps a period at tt), and the high state still ran faster than forced at low duty (68.98,
68.92 and 68.85 MHz against 68.81), which alone is a curvature of −0.02 %.

Attempt 7 combined attempt 6's follower drivers with attempt 5's steered stage (7a), and then
added ``vco_bias``'s diodes at L 0.25 µm (p 4u, n 2u, ng 2) so that the short sources track them
(7b). Both were run at tt and ff_cold only.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Corner
     - f_high, f_low (MHz)
     - e(−0.5), e(0), e(+0.5) (%)
     - Curvature (%)
     - HD2 (dBc)
     - Phase error (ps)
   * - 7a
     - tt
     - 71.98, 7.247
     - −0.019, −0.014, −0.012
     - −0.001 ± 0.008
     - −93.1 printed, not resolved
     - −3.2
   * - 7a
     - ff_cold
     - 74.58, 6.433
     - +0.088, +0.117, +0.087
     - −0.029 ± 0.016
     - −64.8
     - +25.9
   * - 7b
     - tt
     - 69.06, 7.208
     - −0.023, −0.029, −0.024
     - +0.006 ± 0.006
     - −78.8
     - −6.5
   * - 7b
     - ff_cold
     - 77.15, 7.271
     - +0.050, +0.069, +0.046
     - −0.022 ± 0.004
     - −67.3
     - +15.4

Attempt 7b is kept as ``doc/attempts/switching_hd2_7b.patch``, which is not in the product. It is
the best at ff_cold so far, but its per-period error still moves by 22 ps from tt to ff_cold. On
the vco bench at ss_cold its f_high read 52.4 MHz (low ratio 11.7 %), under the VCO budget's
56 MHz. Its tt curvature is not resolved: with its spread it is bounded at −72.3 dBc. It was not run at ss_cold, ss_hot or ff_hot on the switching bench, nor on
the rows that the stage change would touch.

None of the seven met the row at every corner, and the committed stage stays in place. With attempt
6's drivers and attempt 7b's stage, the stage's own term is the one left. It scales with the
charge on the switched nodes, and the bias lines must recover within a small part of the period.
Those are the next steps.
