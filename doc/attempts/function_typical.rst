function_typical
================

Row: the code error of the convert bench at tt, at most 2 % of full scale. The error is taken
against the line between the codes of the VCO forced low and forced high, at u = −0.5, 0 and +0.5.

.. list-table::
   :header-rows: 1
   :widths: 6 44 14 36

   * - #
     - Change
     - Error at tt
     - Run and finding
   * - 1
     - First cut: convert runs start with ``uic``, 12 settling clocks, 40 counted clocks.
     - 2.48 %
     - ``signoff sim`` of convert at tt, commit 1816803. Codes 1.5, 0.9 and 2.5 % below the line;
       forced codes 3.76 and 29.18 put the ring 20 % above the vco bench.
   * - 2
     - ``vco_bias`` at 40 µA (four times ``ibias``), the bias point as the start of its nodes, 24
       settling clocks.
     - 2.11 %
     - ``signoff sim`` of convert at tt, commit 2204b61 (1.51 % at ss_cold). Forced codes 2.41 and
       24.12 now agree with the vco bench (7.8 and 77.8 MHz against 7.6 and 78.3 MHz). Codes 1.1,
       1.9 and 2.1 % above the line. A hand run of the modulator at u = 0 gives a duty of 0.5128
       at ``vctl`` and 0.5124 at the DAC, with ``vsum`` 3.8 mV below ``vcm``: the OTA's
       systematic offset (−3.66 mV in a follower at tt), which moves the duty by −4 V_os / 1 V.
   * - 3
     - Prepared, not yet run through convert: the OTA's first-stage load (M6 to M9) four times
       wider, so that its diode sits at 0.324 V next to the 0.305 V that the output device needs.
     - not run
     - Follower offset −0.67 mV at tt (hand run). ``signoff sim`` of loop with that OTA: unity
       156.2, 149.6, 118.4 and 195.0 MHz, PM 64.0, 79.4, 66.6 and 60.7° at tt, ss_cold, ss_hot and
       ff_cold (limits 100 MHz and 55°). Six times wider left no unity crossing at ss_cold; a
       narrower output device (32 µm instead of 160 µm) cut the offset as well but lost the loop
       at ss_cold.
   * - 4
     - Applied: the self-cascode tops M6 and M7 at 144 µm, the bottoms M8 and M9 at 32 µm and the
       output device M11 at 76 µm; keepers on the unused trim units (``doc/failures.rst``). Rank A
       alone in the sampler, a buffered clock, runs from a solved operating point with 12 settling
       clocks.
     - 0.47 %
     - Follower offset −0.05 mV at tt (hand run). ``signoff sim`` of convert at tt on commit 48ea12f:
       forced codes 2.41 and 24.00, codes 7.83, 13.23 and 18.71 at u = −0.5, 0 and +0.5, 0.10, 0.08
       and 0.47 % of full scale from the line. Loop at tt, ss_cold, ss_hot and ff_cold: unity 169.4,
       177.9, 126.5 and 214.3 MHz, PM 64.8, 70.7, 67.1 and 61.2°. The ss_cold figures of attempt 3
       came from a failed operating point (floating trim plates) and do not stand.
