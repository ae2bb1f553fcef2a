Design failures
===============

Each failure met while the first circuit was brought up and the modulator redesigned, with its cause and the fix, or the reason
it is still open. Every figure here is from the schematic. Carrier, duty, convert and start-up
figures are from the runs named here (A: ``signoff run`` at ca14b94; B, C, D: ``signoff sim`` of the
benches then committed; E to J: ``.ci/run`` on clean clones of 9089d55, f122f1e, 5b7ae90,
684a855, 20bb17d and 595a037; L: ``.ci/run`` on a clean clone of e09c2b7; M: ``signoff sim`` of the vco bench of 65ed2ac at the four corners; N: ``.ci/run`` on a clean clone of 3447c6b; O and P: ``make signoff`` on the working trees of 78a97db and 6a550b6; Q: ``.ci/run`` on a clean clone of 4edb6fc, the README's results; hand: ``signoff sim`` of one bench at one corner on the
working tree of the commit named, or in a copy of it with the change named). Comparator hysteresis and delay, DAC switch resistance, OTA gain, offset
and noise, the VCO sizing trials and the collapse diagnoses come from hand runs of single blocks or
decks at the corners named, in scratch decks that are not committed.

Run history
   Run E, the clean-clone CI of 9089d55, took 7205 s of wall time and 38,404 CPU-seconds: duty
   about 16 minutes for its 12 runs, carrier about one minute a run, vco 17 to 29 minutes a run,
   start-up 38 to 40 minutes a run, convert 3750 to 5090 CPU-seconds a corner, and the ring_en
   fault's vco runs 11 to 20 minutes each. Its convert bench at ff_cold was stopped by hand after
   every input run there had collapsed. The sampler then carried rank B and the XOR gates, the
   convert runs started with ``uic`` and settled for 24 clocks, the start-up bench ran 460 ns, and
   the vco bench 256 ns at reltol 1e-4.

   Run G, the clean-clone CI of 5b7ae90 (shared settings at reltol 1e-4), was stopped by hand after
   49 minutes: its twelve duty runs (2 settling and 4 counted periods an input) took 1358 to 1852
   CPU-seconds each, which priced the whole run near 100 minutes. Four accuracy runs at reltol
   1e-5 shared the machine with it at the lowest priority. Fix: the duty bench counts 2 periods
   after 1 settling one, and the convert runs count 24 clocks (the duty count checked against
   twice the count, both against reltol 1e-5: ``doc/accuracy.rst``).

   Run H, the clean-clone CI of 684a855, took 6585 s of wall time, over the 90 minutes allowed:
   the specification's rows 5428 s, the faults 1144 s, and it ended SIGNOFF FAIL on one pending
   row left standing after the ring_en fault was caught (``seivco:faults:ring_en_stuck_high``). The four start-up runs (about 20
   CPU-minutes each at reltol 1e-4) started 56 minutes in, and the ring_en fault's vco runs after
   the rows, so they set the tail. Fix, after run H: the start-up bench returns to reltol 1e-3,
   at which it read the same 0.2616 µs (run F), and the stale row is removed.

   Run I, the clean-clone CI of 20bb17d, ran its specification's rows in 3502 s; its convert bench
   printed no code at ss_hot, u = +0.5 (``Convert window ends counted whole``, below), so the
   function row read 100 % of full scale there. It was stopped by hand at 5440 s in its fault runs,
   after run J had started beside it.

   Run J, the clean-clone CI of 595a037, took 5115 s of wall time (the rows 3916 s, the faults
   1190 s) and 30,835 CPU-seconds, within the 90 minutes, and ended SIGNOFF OPEN; the README's
   results and cost table are its figures. Run I's fault runs shared the machine for its first
   21 minutes. The landing CI of 030eaa1, run after an earlier session, took 4845 s.

   Run K, ``.ci/run`` on a fresh clone of 2105af2 (the post's figures unchanged: every value as in
   run J), ran the specification's rows in 4354 s on a machine about 10 % slower (convert 3099 to
   4255 CPU-seconds a corner against 2802 to 3754); at 5000 s its ring_en fault runs were still
   going, two at a time, so it ends over the 90 minutes. Fix: run L's benches and pool.

   Run L, ``.ci/run`` on a clean clone of e09c2b7 (CI=true, no HOME), took 1970 s of wall time and
   14,900 CPU-seconds for the sign-off (the rows 1614 s and 11,768 CPU-seconds of ngspice, the
   faults 351 s and 2208) and ended SIGNOFF OPEN; the README's results and cost table are its
   figures. The benches then carried what their figures depend on (``doc/accuracy.rst``), and every
   ngspice run waited for a core in ``benches/pool.py``, longest first.

   Run N, ``.ci/run`` on a clean clone of 3447c6b (CI=true, no HOME) on an otherwise idle machine,
   took 1885 s of wall time and 14,492 CPU-seconds for the sign-off (the rows 1530 s and 11,263
   CPU-seconds of ngspice, the faults 350 s and 2334) and ended SIGNOFF OPEN, with every figure as
   in runs L and M but for the ring_en fault at ff_cold (147.72 MHz, still caught).

   Run O, ``make signoff`` on the working tree of 78a97db (the redesigned modulator), took 1779 s
   of wall time and 13,290 CPU-seconds and ended SIGNOFF FAIL on one row not yet pending: the duty
   INL of mismatch sample 3 read 0.0214 %. The carrier read 29.03 MHz at ss_hot, and the
   comparator's hysteresis 52.2 mV there (``Comparator hysteresis at 1.32 V``, below).

   Run P, ``make signoff`` on the working tree of 6a550b6 (the comparator's feedback devices at
   0.25 µm, C_nom 6.7 pF), took 2075 s of wall time and 16,001 CPU-seconds and ended SIGNOFF OPEN,
   with every specification row built so far met on the schematic and the three faults caught.

   Run Q, ``.ci/run`` on a clean clone of 4edb6fc (the duty bench at reltol 1e-5), took 2656 s of
   wall time and 20,485 CPU-seconds for the sign-off and ended SIGNOFF FAIL: the hysteresis, noise
   and dacsw benches timed out in the queue (``Short benches timed out in the queue``, below). Every
   other figure equals run P's but the duty INL, and mismatch sample 3's duty INL reads 0.0175 %,
   which stands in ``signoff/pending``.

