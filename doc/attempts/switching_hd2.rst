Switching HD2
=============

The row holds the second harmonic that the ring's switching error gives a −6 dBFS tone at a 45 MHz
carrier at −73 dBc or below at every corner. The figures below are from the switching bench
(``signoff sim signoff/seivco.toml switching --corner tt --samples 0``, gear and reltol 1e-4, eight
counted periods an input after 60 ns) on the bench of commit 065b012. The variants were built in
copies of the tree and are not committed. Each was run at tt only.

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

None of the three met the row at tt, and none was run at the other corners. The committed stage
stays in place. Attempt 2 points at the cause: the gate charge of the main sources on the bias
lines makes the state frequencies follow the duty, and the edges then leave an error of about 20 ps
a period. The per-period error beats with the ring's phase at the edges over several carrier
periods, so eight periods do not resolve a curvature of 0.01 %.
