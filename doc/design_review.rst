Design review
=============

The plan was reviewed before any circuit was drawn, by reading only, and fixed. A second reading of
the plan added cases S1 to S5. A second round, D1 to D10, was held on the first transistor circuit
by rerunning its benches, and its fixes were reviewed by reading, E1 to E5. A third round, F1 to F8,
priced the sign-off against what is still to come by rerunning benches at tt. A fourth round, G1 to
G13, held the redesigned schematic against the specification's whole range, and H1 came from the
sixth locked corner. The table keeps each
finding with its failing case, its severity, the fix, and the bench, run or test that covers it. "Not built yet" means the part that carries the fix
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
     - Two driver paths of kit cells from the comparator, one to the VCO and a dummy to the DAC
       switch. ``d`` and ``db`` come from one node of the dummy path through ``phase_split``, so
       that they cross together with mirrored edges, and ``vctl``'s path carries the same
       splitter, so that ``db`` copies ``vctl``'s unequal rise and fall (``doc/failures.rst``).
       Every kit-cell stage is two cells side by side, each with its own mismatch draw
       (``doc/failures.rst``, driver timing over mismatch). Duty is taken at ``vctl``.
     - ``duty`` bench at every corner: 0.0027, 0.0068, 0.0042, 0.0036, 0.0009 and 0.0019 % at tt,
       ss_cold, ss_hot, ss_hot_hv, ff_cold and ff_hot, and 0.0009 to 0.0092 % over the eight samples
       (run U, ``.ci/run`` on 0554fb3); 0.0007 to 0.0049 % at the seven supply and temperature
       crossings (``doc/duty_range.rst``). The skew row of the carrier bench: 0.07 to 3.68 ps (run
       U). Fault ``driver_unbalanced`` (the dummy path's mux one kit size up) fails the skew row at
       every corner, 8.6 to 16.8 ps (run U). The model's bow term is not built yet.
   * - R2
     - The trim could not reach its span, and the carrier overran 32 to 45 MHz.
     - high
     - A 4-bit trim (E3), searched at 25 °C and 1.2 V by every bench that depends on the carrier.
     - ``carrier`` at every corner after the search (``benches/trim.py``): 38.02, 43.50, 36.04 and
       37.51 MHz at codes 6, 1, 1 and 14, and 37.47 to 38.24 MHz over the eight samples at codes 5
       and 6 (run R). Fault ``trim_pinned`` (the search's code not applied, the part measured at
       the nominal code 6) fails ``carrier`` at ss_hot and ff_cold, 31.30 and 46.37 MHz (run R).
   * - R3
     - The SNDR budget did not add up, and two parts were out of reach.
     - high
     - VCO starving current mirrored from ``ibias`` (``vco_bias``); since E4, R = 6.44 kΩ and
       C_nom = 6.7 pF.
     - ``vco`` bench (f_high at every corner). The model bench is not built yet.
   * - R4
     - A constant-current OTA loses about 30 % of its unity frequency at ss_hot.
     - medium
     - Since E2, loop unity ≥ 160 MHz at ss_hot on the schematic.
     - ``loop`` bench at every corner, at trim codes 0 and 15: unity 110.5 MHz at ss_hot, PM 55.5°
       at ss_cold (run R), so the 160 MHz budget is missed (row ``ota_unity_budget``, pending).
       The fault ``cc_halved`` (Miller capacitor halved) fails ``loop_pm`` at every corner (39.1 to
       50.1°).
   * - R5
     - A 31-stage ring can run with three wavefronts after power-up.
     - high
     - ``en`` in every stage, stage 0's driven by ``ring_en``.
     - ``vco`` bench starts from three wavefronts with ``ring_en`` low and prints ``wavefronts``
       (1 at every corner). Fault ``ring_en_stuck_high`` fails ``vco_high`` at every corner:
       235.7, 170.5, 188.0 and 154.6 MHz at tt, ss_cold, ss_hot and ff_cold (run R), at reltol
       1e-4, where its run at ff_cold no longer stops on a NaN (``nan_stops`` in
       ``signoff/pending``).
   * - R6
     - A search-then-measure bench could print the search's figure, and a dead modulator crashed the
       post.
     - high
     - Distinct names and raw files, sentinels, and a failing figure when too few periods are seen.
     - ``carrier``, ``duty``, ``startup`` and ``convert`` print a failing figure on too few periods,
       and on a trim search whose two periods differ by less than 12 %. Fault
       ``comp_tail_removed`` fails ``carrier`` at every corner by such a figure, and fault
       ``ibias_open`` (the modulator's bias pin open in the corner run after a good search) by a
       printed 0 MHz at every corner (run R).
   * - R7
     - The switch to 0.55 V is nearly off at ss_cold.
     - high
     - Current steering at the 0.3 V side (D6).
     - ``dacsw`` bench: 1.63 % of R at ss_cold (row ``dac_switch``, run P); ``duty`` at ss_cold
       0.0075 %.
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
     - The ``vco`` and ``convert`` benches carry the sampler (rank A), clocked. ``startup`` and the
       agreement runs carry rank A's D inputs (F5). ``carrier`` and ``duty`` hold the ring by
       ``ring_en`` low with the VCO on ``vctl`` as its load (F2).
   * - R11
     - The power row left out the logic.
     - medium
     - The flow reports the logic's power, and a goal bounds the sum.
     - ``convert`` prints the transistor power. The flow and the goal are not built yet.
   * - S1
     - A part trimmed at test loses its code at the next reset, and runs at 31 or 47 MHz.
     - high
     - The trim register resets to the nominal code (code 6 since E3), and the host stores each
       part's code and reloads it after every reset.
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
     - Hysteresis set by I·R: flipped followers hold each input's source, so the degeneration
       resistor carries the input difference exactly.
     - Row ``comp_hysteresis`` (30 to 40 mV): 37.5, 30.2, 34.3 and 38.6 mV at tt, ss_cold, ss_hot
       and ff_cold (run R). The hysteresis falls from each process's trim condition to its hot
       corner, which offsets part of the loop delay's growth; ``carrier`` holds 32 to 45 MHz at
       every corner.
   * - S5
     - Loading a new trim code in carrier-count mode opens no new counting window.
     - medium
     - Mode and trim update from the chain when ``scan_en`` falls, and each update opens a new window.
     - Not built yet (logic).
   * - D1
     - CI ran at its time limit: 6857 s of the 7200 s allowed; rank A made three quarters of a ring
       run's cost, and the vco bench took 12.4 CPU-minutes for 256 ns.
     - high
     - Rank B and the XOR gates move into the logic and the convert post differences rank A's
       samples; the vco bench takes each frequency from the transition rate of all 31 phases; the
       duty and convert runs start from a solved operating point with the integrator balanced, the
       duty bench counts 2 periods after 1 settling one, the convert runs settle for 8 clocks and
       count 24 (8 in the forced runs); the carrier and duty benches carry no unused clock.
     - ``.ci/run`` prints its wall time; the duty bench now counts 4 periods after 3 settling ones
       (D8). The README's cost table (``doc/cost.py``) from the final run.
   * - D2
     - The carrier can't be trimmed into 32 to 45 MHz at ss_hot and ff_cold (27.9 to 49.7 MHz over
       process at code 3, ±13 % over temperature).
     - high
     - Hysteresis set by I·R, a 4-bit trim, the trim search in every bench that depends on the
       carrier.
     - ``carrier`` at every corner: 38.02, 43.50, 36.04 and 37.51 MHz (run R); three earlier
       attempts in ``doc/attempts/carrier.rst``.
   * - D3
     - Loop delay about 2 ns against 0.7 ns.
     - high
     - Delay budgeted by part, measured by a hysteresis bench.
     - The ``hysteresis`` bench prints the comparator's delay: 1.32 to 1.86 ns against 0.8 ns (row
       ``comp_delay``, pending), and ``loop_delay`` stands in ``signoff/pending``.
   * - D4
     - The OTA's systematic offset (−3.66 mV) failed function_typical by 0.11 % of full scale.
     - medium
     - First-stage load sized to the output device's gate voltage: −0.05 mV in a follower at tt.
     - ``convert`` at tt (function_typical): 0.31 % of full scale in run L; hand runs of the
       follower at four corners.
   * - D5
     - Integrator noise 38.4 µV rms at tt against 21 µV of the resistors.
     - medium
     - A wider and shorter input pair, longer and degenerated mirrors, R = 6.44 kΩ, a noise bench.
     - ``noise`` bench at every corner: 21.97, 20.82, 25.65 and 19.05 µV at tt, ss_cold, ss_hot and
       ff_cold (row ``integrator_noise``, run P). The model's SNDR is not built yet.
   * - D6
     - The DAC switch to 0.55 V is 931 Ω at ss_cold.
     - high
     - Current steering at the 0.3 V side.
     - ``dacsw``: R_dacH and R_dacL each switched between ``vsum`` and ``vdump`` by nMOS switches,
       1.63 % of R at ss_cold; ``duty`` at ss_cold 0.0039 % and ``function`` 0.40 % of full scale
       there (run R).
   * - D7
     - The integration settings move the ring frequency by ±1.2 %.
     - medium
     - Each bench's figure checked once against reltol ten times tighter; since F3, each bench at
       the cheapest settings that pass.
     - ``doc/accuracy.rst``: every bench meets the rule at tt on the redesigned modulator, the duty
       bench at reltol 1e-5 since at 1e-4 its INL moved by 0.0021 % of period (convert 0.2080
       against 0.3142 % of full scale at 1e-5, carrier at 1e-3 38.151 against 38.150 MHz at
       1e-4).
   * - D8
     - The duty INL sat near its numerical floor, averaged over two or three periods.
     - medium
     - A fixed count of whole carrier periods an input, enough that doubling it or tightening the
       settings moves the INL by at most 0.0015 % of period.
     - ``duty`` bench (3 settling and 4 counted periods an input, reltol 1e-5). With 1 and 2 an
       outlier input read 0.0169 % at ss_cold; 3 and 8 read within 0.0004 % of 3 and 4 at tt and
       ss_cold (hand runs, ``doc/failures.rst``); the tighter settings in ``doc/accuracy.rst``.
   * - D9
     - Convert and startup printed no figure at ff_cold, and the ring_en fault's vco runs stopped.
     - medium
     - The clock reaches ``clk`` through a pad node and a kit buffer, and the test-mode pins and
       ``ring_en`` through kit buffers, as on chip; the convert runs start from a solved operating
       point.
     - Run L: every bench prints its figures at every corner, convert at ff_cold 0.82 % of full
       scale, at reltol 1e-4, which was chosen for accuracy. The NaN stops seen at
       reltol 1e-3 are not explained (``doc/failures.rst``) and stand in ``signoff/pending``
       (``nan_stops``). The ring_en fault fails ``vco_high`` at every corner in run L.
   * - D10
     - The raw reader accepted a time axis that runs backwards and non-finite values.
     - medium
     - ``read_raw`` refuses both with a clear error.
     - ``tests/test_measure.py``: a flipped sign bit in the time data, a repeated time, NaN and
       infinity in binary and ASCII files.
   * - E1
     - The revised CI budget did not add up, and count_match through the transistor ring would take
       hours.
     - high
     - CI within 90 minutes priced from measured rates; count_match on the model bench with the RTL
       counter; convert's forced segments exercise the transistor test path.
     - The README's cost table and the CI wall time of run N (1885 s). The model bench is not built
       yet.
   * - E2
     - The loop-delay budget could not be met by the budgeted OTA.
     - medium
     - τ budgeted by part at ss_hot; loop unity ≥ 160 MHz there.
     - ``hysteresis`` (1.32 to 1.86 ns) and ``loop`` (110.5 MHz at ss_hot) miss their parts of the
       budget (rows ``comp_delay`` and ``ota_unity_budget``, pending); ``carrier`` holds 32 to 45
       MHz at every corner (run R).
   * - E3
     - The 4-bit trim had no code to spare at the ff end.
     - medium
     - C0 = 0.66 C_nom, units of 0.06, nominal code 6.
     - ``intnet``: C0 of 11 units, trim units of 1, 2, 4 and 8, the unit 0.40 pF. Searched codes 6,
       1, 1 and 14 at tt, ss_cold, ss_hot and ff_cold, and 5 or 6 over the eight samples (run R).
   * - E4
     - The resistors alone took the whole noise budget.
     - medium
     - R ≤ 7 kΩ with C_nom about 6 pF; OTA noise ≤ 0.4 of the resistors' power.
     - ``noise`` bench: 25.65 µV at ss_hot against 26; the OTA's power is 0.39 to 0.47 of the
       resistors' against 0.4 (row ``ota_noise``, pending).
   * - E5
     - The accuracy rule had no bound near a limit.
     - medium
     - The tighter figure must still meet its row and move by at most 10 % of the limit (duty INL
       0.0015 % of period).
     - ``doc/accuracy.rst``.
   * - F1
     - The sign-off cost more than CI can hold once the specification is built.
     - high
     - Each bench carries what its figure depends on, with its own integration settings; every
       ngspice run waits for a core in one pool (``benches/pool.py``), longest runs first.
     - CI prints its wall time and the sign-off's CPU-seconds: 1885 s and 14,492 in run N; the
       README's cost table (run N).
   * - F2
     - Carrier and duty carried a running ring that their figures do not depend on.
     - medium
     - The ring is held by ``ring_en`` low; the VCO stays on ``vctl`` as its load.
     - ``doc/accuracy.rst``, held against running at tt and ff_cold.
   * - F3
     - One set of integration settings held every bench at the cost of the strictest.
     - medium
     - Carrier and startup at gear and reltol 1e-3; loop, noise, vco and convert at 1e-4; duty at
       1e-5 (at 1e-4 its INL moved by 0.0021 % on the redesigned modulator). vco and convert carry
       the clocked rank A, where the stops at 1e-3 are not explained (``nan_stops``).
     - ``doc/accuracy.rst``, a line a bench.
   * - F4
     - The agreement runs were unpriced and, drawn with clocked rank A, could not fit.
     - high
     - The agreement runs carry rank A's D inputs (``make agreement``, outside CI until the model
       exists).
     - ``doc/accuracy.rst``: their cost and mean frequencies at tt at reltol 1e-4 and 1e-3. The
       agreement row is not built yet (model).
   * - F5
     - The agreement could test a model other than the one that prints sfdr, sndr and count_err_pct.
     - high
     - One circuit state for the agreement runs and the model's block runs: rank A's D inputs
       (``spice/rank_a_load.spice``).
     - ``doc/accuracy.rst``: the vco figures with the D inputs against clocked rank A at every
       corner. The model bench is not built yet.
   * - F6
     - The plan's budget did not add up.
     - high
     - Every line repriced from measured rates; CI within 45 minutes and 20,000 CPU-seconds for what
       is built now.
     - CI's printed wall time and CPU-seconds. Run R took 4284 s and 32,921 CPU-seconds, over the
       45 minutes and 20,000 CPU-seconds and inside 90 minutes; run Q's carrier deck took 1.27
       times its run-Q CPU on the machine that day (README, Simulation cost).
   * - F7
     - A two-run trim search fails on the pinned-trim fault by a crash.
     - medium
     - A third run at the chosen code gives the figure.
     - ``benches/trim.py``: the third run at the chosen code gives ``fc_trim_mhz``; two periods
       closer than 12 % give code −1 and a failing figure (``tests/test_trim.py``); fault
       ``comp_tail_removed`` takes that path at every corner. Fault ``trim_pinned`` measures at the
       nominal code after a good search, and fails ``carrier`` by its range (R2).
   * - F8
     - The raw reader took two more kinds of garbled file.
     - medium
     - ``read_raw`` refuses a repeated trace name, and with the analysis named, a file of another
       analysis; each post names its analysis.
     - ``tests/test_measure.py`` (a trace named twice, an AC file read as a transient) and
       ``tests/test_posts.py`` (an AC file handed to the carrier, vco, startup and convert posts).
   * - G1
     - The ring's switching bends the transfer: curvature −0.231 % of the span at ff_cold in the agreement runs (HD2 about −47 dBc).
     - high
     - Switching bench and row ``switching_hd2`` (≤ −73 dBc at every corner). The stage is not redesigned: seven variants were tried (``doc/attempts/switching_hd2.rst``), the best −67.3 dBc at ff_cold and −78.8 dBc printed at tt (bounded at −72.3 by its spread), none met at every corner.
     - ``switching`` bench, run V (``.ci/run`` on 7146983): −59.3 dBc at tt, −45.8 at ff_cold and ff_hot; pending. That HD2 alone holds sfdr and sndr to 45.8 dB: both missed, not only unbuilt. Fault ``vctlb_late`` stays out while the row misses.
   * - G2
     - The four locked corners did not bound the carrier: 29.93 MHz at ff_hot, hysteresis 47.5 mV there.
     - high
     - Fifth locked corner ff_hot, run by every bench. The hysteresis current from a voltage across an rppd is not built yet.
     - Every bench at ff_hot. Run V (``.ci/run`` on 7146983): carrier 29.83 MHz and hysteresis 47.52 mV, both pending, every other built row of the specification's table met there.
   * - G3
     - loop_pm 49.4° and loop_unity 98.6 MHz at the crossed supply ends.
     - high
     - Not built yet (a bias whose gm follows 1/RC).
     - ``make crossed``; ``crossed_loop`` pending.
   * - G4
     - The extracted core would multiply the sign-off's cost (380 fingers for 34 devices).
     - high
     - Not built yet (the layout).
     - Not built yet.
   * - G5
     - Five corners, the layout, the logic and the model do not fit 90 minutes.
     - high
     - Carrier, duty and every trim search carry the held ring as its switch devices in their held states (``benches/held.py``), at less than half the CPU.
     - ``make held-check`` against the held ring at tt and ff_cold (``doc/accuracy.rst``); ``tests/test_held.py``; CI's printed wall time and CPU-seconds.
   * - G6
     - The raw reader took data beyond its header's point count.
     - medium
     - Not changed in this round.
     - Not built yet.
   * - G7
     - ``benches/carrier.py`` and ``benches/trim.py`` import each other.
     - low
     - Not changed in this round.
     - Not built yet.
   * - G8
     - Mean ring frequencies under switching are not accurate at the agreement runs' settings.
     - high
     - Not built yet (the agreement rows come with the model).
     - Not built yet.
   * - G9
     - A source-driven bench measures the ring against the source.
     - high
     - The switching bench takes e against ``vctl``'s own duty in the same run.
     - ``benches/switching.py``.
   * - G10
     - A curvature from three mean frequencies cannot reach its budget's accuracy.
     - high
     - Phase lines fitted inside each high and low stretch, the phase read in the middle of each high stretch; dithered high stretches and a fit over the wavefront's place at both edges of each period, with a spread from the fit and its halves. At tt in run V the spread is ±0.100 % of the span, larger than the budget.
     - ``benches/switching.py``, ``tests/test_switching.py``; ``doc/accuracy.rst`` (1.05 dB against reltol 1e-5, 0.46 dB against 40 periods, tt). The check against the agreement runs is in ``doc/accuracy.rst`` where it was run.
   * - G11
     - The budget at completion is over CI's limit.
     - high
     - The held ring's stand-in is built; the NaN stops and the agreement runs' settings are not.
     - Run V: 2937 s of wall time and 23,045 CPU-seconds at six corners with the switching bench, on an otherwise idle machine (README, Simulation cost).
   * - G12
     - The model's per-period error needs its own switching runs.
     - medium
     - Not built yet (the model).
     - Not built yet.
   * - G13
     - The SFDR stack did not add up with the ring's share.
     - low
     - The ring's share set at ≤ −73 dBc.
     - Row ``switching_hd2``.
   * - H1
     - Duty INL 0.0237 % at ss, 1.32 V, 85 °C: the steering loads balanced the bow only where they were set.
     - high
     - Sixth locked corner ``ss_hot_hv``; ``d`` and ``db`` through ``phase_split`` (R1).
     - ``duty`` at every corner and ``make duty-range`` (R1).