No operating point for the modulator
   The transient benches stopped in gmin and source stepping. The modulator is a relaxation
   oscillator and has no stable DC point. Fix: the carrier and duty benches start with ``uic``,
   charged supplies and one wavefront set in the ring, and let the bias circuits settle before they
   measure; the start-up bench starts from zero by design. The vco and convert benches solve an
   operating point with the ring's phases (and in convert the integrator output) held by ``.ic``,
   which fixes the state that has no DC solution, so their bias circuits start settled (see the
   converter start below).

Time step too small with the second comparator
   With trapezoidal integration and a 0.5 ns step limit the carrier run stopped at 20 ns and at 104 ns
   ("trouble with node vdd"). Fix: gear integration and a 0.1 ns step limit in every transient bench.
   The carrier moved by 0.4 % between step limits of 0.1 ns and 50 ps.

Loop bench operating point at ss_cold
   The inductor that closes the DC loop around C_int, alone, let the operating point fail at ss_cold;
   ngspice fell back to a transient point with ``vint`` near ground, and the loop gain read a false
   2.95 GHz unity. Fix: 1 Ω in series with the inductor.

OTA DC gain with a plain mirror
   A plain nMOS mirror load gave about 45 dB, because the kit's nMOS has a high output conductance even
   at 1 µm. Fix: self-cascode mirror devices (51.8 dB at tt).

Comparator with the width-ratio cross-coupled load
   A diode load in parallel with a wider cross-coupled pair took 1.65 to 3.9 ns to decide. In the
   latched state the cross device drives its node into triode, and the node must climb back about
   0.3 V on a small excess current while ``vint`` ramps at 6 mV/ns. The first cut replaced the load by
   output-fed hysteresis, which the specification does not allow. Fix: the cross-coupled pair keeps
   its own tail current, so no node collapses and the hysteresis follows the ratio of the cross tail
   to the input tail. Still open: the decision takes 1.1 to 1.2 ns at tt, over the 0.7 ns budget, so
   the hysteresis is set lower (23 mV) to reach 38 MHz.

Hysteresis drift over temperature
   The hysteresis of the cross-coupled load rises from 19.9 mV at −20 °C to 27.0 mV at 85 °C (tt
   process), −14 % and +17 % about 25 °C, against ±4 %. The first cut's Widlar tail held ±3 %, but
   only with output-fed hysteresis. Open.

DAC switch to vrefh at ss_cold
   The transmission gate to 0.55 V measures 931 Ω at ss_cold against the 2 % of R_dac budget (180 Ω),
   because both devices see about 0.53 V of gate drive. Reaching the budget needs a pMOS near 240 µm.
   Open: the architecture's alternative, steering at the 0.3 V side, changes ``dacsw`` and ``intnet``.

