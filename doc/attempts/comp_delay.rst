comp_delay
==========

Row of the project's own: the comparator's delay from the static threshold at ``vint``, ramping at
6.5 mV/ns, to ``out`` at vdd/2 with the modulator's drivers as load, at most 0.8 ns at every corner
(the loop delay budget gives the comparator 0.8 ns at ss_hot). Figures are the hysteresis bench's
worse direction.

.. list-table::
   :header-rows: 1
   :widths: 6 40 18 36

   * - #
     - Change
     - Delay at tt, ss_hot (ns)
     - Run and finding
   * - 1
     - Flipped followers at the pMOS inputs' sources, so that the rppd between them carries the
       input difference (V_h = I·R); the followers' currents copied into a latch loaded by
       common-mode sinks, with a cross-coupled pair on its own 30 µA tail; two equal output chains.
     - 1.45, 1.67
     - Hand runs of the hysteresis bench. The latch nodes sit far from the fold and slew back
       against a high-impedance load; making the followers faster had saved about 1 ns.
   * - 2
     - Followers referenced to ground, the hysteresis current injected into the follower nodes
       from the full-swing side.
     - 2.41, 2.79
     - Hand runs: V_h within 2 % over temperature for tt and ss, but the small signal current
       (about 7.4 µA/ns at the ramp) charges high-impedance nodes that sit at a rail before the
       crossing. Not taken.
   * - 3
     - The first circuit's form: degenerated pMOS pair on two tails, diode loads with a
       cross-coupled pair on its own tail, out and outb from two equal mirror stages.
     - 1.69, 1.89
     - Hand runs: with diode loads the latch flips only where the cross pair's gm exceeds the
       diodes', so V_h fell at the fold (25.6 to 68 mV over the corners), and the delay was no
       shorter. Not taken.
   * - 4
     - Attempt 1 with its inputs' bodies at vdd and the feedback devices at 1.5/0.25 µm (for the
       hysteresis at 1.32 V), its bias currents 1.6 and 2.2 times larger tried beside it.
     - 1.51, 1.86
     - Run Q for the circuit taken (1.32 to 1.86 ns over the corners). The larger currents raised
       V_h to 47 to 79 mV and stopped the runs at ss_hot (hand runs). The carrier row holds 32 to
       45 MHz with this delay, because the hysteresis falls from the trim condition to ss_hot.
