Design review
=============

The plan was read against the specification before any design work, by readers who took no part in it. They worked concrete cases through it and reported only faults they could show. Every fault below was fixed in the plan before the first circuit was drawn, and no requirement was eased. A second reading of the plan raised two more cases, which were then checked by simulation on the first-cut circuits.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - 1
     - The p-side and n-side drivers got the same polarity. At +0.3906 V, data[9] = 1 sent both 256-unit groups to vrefp, the difference stayed and the code ran to 1023 with the top plates' common mode at 1.39 V.
     - serious
     - The logic drives hold_cm, up_p and up_n, with up_p[k] the inverse of up_n[k] in every state. Through d_cosim, up_p is the same register as up_n taken through an inverting bridge, so the pair never skews.
     - ``convert`` at every corner (all eight inputs land, and ``top_cm_min_v`` and ``top_cm_max_v`` are printed); the Icarus testbench ``tests/sar_logic_tb.sv`` checks up_p = ~up_n every cycle.
   * - 2
     - The DC error measure was mostly quantization. With one conversion per input, an ideal converter with a 74 to 200 fF top-plate share already gave 0.84 to 0.98 LSB against the 1 LSB row.
     - serious
     - Each input is converted at -3/8, -1/8, +1/8 and +3/8 LSB from its level and lands at the mean of its four codes, so quantization adds at most 0.25 LSB.
     - ``tests/test_convert_post.py``: a known gain and offset in both orders, an ideal quantizer under 0.25 LSB, and garbled, missing, out-of-order and incomplete sets that fail.
   * - 3
     - The comparator's sampled input charge was nonlinear while the preamplifier ran during tracking (2 to 4 LSB at full scale, about 0.6 LSB of bow after the fit).
     - serious
     - The tail is switched off and the pair's sources are pulled to vdd while sample is high, so the pair holds no inversion charge. preamp_en rises at the falling edge of cycle 5.
     - ``convert`` at every corner; ``comparator_delay`` prints ``startup_error_mv`` 25 ns after preamp_en. The residue bench and the model's residue term are not built yet (listed in signoff/pending).
   * - 4
     - The sampler was sized for a DC step, not for a sine near Nyquist. A 10 ns spread of the track time constant gives a third harmonic of -42 dBc at 500 kHz.
     - serious
     - The track time constant may vary by at most 0.6 ns over 0.4 to 1.4 V at every corner. The switch gets its linearity from width and low-Vt devices.
     - ``sampler`` bench at every corner (``tau_spread_ns``, ``track_error_lsb``), printed with no row of its own.
   * - 5
     - The planted layout fault could not fail any row, because the kit's mismatch has no position term and the end-point fit removes a systematic offset.
     - serious
     - The layout fault ties a finger of the input pair to the wrong drain, which LVS of the comparator's analog configuration catches. ``comparator_delay`` prints no figure when a decision has the wrong sign.
     - ``comparator_delay`` at every corner. The layout and its fault are not built yet (listed in signoff/pending).
   * - 6
     - The settling budgets compared a one-sided step with the differential LSB. The MSB step is 0.49 V differential and needs 6.9 time constants to reach 0.25 LSB.
     - minor
     - Drivers must reach tau of 3.5 ns or less at cap high, with the preamp's pole.
     - ``dac_settling`` at every corner prints ``settle_error_lsb`` 28 ns after the release.
   * - 7
     - The gm/Id table was swept at VSB = 0, 27 C and one width, so it gave about 0.11 V less VGS than the pair needs at ss_cold.
     - minor
     - One table per bias context (pair at VSB 0.3 V, tail at VDS 0.2 V, ss_cold, ss_hot and ff_hot) at the drawn finger width. Headroom is read from the operating point.
     - ``comparator_delay`` prints ``pair_vgs_v`` and ``tail_vds_v`` at every corner.
   * - 8
     - The offset split left out the kit's geometry factor and the resistors' head term (1.51 mV against the 1.5 mV target).
     - minor
     - Input devices of at least 22 um2 each, and res_high_po loads at least 0.7 um wide (1.41 um is used).
     - ``offset_sigma`` at tt from 30 fixed-seed samples, and its stretch row.
   * - 9
     - The preamplifier's gain and output common mode at the resistor corners were not bounded.
     - minor
     - Load at most 30.5 kohm at ss_hot, and a pair gm/Id of at least 15.4 at ff_hot.
     - ``comparator_delay`` and ``comparator_noise`` print ``preamp_gain`` and ``output_cm_v`` at every corner.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - 10
     - No row saw incomplete settling of the large bits. With the array's time constant at twice the budget, the 256-unit step at cycle 7 still lacks 4.6 LSB, an input near the centre of code 764 lands on 768, and no later bit can correct it. None of the eight DC inputs lies near codes 256, 512 or 768, so every row would pass.
     - serious
     - @CASE10@
     - @CASE10_TEST@
   * - 11
     - Sampler bodies tied to the input couple a moving input onto the held top plates through the junctions (about 5 LSB between the first and last decisions), and forward-bias them at 100 C.
     - serious
     - The sampler's bodies sit on the rails (nfet on vss, pfet on vdd), never on the input, so nothing that moves with the input touches a held top plate through a junction.
     - ``sampler`` bench at every corner prints ``hold_drift_lsb``, the change of the held value between cycles 6 and 15 with the input still moving.

Design failures met on the way
------------------------------

@FAILURES@