OTA noise
   A ``.noise`` run of the integrator at tt puts the OTA's noise at about 15 times the resistors' noise
   power between 10 kHz and 1.5 MHz, against 25 %. About 94 % is flicker noise of the input pair and
   the mirrors. Open: it is judged by the model's SNDR, which is not built yet.

VCO speed spread
   At a fixed starving current the ring's frequency follows threshold voltage and supply, not only
   capacitance: f_high is 78.3 MHz at tt, 82.0 MHz at ff_cold and 56.1 MHz at ss_cold, which lies
   below the 60 MHz that the quantisation budget assumes. Open.

Ring start with a series enable device
   A series pMOS gated by ``en`` cost too much headroom at 1.08 V. Fix: a pull-down that overpowers
   the starved pull-up holds the output low; stage 0 then draws about 40 µA while ``ring_en`` is low.

Mode switches on the rail side
   With the high-mode switches between the supply and the starving sources, the sources' drain charge
   kept the ring fast in low mode (ratio 77 %). Fix: the switches sit between the sources and the
   inverter.

Time step collapse in the convert and vco runs
   With gear integration two of the five convert runs at tt stopped near 35 ns ("timestep too
   small", node ``vdd``), three at ff_cold, and the ring_en fault's vco runs stopped at tt and
   ff_cold; larger gmin, shunt resistance, more iterations, looser truncation tolerance, a smaller
   supply capacitor and other methods each moved the instant without removing it.

   Cause, in two parts. First, the benches drove ``clk`` from a 50 Ω source straight into a few
   femtofarads of buffer gate, a node with a time constant under a picosecond. Fix: the clock comes
   from a 100 fF pad node through a kit buffer (``sg13g2_buf_8``), with 20 fF of wire on ``clk``
   (``benches/clock.spice``), and the test-mode pins and ``ring_en`` come through kit buffers, as on
   chip. With that, every convert run at tt and four of five at ff_cold run to their end, where one
   of five had at ff_cold before.

   Second, the stops that remain are a NaN. With ``set ngdebug`` ngspice reports a node that is NaN
   after one Newton iteration, and every retry starts from that iterate, so the step falls to
   1e-22 s. The node it names is the netlist's first (``vdd`` before the clock fix, ``clk_pad``
   after); moving the clock lines to the end of the deck gave the same stop time with ``vdd``. At
   each stop some flip-flops of rank A are switching a latch, and the stacked keeper nodes of their
   neighbours (between two devices that are both off) sit 0.15 to 0.28 V outside the rails, kicked
   there by the clock. Runs that stop: the negative input of convert at ff_cold at 184 ns, and the
   ring_en fault's vco run at ff_cold at 21 ns. Hand runs of these decks (diagnosis only): with
   trapezoidal steps both pass their instant (to 200 and 40 ns), but the fault-free vco run at
   ff_cold then stops at 47.5 ns, which gear steps pass; 10 fF on every rank A output moves the
   convert stop to 64 ns; 1 fF on every inner node of a scratch copy of the flip-flop passes the
   fault deck to 40 ns, 1 fF on its stacked nodes alone moves the stop to 12.3 ns; steps of 0.02 ns
   or reltol 1e-4 pass the fault's instant. Each moves the instant, so none is a fix.
   Floating-point trapping showed that the kit's PSP model raises invalid operations routinely, so
   the device that returns the NaN was not found. A ``show all`` after the stop of the fault's
   vco run at ff_cold (hand run) lists every device's operating values as NaN, since the whole
   solution vector is, so it names no device either.

   The shared settings then moved to reltol 1e-4 for accuracy (see below), not to pass these
   stops. At 1e-4 the ring_en fault's vco run at ff_cold runs to its end (253.9 MHz, hand run) and
   so do the five convert runs at ff_cold (hand run, and run H). That is
   the settings moving the instant again: the cause is not found, and a stop may come back at
   another instant or corner. Open, listed in ``signoff/pending`` (``nan_stops``).

Ring released too early after power-up
   With ``ring_en`` released 20 clocks after the supply ramp, the start-up bench never saw one settled
   wavefront at tt, ss_cold and ss_hot, because the wavefronts started during the ramp had not left the
   ring. Fix: the bench released ``ring_en`` 64 clocks after reset. It now follows the reset
   sequence of the plan's revision 2, in which the VCO is forced high while ``ring_en`` is low for
   32 clocks, so stray wavefronts drain into stage 0 within a few fast half periods.

Carrier spread over the corners
   At trim code 3 the carrier is 38.5 MHz at tt but 27.7 MHz at ss_cold, 22.6 MHz at ss_hot and
   60.6 MHz at ff_cold. The comparator's hysteresis runs from 15 mV at ff_cold to 37 mV at ss_hot,
   and its delay adds to the period. The trim spans 0.76 to 1.32 of C_nom, less than this spread.
   Open.

