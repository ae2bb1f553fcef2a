carrier
=======

Row: the carrier frequency at zero input, 32 to 45 MHz at every corner, after the trim search. The
search runs the corner's process at 25 °C and 1.2 V at codes 2 and 12, takes the code nearest
38 MHz by the trim law and checks it in a third run; the bench then measures at the corner. About
half of the period is loop delay, from the static threshold at ``vint`` to the ramp's turn, which
the trim does not scale and which grows from the trim condition to the corner.

.. list-table::
   :header-rows: 1
   :widths: 6 40 20 34

   * - #
     - Change
     - Carrier, tt / ss_cold / ss_hot / ff_cold (MHz)
     - Run and finding
   * - 1
     - Steering DAC with ``vdump``, R = 6.44 kΩ, C_nom 6 pF with the 4-bit trim, the trim search in
       every bench, a comparator with flipped followers at its inputs (V_h = I·R), and the first
       OTA of the redesign (1200/0.7 µm pair).
     - 38.28 / 42.11 / 37.44 / 30.63 (codes 13, 7, 7, 15)
     - ``signoff sim`` of carrier at the four corners on the redesign's first netlists (hand runs,
       started with ``uic``). The ff process reached only 41.64 MHz at 25 °C and 1.2 V with every
       trim unit on, and at ff_cold the hysteresis rose to 58.4 mV (the input devices near triode at
       1.32 V). The second OTA (0.5 µm pair, push-pull output) moved the four to 37.65, 41.96, 37.26
       and 30.37 MHz.
   * - 2
     - The comparator's input devices narrower with their bodies at vdd and its feedback devices
       longer (V_h 37 to 42 mV); the steering loads set by the duty bow; the carrier bench from a
       solved operating point.
     - 38.33 / 38.57 / 29.03 / 37.70 (codes 6, 2, 2, 14)
     - Run O. Every process now lands inside the trim with a code to spare at each end, and the
       search's period span is 24 to 29 % between codes 2 and 12. At ss_hot the carrier falls from
       37.78 MHz at 25 °C and 1.2 V to 29.03 MHz: ``vint`` swings 117 mV against 96 mV at the trim
       condition with a 43 against 41 mV hysteresis, so the loop delay grows by about 1.2 ns (hand
       run of the carrier deck saving ``vint``). The comparator takes 1.99 ns at ss_hot against
       1.67 ns for the ss process at 25 °C and 1.2 V, and the OTA's loop unity falls to 105 MHz.
   * - 3
     - For a shorter loop delay: the comparator's bias currents 1.6 and 2.2 times larger with its
       degeneration resistor shorter by the same factor; the OTA's output stage 1.5 times wider.
     - not run through carrier
     - Hand runs of the hysteresis bench: V_h 47 to 79 mV and the runs at ss_hot stopped, so the
       comparator's fold does not scale with its current. Hand runs of the loop bench: the wider
       output stage gave 124.7 MHz at ss_hot but a phase margin of 53.7° at ss_cold against 55°, and
       restoring the margin with Rz gave back the unity (105.5 MHz).
   * - 4
     - A comparator of the first circuit's form (degenerated pMOS pair on two tails, diode loads
       with a cross-coupled pair on its own tail), its outputs taken from two equal mirror stages.
     - not run through carrier
     - Hand runs of the hysteresis bench: 1.69 ns at tt and 1.89 ns at ss_hot, V_h 25.6 to 68 mV
       over the corners and 35 to 49 mV over temperature at tt. With diode loads the latch flips
       only when the cross pair's gm exceeds the diodes', which holds the tail current near the
       input pair's, so V_h falls at the fold of the latch and not at I·R; a delay of 0.8 ns with a
       flat V_h needs another form of comparator.
   * - 5
     - Attempt 2's comparator with its inputs back at 8 µm (bodies still at vdd) and its feedback
       devices at 1.5/0.25 µm; the C_int unit 12 % larger (C_nom 6.7 pF), so that tt lands at code 6
       and every process keeps a code to spare.
     - 38.15 / 43.76 / 36.22 / 37.59 (codes 6, 1, 1, 14)
     - ``signoff sim`` of carrier at the four corners (hand runs), then run P. The hysteresis now
       falls from 39.3 mV for the ss process at 25 °C and 1.2 V to 34.3 mV at ss_hot (52.2 mV in
       attempt 2), which offsets most of the loop delay's growth there; it reads 30.2 mV at ss_cold,
       where the carrier rises. The row is met; the loop delay itself stays over its budget
       (``loop_delay`` in ``signoff/pending``).
