Design review
=============

The plan was reviewed before any circuit was drawn, by reading only, and fixed. A second reading of
the plan added cases S1 to S5. The table keeps each finding with its failing case, its severity, the
fix, and the bench, run or test that covers it. "Not built yet" means the part that carries the fix
does not exist, and the item stands in ``signoff/pending``. Figures are from the schematic, in the
runs that ``doc/failures.rst`` names.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A timing error that repeats every carrier period bows the transfer by δ·fc·(1 − u²). A 20 ps
       skew between the DAC and the PWM gives 0.013 % INL at 45 MHz, and 50 ps on each VCO edge gives
       HD2 near −54 dBc.
     - high
     - Two driver paths of identical kit cells from the comparator, one to the VCO and a dummy to the
       DAC switch, each with the same load. Duty is taken at ``vctl``.
     - ``duty`` bench (``inl_pct``) at every corner. The unbalanced-path fault and the model's bow
       term are not built yet.
   * - R2
     - The trim could not reach its span, and the carrier overran 32 to 45 MHz.
     - high
     - C0 = 0.76 C_nom with three binary units of 0.08 C_nom, code 3 nominal.
     - ``intnet`` carries the trim. The trim search and the pinned-trim fault are not built yet;
       ``carrier`` runs at code 3.
   * - R3
     - The SNDR budget did not add up, and two parts were out of reach.
     - high
     - VCO starving current mirrored from ``ibias`` (``vco_bias``), R ≤ 9.5 kΩ, C about 4.8 pF.
     - ``vco`` bench (f_high at every corner). The model bench is not built yet.
   * - R4
     - A constant-current OTA loses about 30 % of its unity frequency at ss_hot.
     - medium
     - Unity ≥ 155 MHz at tt on the schematic.
     - ``loop`` bench at every corner, and the fault ``cc_halved`` (Miller capacitor halved), which must
       fail ``loop_pm``.
   * - R5
     - A 31-stage ring can run with three wavefronts after power-up.
     - high
     - ``en`` in every stage, stage 0's driven by ``ring_en``.
     - ``vco`` bench starts from three wavefronts and prints ``wavefronts``. Fault
       ``ring_en_stuck_high`` must fail ``vco_high``; in run E its runs at tt and ff_cold stopped with a collapsed
       time step, so the fault stands in ``signoff/pending``.
   * - R6
     - A search-then-measure bench could print the search's figure, and a dead modulator crashed the
       post.
     - high
     - Distinct names and raw files, sentinels, and a failing figure when too few periods are seen.
     - ``carrier``, ``duty``, ``startup`` and ``convert`` print a failing figure on too few periods.
       Fault ``comp_tail_removed`` must fail ``carrier`` by a figure. The ibias-open fault waits for
       the trim search.
   * - R7
     - The switch to 0.55 V is nearly off at ss_cold.
     - high
     - Transmission gates sized for at most 2 % of R_dac at ss_cold.
     - ``duty`` bench at ss_cold.
   * - R8
     - The count-match row bypassed the test-mode path.
     - medium
     - The tester's sequence runs through the RTL and the transistor mux.
     - Not built yet (logic and model).
   * - R9
     - The loop bench broke the loop at the wrong place and had no DC path.
     - high
     - An inductor across C_int for DC, two-injection loop gain at ``vint`` with the comparator and DAC
       switch attached.
     - ``loop`` bench.
   * - R10
     - An unloaded ring runs 10 to 30 % fast.
     - medium
     - Rank A of the sampler, clocked, on the ring phases.
     - The ``vco`` bench carries rank A; ``startup`` and ``convert`` run the whole sampler. The
       ``carrier`` and ``duty`` benches carry the VCO on ``vctl`` but not rank A, which loads only the
       ring phases; with rank A they cost about three times as much CPU.
   * - R11
     - The power row left out the logic.
     - medium
     - The flow reports the logic's power, and a goal bounds the sum.
     - ``convert`` prints the transistor power. The flow and the goal are not built yet.
   * - S1
     - A part trimmed at test loses its code at the next reset, and runs at 31 or 47 MHz.
     - high
     - The trim register resets to code 3, and the host stores each part's code and reloads it after
       every reset.
     - Not built yet (logic).
   * - S2
     - At fc = 40.3 MHz the fifth carrier harmonic aliases to 1.5 MHz, about −61 dBc, at a carrier
       that no corner happens to give.
     - high
     - The model sweeps its carrier over the whole post-trim range at each corner and prints the worst
       SFDR and SNDR.
     - Not built yet (model).
   * - S3
     - A one-clock reset of a running ring leaves three wavefronts.
     - high
     - The logic holds ``ring_en`` low for at least 64 clocks after every reset.
     - Not built yet (logic). A one-clock low pulse on ``ring_en`` of a ring running at 78.7 MHz
       left one wavefront in a hand run at tt, but the ``startup`` bench with ``ring_en`` released
       20 clocks after the supply ramp ended without one settled wavefront at tt, ss_cold and ss_hot;
       released 64 clocks after reset, as the rule asks, it settles at all four corners.
   * - S4
     - Hysteresis at constant bias rises 15 to 20 % from 25 to 85 °C, so a part trimmed at 36 MHz
       falls below 32 MHz hot.
     - high
     - Temperature compensation of the hysteresis in ``comp``.
     - Still open: the cross-coupled load gives 19.9, 23.1 and 27.0 mV at −20, 25 and 85 °C (tt
       process), −14 % and +17 %. Listed as ``comp_hysteresis_drift``; ``carrier`` at every corner
       shows the spread.
   * - S5
     - Loading a new trim code in carrier-count mode opens no new counting window.
     - medium
     - Mode and trim update from the chain when ``scan_en`` falls, and each update opens a new window.
     - Not built yet (logic).