Duty windows at ss_hot
   The duty bench held each input for a time sized for a carrier of about 30 MHz. At ss_hot the
   carrier is 22.6 MHz, six of the nine windows held fewer than two whole periods after settling, and
   the bench printed its failing figure. Fix: each input runs on its own until it has seen its
   settling and counted whole periods, whatever the corner's carrier.

Numerical error at reltol 1e-3
   At the shared settings of run F (gear, reltol 1e-3) the duty and convert figures moved by more
   than the accuracy rule allows when reltol was divided by ten (``doc/accuracy.rst``). Hand runs at
   tt of the same benches in copies of the tree with other settings, everything else equal:

   - f_high of the vco bench: 77.489 MHz at reltol 1e-3, 78.207 with a 25 ps step limit, 78.303
     with ``trtol=1``, 78.329 at 1e-4 and 78.403 at 1e-5 (213, 389, 404, 482 and 927 CPU-s; the
     second to fifth on a loaded machine).
   - Mean duty of 8 periods after 4 settling ones from a charged start, at u = −0.375 and +0.375:
     30.88253 and 68.80594 % at 1e-3, 30.85914 and 68.78913 % with the 25 ps step limit, 30.87013
     and 68.80231 % with ``trtol=1``, 30.87118 and 68.80294 % at 1e-4, 30.87437 and 68.80617 % at
     1e-5 (180, 471, 411, 504 and 925 CPU-s for the two). At 1e-4 both sit 0.0032 % below 1e-5, an
     offset that the INL's best-fit line removes; at 1e-3 the two errors differ by 0.008 %, which
     it does not.
   - Duty of single settled periods scatters by about ±0.003 % at 1e-4 and ±0.0003 % at 1e-5.

   Cause: reltol 1e-3 lets the ring's stage delays and the integrator's threshold crossings carry
   errors that differ from input to input; a step limit alone makes them worse, a tighter truncation
   tolerance alone does not reach 1e-4 for less cost. Fix: the shared settings are gear and reltol
   1e-4 in the vco, carrier, duty and convert benches; each bench's figure is checked against 1e-5.
   The start-up bench keeps reltol 1e-3, at which its figure equals the one at 1e-4.

Duty start kicked by the held integrator output
   With only ``vint`` held by ``.ic`` while the operating point was solved, the OTA's inputs were
   left unbalanced (``vsum`` off ``vcm``), its first stage sat at a rail, and at release ``vint``
   swung to 0.8 V; the first carrier edge at u = −0.5 came after 87 ns (hand run at tt, reltol
   1e-4). Fix: ``vsum`` is held at ``vcm`` too, so the OTA starts balanced; the first edge then
   comes within 11 to 29 ns at tt. Single-period duties at reltol 1e-5 show the modulator settled
   from the third period after the first rising edge at every input (at u = +0.5: 75.11493,
   75.12374, 75.11914, then 75.119 ± 0.0003 %), but the INL hardly sees it: at 1e-5 it reads
   0.01199, 0.01231 and 0.01172 % over 2 periods after 1, 2 and 3 settling ones, and 0.01186,
   0.01207 and 0.01183 % over 4. The bench lets 1 period settle and counts 2, which the accuracy
   rule's count and settings checks accept (``doc/accuracy.rst``), to keep CI within its time.

Operating point found by source stepping taken as a failure
   In run H, seven of the nine duty runs of mismatch sample 1 were reported failed, so the sample
   gave no INL: their operating point failed gmin stepping and was then found by source stepping,
   and the bench's check took any "stepping failed" line as a failure. Fix: the duty and convert
   benches fail a run whose operating point falls back to a transient one, or whose source
   stepping fails, and accept one that source stepping finds (``tests/test_duty.py``). Not yet
   rerun: the sample's figure comes with the next sign-off run.

Convert window ends weighted by their share
   The convert post averaged the codes over whole carrier periods by weighting each of the two
   clocks cut by a window end with the share of its time inside. Such a clock holds a slow and a
   fast stretch of the ring, so its share of transitions is not its share of time: the error is up
   to a quarter of the code span at each end, about 0.25 % of full scale a clock end over 40
   clocks, and it changes from run to run with the carrier's phase to the clock. On synthetic
   waves of a known ring (``tests/test_posts.py``) it read 11.023, 10.979 and 11.129 for 11.043,
   11.036 and 11.033. Two convert runs at tt and reltol 1e-4 that differed in their start and
   settling (12 clocks from ``vint`` alone held, 8 from the balanced start) gave 0.13 and 1.10 % of
   full scale; their weighted means at u = +0.5 differed by 0.196 codes over 34.1 and 27.3
   clocks, within what the weighting's error allows, so neither figure can be trusted. Fix: the clocks wholly inside
   the window count with rank A's codes, and the two cut clocks count the ring's own transitions
   between the carrier edge and rank A's sampling instant, which the post finds from the codes.

