Design failures
===============

Each failure met while the first circuit was brought up, with its cause and the fix, or the reason
it is still open. Every figure here is from the schematic. Carrier, duty, convert and start-up
figures are from the runs named here (A: ``signoff run`` at ca14b94; B, C, D: ``signoff sim`` of the
benches then committed; E: ``.ci/run`` on a clean clone of 9089d55, the README's results). Comparator hysteresis and delay, DAC switch resistance,
OTA gain and noise, and the VCO sizing trials come from hand runs of single blocks at the corners
named, in scratch decks that are not committed.

No operating point for the modulator
   The transient benches stopped in gmin and source stepping. The modulator is a relaxation
   oscillator and has no stable DC point. Fix: every transient bench starts with ``uic``, charged
   supplies and one wavefront set in the ring, and lets the bias circuits settle before it measures
   (see the converter gain below for how long the VCO bias takes).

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
   small", node ``vdd``) in a quiet part of the clock period, and three at ff_cold. Trapezoidal steps
   collapse too, at other instants: in a later run the positive input at ff_cold failed with both. A
   larger gmin, a shunt resistance, more iterations per step, a looser truncation tolerance or a
   smaller supply capacitor moved the instant but did not remove it. The vco bench at reltol 1e-3,
   from three wavefronts with ``ring_en`` stuck high (the planted fault), stopped the same way at tt
   and at one more corner in CI. Hand runs of that faulty ring passed with rank A removed, so the
   clocked flip-flops' floating internal nodes are the likeliest cause; this was not shown. Fix:
   the vco bench runs at reltol 1e-4 (the fault then ran at all four corners, 171.8 to 264.6 MHz),
   and a convert run whose time step collapses with trapezoidal steps runs once more with gear.
   With the VCO bias at 40 µA (below) the trajectories changed and new collapses came: in run E the
   start-up bench at ff_cold stopped at 443 ns of 460, and the ring_en fault's vco runs at tt and
   ff_cold, at reltol 1e-4, at 170 and 210 ns of 256. Both are listed as pending. At reltol 1e-3 the
   fault-free vco runs now collapse too, at ss_cold and ff_cold (``signoff sim`` by hand).
   Still open at ff_cold: with the VCO bias fix, four of the five convert runs there collapse with
   both (the same decks collapse at the same instants, 24 to 83 ns, every time), so the bench
   prints no figure at ff_cold. Gear with a 50 ps step limit, tried as a third setting, cost about
   twice as much and was still running after 40 minutes. Backward Euler passed the collapse of the
   faulty vco deck at ff_cold in a hand run of 40 ns; on two of the convert runs at ff_cold it had not
   finished 120 ns after 17 minutes, and those hand runs were stopped.

Ring released too early after power-up
   With ``ring_en`` released 20 clocks after the supply ramp, the start-up bench never saw one settled
   wavefront at tt, ss_cold and ss_hot, because the wavefronts started during the ramp had not left the
   ring. Fix: the bench releases ``ring_en`` 64 clocks after reset, as the logic will.

Carrier spread over the corners
   At trim code 3 the carrier is 38.5 MHz at tt but 27.7 MHz at ss_cold, 22.6 MHz at ss_hot and
   60.6 MHz at ff_cold. The comparator's hysteresis runs from 15 mV at ff_cold to 37 mV at ss_hot,
   and its delay adds to the period. The trim spans 0.76 to 1.32 of C_nom, less than this spread.
   Open.

Duty windows at ss_hot
   The duty bench holds each input for a time sized for a carrier of about 30 MHz. At ss_hot the
   carrier is 22.6 MHz, six of the nine windows held fewer than two whole periods after settling, and
   the bench printed its failing figure. Open, with the carrier.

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
   With the VCO bias settled, the convert bench at tt still misses by 0.11 % of full scale (2.11 %),
   with every code above the line. The OTA's mirror load holds its diode at 0.436 V while the output
   device needs only 0.305 V at its 290 µA, so the first stage settles unbalanced and the input
   offset is −3.66 mV (follower, hand run at tt). The modulator balances charge at ``vsum``, so the
   duty moves by −4 V_os / 1 V: 0.5128 at u = 0. Open; the load four times wider brings the offset
   to −0.67 mV and keeps the loop within its limits at every corner (``doc/attempts/function_typical.rst``).