Convert window ends counted whole
   The post that replaced the weighting counted whole ring transitions between two rising edges of
   ``vctl`` and took the transitions near rank A's sampling instants from one sampling delay for all
   31 flip-flops. At a rising edge the ring changes speed, and the flip-flops sample near 2 to 28 ps
   after the clock crossing at tt (the fitted delay of each run), each at its own delay, so each window end could be a transition off,
   0.22 to 0.33 % of full scale over windows of 14 to 21 clocks. At tt, reltol 1e-4 and 1e-5 read
   0.2041 and 0.4163 % of full scale, 0.212 apart against the 0.2 that the accuracy rule allows
   (hand runs of 030eaa1). Fix: the window ends lie half the median high stretch of ``vctl``
   after a rising edge, where the ring runs fast and steady, with the fraction of a transition at
   each end interpolated; at rank A's sampling instants, the transitions counted are those after
   which the ring's state is the one that rank A holds. The same runs then read 0.3896 and 0.3810 %
   (``doc/accuracy.rst``); synthetic waves with flip-flops at five different delays and five carrier
   phases read the law within 0.003 codes (``tests/test_posts.py``). A first form of the fix took
   the middles of whole high stretches only; in run I its window at ss_hot, u = +0.5 (a 22.7 MHz
   carrier, 2.7 periods in the counted clocks, the last high stretch cut by the run's end) held
   one such middle, so the bench printed no code there and the function row read 100 % of full
   scale. The ends now need no falling edge after them: the same raw files read 1.118 % there.

Converter start
   The convert runs started with ``uic`` and settled for 24 clocks, because the VCO bias took about
   100 ns to charge its gates. Fix: each run now starts from a solved operating point, with the
   ring's phases (one wavefront) and the integrator output held by ``.ic`` while it is solved, so the
   bias and every device's inner charge start settled. The ring counts 2 to 3 and 24 to 25 phases a
   clock from the first clocks on (hand run at tt). A run whose operating point is not found fails
   instead of falling back to a transient one. The runs now also hold the OTA's summing node (see
   the duty start above) and settle for 8 clocks.

Converter gain at tt
   The convert bench at tt missed the 2 % of full scale: the codes at u = −0.5, 0 and +0.5 lay 1.5,
   0.9 and 2.5 % below the line between the forced-low and forced-high codes (3.76 and 29.18), which
   put the ring at 12.1 and 94 MHz against the vco bench's 7.58 and 78.3 MHz. Cause: the convert runs
   start with ``uic``, so ``vbp`` and ``vbn`` of ``vco_bias`` start at 0 V; on about 4 pF of source
   gates and a 10 µA diode they settled with a time constant near 65 ns, through the counted clocks.
   The ring ran at 121 MHz 20 ns into a forced-high run and 106 MHz at 113 ns, so the forced codes and
   the input codes saw different rates. Setting the bias nodes to their operating point does not hold
   them: the gates inside the kit's transistor models start discharged all the same. Fix: ``vco_bias``
   runs at 40 µA (four times ``ibias``), so the ring reaches 78.5 MHz within 120 ns of the start (hand
   run of the forced-high segment, gear steps of 50 ps), and the convert runs settle for 24 clocks
   before they count.

OTA systematic offset
   With the VCO bias settled, the convert bench at tt still missed by 0.11 % of full scale (2.11 %),
   with every code above the line. The OTA's mirror load held its diode at 0.436 V while the output
   device needed only 0.305 V, so the first stage settled unbalanced and the input offset was
   −3.66 mV (follower, hand run at tt). The modulator balances charge at ``vsum``, so the duty moved
   by −4 V_os / 1 V: 0.5128 at u = 0. Fix: the self-cascode tops M6 and M7 at 144 µm (nine times the
   lower devices' W/L), the bottoms M8 and M9 at 32 µm and the output device M11 at 76 µm, so the
   diode sits at 0.360 V and M11's gate at 0.358 V. The follower offset is −0.05, +0.05, +0.01 and
   −0.08 mV at tt, ss_cold, ss_hot and ff_cold (hand runs of a follower loaded by ``intnet`` and
   ``comp``), and the convert bench at tt gives 0.47 % of full scale (``doc/attempts/function_typical.rst``).

Floating trim plates
   At trim code 3 the four capacitor units of ``trim2`` hang on an off switch, with no DC path. In
   the loop bench at ss_cold the operating point then failed in Newton, gmin and source stepping
   alike, and ngspice fell back to a false point (``vint`` 4 mV, ``vsum`` 0.42 V) at which the AC
   analysis read a gain and phase; most OTA sizings near the final one printed either no unity
   crossing or a false pass there. The ss_cold figures recorded for the third function_typical
   attempt came from such a point. Fix: a minimum nMOS keeper on each unit, driven by the inverted
   trim bit, ties an unused unit's plate to ``vint``, so the unit holds no charge, adds no load and
   has a DC path. Every loop corner now converges by plain gmin stepping.

VCO bench from a random start
   From a seeded random start state (17 wavefronts) at ff_cold, the vco bench's forced-high window,
   15 ns after ``ring_en`` rose at 10 ns, read f_high 82.32 MHz with its halves 1.45 % apart, against
   83.19 MHz and 0.14 % from the bench's own three-wavefront start (hand runs of the bench with the
   forced-high part lengthened to 63 ns). The drain of many wavefronts while ``ring_en`` was low
   kicked the VCO bias lines, which were still recovering when the ring was released: over the first
   2 ns after the release the random start ran 7 % slow, and its 10 ns means came within 0.5 % of
   the final rate only about 40 ns later.
   Fix: the ring is held for 40 ns and the clock starts two clocks before the release, and the
   forced-high and forced-low parts are two runs of their own (the forced-low run switches the mode
   5 ns before the release). From the random start at ff_cold the halves then read −0.024 % (high)
   and 0.166 % (low), and f_high 83.253 MHz (``make vco-start CORNER=ff_cold``), but at tt the
   forced-low halves read 0.411 %: after the release the forced-low rate creeps up by about 0.4 %
   over 50 ns from any start (7.576 to 7.659 MHz over 8-spacing windows from the random start, 7.636
   to 7.678 from the bench's own). Fix: the forced-low run settles 50 ns after the release in place
   of 20. From the random start the halves then read 0.050 % and −0.019 % at tt, −0.024 % and
   0.036 % at ff_cold.

Convert count and a slow carrier
   A count of 14 clocks after 6 settling ones read the function figure at tt within 0.004 % of full
   scale of a count of 40, but the post's window needs one whole carrier period between two
   instants half a high stretch after a rising edge of ``vctl``, and at ss_hot (carrier 22.7 MHz,
   8.8 clocks) 13 clocks leave no such pair for about half of the carrier's phases: the synthetic
   slow-carrier test of ``tests/test_posts.py`` failed at three of its five phases. Fix: 20 counted
   clocks, which hold two carrier periods of 44 ns with a clock to spare.

Duty runs taken as failed
   With every ngspice run moved into ``benches/pool.py``, the failure signs of the convert bench
   were applied to the duty decks too, and "interrupted" marked all nine duty runs failed: the duty
   decks pause their transient to count edges, and each pause prints "simulation interrupted". Fix:
   the shared signs are those of a stopped run ("timestep too small", "simulation(s) aborted", an
   error, a failed operating point) and the exit code.

Steering skew from the mux's unequal edges
   With the steering DAC, ``db`` came from ``decision`` and ``d`` from ``decisionb`` through copies of
   the test path's cells. The two steering edges then average out the mux's own rise and fall
   difference (its output rises about 30 ps sooner than it falls at tt), while ``vctl`` keeps it
   whole: the steering instant (``d`` crossing ``db``) sat 74.5 ps later behind the rising ``vctl``
   than behind the falling one at tt, 105 ps at ss_cold and 10 ps at ff_cold, and the duty INL read
   0.031 % at tt (hand runs of the carrier and duty benches with the first steering cells). Fix:
   ``d`` is also taken from ``decision``, through one more inverting stage; a ``nor2_2`` as that
   stage, whose rise is slow, and loads of 13 µm and 4.5 µm on ``d`` and ``db`` bring the skew to
   1.7 to 3.8 ps at the four corners (run O).

Duty bow with the steering edges matched
   With the steering instant within 3 ps of ``vctl``, the duty still bowed by 0.029 % between u = 0
   and the mean of u = ±0.5 at tt. Hand runs with 0 V meters in series with the vsum-side switches
   found the charge steered into ``vsum`` 20 to 28 ps later, over the period, on the rising edge
   than on the falling one; an ideal OTA in place of the real one (a hand run) and ideal resistors
   for R_in did not remove the bow, and the bow followed the loads on ``d`` and ``db`` as the metered
   skew did (+0.030 %, +0.014 % and −0.011 % with 10/6, 12/5 and 14/4 µm). Fix: the loads were set
   by the bow at the four corners (13 and 4.5 µm: +0.0007 %, −0.0012 %, −0.0099 % and −0.0157 % at
   tt, ss_cold, ss_hot and ff_cold in hand runs of three inputs). The skew row still measures the
   crossing of ``d`` and ``db``; the charge's own steering instant is not reachable from the
   bench, because the switches' currents into ``vsum`` are inside ``dacsw``.

Carrier bench started from uic with the new OTA
   The redesigned OTA biases its output pMOS through about 76 kΩ behind a 0.94 pF coupling capacitor,
   a 71 ns time constant. Started with ``uic``, that node was still settling in the carrier bench's
   window: the carrier read 38.54 MHz at code 12 at tt against 37.58 MHz from a solved operating
   point, and the duty bench's u = 0 period (from an operating point) disagreed with it by 2.5 %.
   Fix: the carrier bench solves an operating point with the integrator output and the held ring's
   phases set by ``.ic``, as the duty bench does.

First OTA with a wide input pair
   A 1200/0.7 µm input pair met the noise budget at tt (22.3 µV) but its 3 pF at ``vsum`` cut the
   feedback factor to about 0.57 at the smallest trim code: loop unity 98.9 MHz at ss_hot and phase
   margin 44.9° at ff_cold at code 15, both under the specification's limits (hand runs of the loop
   bench with a stand-in network). Fix: the pair at 0.5 µm length, a push-pull output stage with the
   pMOS driven through a coupling capacitor, Rz 700 Ω and Cc 3.7 pF: 105.1 MHz and 57.1° at the
   worst corners. Raising the output stage's current by half bought 125 MHz at ss_hot only at
   53.7° at ss_cold (hand runs), so it was not taken.

Comparator hysteresis at 1.32 V
   The comparator's inputs are held by flipped followers, whose input device has |V_DS| =
   0.3 V + V_SG(input) + V_SG(feedback) − vdd: 0.11 to 0.14 V at ff_cold, at the edge of triode. Its
   hysteresis read 58.4 mV at ff_cold against 31.1 mV for the same process at −20 °C and 1.2 V, and
   the carrier fell to 30.6 MHz there (hand runs). A front end of followers referenced to ground
   held the hysteresis within 2 % for ss and tt, but took 2.2 to 2.8 ns, and was not taken. Fix: the
   input devices' bodies at vdd and the feedback devices at 1.5/0.25 µm, both for more V_SG. The
   hysteresis then reads 34.2 mV for the ff process at 25 °C and 1.2 V and 38.6 mV at ff_cold, and
   39.3 mV for ss against 30.2 and 34.3 mV at ss_cold and ss_hot (hand runs of the hysteresis
   bench). With 4 µm inputs it held better at ss_cold (36.9 mV) but rose to 52.2 mV at ss_hot, where
   the carrier then read 29.0 MHz (run O).

Duty count at the slow corners
   With 1 settling and 2 counted periods an input, the duty at u = +0.375 at ss_cold lay 0.017 %
   above the line through the others, and the INL read 0.0169 %; 3 settling and 4 counted periods
   read 0.0061 %, and 3 and 8 read 0.0057 % (hand runs at reltol 1e-4). Fix: 3 settling and 4
   counted periods, which cost about 310 CPU-seconds a job against 190. At tt that count then read
   0.004576 % at reltol 1e-4 against 0.006632 % at 1e-5, over the accuracy rule's 0.0015 %, and the
   duty bench moved to 1e-5 (``doc/accuracy.rst``), about 680 CPU-seconds a job.

Short benches timed out in the queue
   In run Q the hysteresis, noise and dacsw benches, whose runs take seconds, queued in
   ``benches/pool.py`` behind every longer run (the pool serves the longest first), and with the
   duty bench at reltol 1e-5 the queue held them past their 30 minutes: the three rows gave no
   value and the sign-off ended SIGNOFF ERROR. In run P the queue had cleared in time. Fix: the
   three benches take 90 minutes, as every other bench does; a bench's minutes cover its wait for
   a core.

Driver timing over mismatch
   In run Q, mismatch sample 3 read a duty INL of 0.0175 % against 0.015, though its skew row read
   3.4 ps. Its duty was bowed as by a timing error of 25 ps a period, against 5.6 ps at tt. Runs
   that kept the kit's mismatch in one block at a time, with every other device's draw set to a
   spread of 1e-9 so that no draw moved, put 0.0135 % of the 0.0148 % that the transistors'
   mismatch added to the sample's bow in the standard cells of the driver paths, about equally in the vctl, db and d paths (hand runs, u = -0.5, 0 and
   +0.5). The kit draws a device's length (2 nm) and threshold once, whatever its fingers, so a
   larger kit cell does not average its mismatch. Fix: every stage of the four paths is two kit
   cells side by side, and the steering loads were set again (19.3 and 9.2 µm). Over the eight
   fixed seeds the bow (the duty at u = 0 less the mean of u = ±0.5) fell from 0.0101 to 0.0074 %
   (one sigma), worst 0.0108 against 0.0230 %; at the corners it reads at most 0.0099 % (ss_hot)
   against 0.0164 %. Four cells a stage read 0.0037 %
   but cost 1.75 times the CPU of a duty run, and four inverters with two muxes a stage 0.0074 %
   at 1.15 times; neither was taken. The skew row does not see this error: over the eight samples
   it read 1.0 to 10.7 ps in run Q, with no relation to the bow.

Switching bench read a beat as a curvature
   The first switching bench took e(u) as a plain mean over eight or sixteen whole carrier
   periods at the modulator's fixed period. The error a period gains at its edges depends on where
   the wavefront stands when ``vctl`` switches, and on the committed stage it swung by ±0.17 % of
   the span from one period to the next. At u = +0.5 the period was close to a whole number of
   stage pairs, so all sixteen periods met the wavefront at nearly one place (within a fifth of a
   stage pair), and the mean stood wherever that place put it. Spreading the periods' start by a
   seeded shift did not help, because a shifted period moves the wavefront's place at the edges
   only by the slow ring's advance over the shift. Fix: each high stretch is lengthened or
   shortened by a seeded draw within the fast ring's time for two stages, so that the wavefront's
   place at the edges covers all of a stage pair, and e is the constant of a fit of the per-period
   errors in two harmonics of the place at each of the period's two edges. On the committed stage
   at tt the curvature then read −0.086 ± 0.014 % (the fit's own standard error; trapezoidal, reltol 1e-4), −0.118 % (1e-5) and
   −0.099 % (gear, 1e-4), against −0.114 to −0.153 % from plain means.

Steering instant over the supply and temperature range
   With ``d`` taken from ``decision`` through a path of its own, one inverting stage longer than
   ``db``'s, and loads of 19.3 and 9.2 µm on ``d`` and ``db``, the duty INL read 0.0237 % at ss,
   1.32 V and 85 °C (the sixth locked corner, ``ss_hot_hv``), with the duties bowed by −0.032 %
   between u = 0 and the mean of u = ±0.5. The bow followed ``d``'s load and the supply: with no
   loads it read +0.050 % at ss_cold and −0.010 % at ss_hot_hv, so the loads had balanced it only
   where they were set. With ``d`` held to an ideal mirror of ``db`` (a hand run with a controlled
   source, d = vdd − db) the bow read −0.0008 to −0.0065 % at the six locked corners: the bow came
   from ``d`` and ``db`` not crossing together with mirrored edges, not from the switches or the
   integrator. Fix: ``d`` and ``db`` come from one node through a phase splitter (``phase_split``,
   a pass gate and an inverter of equal delay at tt), and ``vctl``'s path carries the same
   splitter, so that ``db`` copies ``vctl``. Two forms were not taken (hand runs of a timing deck
   and of the duty bench at three inputs). The splitter on the dummy path alone left ``db``'s
   rising and falling delays behind ``vctl`` 27 ps apart at tt and 43 ps at ss_cold. Splitter
   outputs sharpened by a pair of inverters each crossed within 2 ps at tt but 20 to 30 ps apart at
   ss_cold, where the pass gate is slow at 1.08 V. The duty INL with the fix is in the README.

Floating spare inverters stopped an operating point
   The first phase-split driver loaded the test path's splitter with a spare inv_8 pair whose
   output was left open, so that its inverted output saw the load of ``d``'s pair. In run T
   (``.ci/run`` on eff32b3) the switching bench's forced-high run at ss_cold found no operating
   point: every node went to NaN through gmin and source stepping, and the row gave no value. The
   same deck with the spare pair removed, or with the former driver, ran to its end; a capacitor on
   the open output did not help. Fix: the test path's inverted splitter output is left unloaded.
   Without the pair ``vctl`` moved 1.7 to 3.3 ps later against ``db``, alike on both edges within
   0.5 ps (timing deck at tt, ss_cold and ff_cold).
