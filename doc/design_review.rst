Design review
=============

The plan was read against the specification before any design work, three times, each reading hunting one kind of failure: ordinary operation, limits and mode changes, and the budgets. Only faults with a concrete failing case were kept. Each of findings 1 to 9 was fixed in the plan before the first circuit was drawn, and no requirement was eased. A second reading of the plan raised cases 10 and 11, which were checked by simulation on the first-cut circuits, and a third reading of the first landing's measurements raised cases 12 to 19. Cases 20 to 23 came up while the model and the logic's own benches were built, and cases 24 to 33 from a fourth reading before the arrays were drawn. Cases 34 to 42 came from a fifth reading before the samplers and drivers were drawn.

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
     - ``convert`` at every corner; ``comparator_startup`` at every corner (row ``startup_error`` of the comparator's configuration) reads the preamplifier 25 ns after preamp_en at +-1 mV, referred to the input. ``residue`` at every corner (row ``residue_linearity``), and the model's residue term taken from the front end's block run.
   * - 4
     - The sampler was sized for a DC step, not for a sine near Nyquist. A 10 ns spread of the track time constant gives a third harmonic of -42 dBc at 500 kHz.
     - serious
     - The track time constant may vary by at most 0.6 ns over 0.4 to 1.4 V at every corner. The switch gets its linearity from width and low-Vt devices.
     - ``sampler`` bench at every corner (``tau_spread_ns``, row ``sampler_tau_spread``, listed in signoff/pending as unmet after three eleven-level attempts; the even part about 0.9 V is held by the sampler's own row ``sampler_tau_even``), and the model's level-dependent track time constant.
   * - 5
     - The planted layout fault could not fail any row, because the kit's mismatch has no position term and the end-point fit removes a systematic offset.
     - serious
     - The layout fault ties a finger of the input pair to the wrong drain, which LVS of the comparator's analog configuration catches. ``comparator_delay`` prints no figure when a decision has the wrong sign.
     - ``comparator_delay`` at every corner, and the comparator's own configuration, whose LVS catches the planted fault ``layout_pair_finger``.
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
     - ``comparator_delay`` and ``comparator_noise`` print ``preamp_gain`` and ``output_cm_v`` at every corner, held by the rows ``preamp_gain`` (at least 7) and ``preamp_output_cm`` (at least 1.1 V, in the comparator's configuration).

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
     - The case held for the plan, though not for the first-cut drivers: ``dac_settling`` at ss_cold (schematic, ``make check``) gives a time constant of 2.3 ns for the 256-unit step and 0.0006 LSB left at 28 ns. The project row ``msb_settling`` now holds that figure to 0.25 LSB at every corner. The ``carries`` bench converts next to codes 256, 512 and 768 on transistors at every corner, so a missing code at a major carry fails. The model subtracts the unsettled part of the last capacitor's step at each latch edge, from the front end's block run.
     - ``dac_settling`` at every corner, row ``msb_settling``. ``carries`` at every corner, rows ``carry_missing_codes`` and ``carry_error``.
   * - 11
     - Sampler bodies tied to the input couple a moving input onto the held top plates through the junctions (about 5 LSB between the first and last decisions), and forward-bias them at 100 C.
     - serious
     - The sampler's bodies sit on the rails (nfet on vss, pfet on vdd), never on the input, so nothing that moves with the input touches a held top plate through a junction.
     - ``sampler`` bench at every corner, project row ``hold_drift`` (at most 0.1 LSB), the change of the held value between cycles 6 and 15 with the input still moving.

Cases from the third reading
----------------------------

These cases came from the first landing's measurements, worked by hand before the corners and the layout were closed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - 12
     - The front end's S-shaped INL (-0.50 to +0.44 LSB at tt, -0.67 to +0.74 LSB at ff_hot) and the sampler's track time-constant spread (1.44 ns at ss_cold) together left the 56 dB SNDR row about 1 dB of margin and missed the 58 dB stretch row.
     - serious
     - The sampler's nfet now opens before its pfet, which removed most of the bow (see the note on the sampler below), and the array unit grew to 3 um with the switches and drivers scaled alike. The time-constant spread is still over its 0.6 ns row and stays listed, with its three attempts, in signoff/pending.
     - ``residue`` at every corner, row ``residue_linearity`` (at most 0.3 LSB). ``sampler`` at every corner, row ``sampler_tau_spread`` (at most 0.6 ns, listed).
   * - 13
     - A measure of the held voltage before the first decision read the preamplifier's turn-on charge (8.8 mV, 4.5 LSB at 0.944 V and tt), which goes back to the pair once the top plates return to vcm, so it showed no INL.
     - minor
     - The residue is read just before the last decision, with the preamplifier on and the array balanced at the input's ideal code.
     - The ``residue`` bench's timing.
   * - 14
     - The latch noise estimate used typed constants (5 fF, an integration gain of 5) and only the precharge kT/C.
     - minor
     - ``comparator_noise`` derives the integrating nodes' capacitance, the latch pair's noise factor and its integration gain from the simulated netlist (the extraction) at each corner, and prints no total when one is missing or not physical.
     - ``comparator_noise`` at every corner, row ``input_noise``.
   * - 15
     - Nothing guarded full scale. A sampler remedy that adds top-plate capacitance (half-size dummies add about 1.9 %) would clip the -0.5 dBFS sine at ff_hot while every DC row still passed.
     - serious
     - A row of our own holds the end-point gain error to 5 % at every corner, so that full scale 1/(1 + g) of 1 V stays above the sine's 0.944 V peak with a 3 sigma offset and 2 LSB to spare.
     - ``convert`` at every corner, row ``gain_error_limit``.
   * - 16
     - A residue read at the ideal code carries the last bit's quantization, because bit 0 switches nothing. A perfect front end read -0.86 to +0.86 LSB of end-point deviation at the convert levels.
     - serious
     - The ideal residue Vin - Vdac(D) of each level is subtracted before the end-point fit.
     - ``tests/test_residue_post.py``: an ideal quantizer at unequal levels reads zero, a known cubic in both orders, a straight line, a worst deviation of either sign, and missing or garbled files that fail.
   * - 17
     - The gm/Id sweep took the pfet's short-L points beyond its gm/Id peak from the leakage region (VGS down to 0.02 V at tt), and a query there returned nonsense with no error.
     - serious (for the table as product)
     - Each row ends at its first peak from strong inversion, and the points beyond it are stored as not reached, which a query or an inverse refuses.
     - ``tests/gmid.test`` with a sweep case whose gm/Id rises again below its peak, and ``make gmid-table-check`` on the real tables.
   * - 18
     - The input pair's 31 fingers could not be drawn as a two-row ABBA common centroid.
     - minor
     - The pair has 32 fingers of 2 um (23 um2 a device), in the schematic, the layout and the sizing script.
     - LVS of ``signoff/comparator.toml``, and ``offset_sigma`` on the extraction.
   * - 19
     - Conversions next to the major carries were missing on the transistors (the second review's first case).
     - serious
     - The ``carries`` bench brackets each transition into codes 256, 512 and 768 by 3 LSB and searches it by bisection on the whole converter.
     - ``carries`` at every corner, rows ``carry_missing_codes`` and ``carry_error``.

Cases from the model and the logic
----------------------------------

These cases came up while the model, its benches and the logic's own benches were built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - 20
     - Bit weights read with the preamplifier on carried the charge that its pair takes when the top plates are far apart. Bit 8's weight differed by 0.6 % between the sides (it moves one plate down and the other up), and the residue term that made up for it had a step of about 2 LSB near mid-scale, which the model could only spread over its levels.
     - serious
     - The weights are read with the preamplifier off, and the residue term is read at balance with it on, where every decision that matters is taken. The two sides' weights now agree within 0.05 % and the term is smooth.
     - ``agreement`` at every corner, row ``model_agreement``.
   * - 21
     - The model's testbench changed a DC level in the same time step as the hold, so a level converted right only because Icarus happened to run the model's hold first.
     - minor
     - A level moves 10 ns after the hold.
     - ``tests/test_model.py`` (levels of known code, a known offset and residue term in both signs).
   * - 22
     - The batch runner of the command benches wrote its own start-up file into the run folder, which took the place of the one signoff names. Without the kit's HSPICE compatibility, the sampler's gate-inverter nfet failed its model check (u0 at temperature negative) and the transient stopped.
     - serious (for the benches)
     - The runner leaves signoff's start-up file in place and writes one of its own only where there is none.
     - ``model`` and ``agreement`` at every corner.
   * - 23
     - The model's front end first built its own array and drivers, so an array wiring slip in the top level (a bit's capacitors on the wrong driver) would have reached the transistor benches but left the model's SNDR, and the sndr rows, untouched.
     - serious
     - The array and its drivers form one subcircuit of the top level, ``jurvane_side``, which the model's front-end run uses, and the planted fault ``fault_array_bit_driver`` wires bit 5's capacitors to bit 4's driver there.
     - ``fault_array_bit_driver`` against row ``sndr_fault_check``.

Cases from the review of the drawn arrays
-----------------------------------------

A fourth reading took the measurements of the landed converter and the plan's new section on the drawn array, and raised the cases below. Each run named is one of ``make check`` unless another command is given.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - 24
     - The offset sigma of 1.57 mV came from 30 samples, whose one-sided 95 % upper bound is 1.28 times the estimate, so the run could not exclude 2.0 mV for a block that ships untrimmed. The budget took the kit's geometry factor for the whole pair (1.07), while an extracted device is one instance a finger (1.37 for 2 x 0.36 um).
     - serious
     - The pair keeps its gate area as 12 fingers of 4 x 0.5 um a device (24 um2), whose geometry factor is 1.18 against 1.37. The StrongARM's input pair is one 4 x 0.5 um finger a side, and its cross-coupled nfets go from 2/0.15 to 2/0.5 (factor 1.29 against 1.83). ``make comparator-sizing`` prints the budget with each drawn finger's factor: 1.24 mV, of which the pair takes 1.15 mV, the latch's input pair 0.40 mV and its cross-coupled pair 0.20 mV. The stretch row was met at the first attempt, at 1.28 mV in the CI run of commit 679f9fe (one-sided 95 % upper bound 1.64 mV).
     - ``comparator_offset`` (30 samples at tt, rows ``offset_sigma`` and ``offset_sigma_stretch``), and ``make offset-200``, whose 200 samples are recorded under Offset with 200 samples below.
   * - 25
     - The sampler's track time-constant spread was measured at 0.4, 0.9 and 1.4 V only, which misses the peak of the transmission gate's resistance between 1.0 and 1.1 V (at ss_cold 198 ohm at 1.0 V against 102 ohm at 0.9 V).
     - serious
     - ``sampler`` measures the time constant at eleven levels from 0.4 to 1.4 V and prints the level of the peak. The row stays listed as out of reach with the new figure, and its three earlier attempts were measured at three levels.
     - ``sampler`` at every corner, row ``sampler_tau_spread`` (listed in signoff/pending).
   * - 26
     - The gain-error row at 5 % left 8.4 mV between full scale and the -0.5 dBFS sine's 0.944 V peak, where three times the 2.0 mV offset limit and 2 LSB need 9.9 mV.
     - moderate
     - The row is 4.8 %, under the 4.83 % that 9.9 mV allows.
     - ``convert`` at every corner, row ``gain_error_limit``.
   * - 27
     - The array's weights and the top plate's parasitics rested on estimates (72 fF of top-plate wiring, 0.8 fF a unit on each bottom plate), which is not enough for a hard block.
     - serious
     - The array is drawn (``layout/cdac.tcl``) and every converter bench simulates both sides from its extraction. The extraction puts 21.5 fF from the top plate to vss, against the 72 fF estimate, and the end-point gain error fell from 2.8 to 4.5 % to 2.1 to 3.3 % (CI run of commit 679f9fe). Part of that fall was not real: the same extraction counted about 0.44 pF a side of coupling from the 2.61 um metal-4 pads to the bottom plates that capm shields (case 38), which made the sampled capacitance read 11.02 pF and the gain error about 4 % of itself low.
     - The array's own configuration (``signoff/cdac.toml``: DRC, LVS, extraction, row ``array_dnl``), and ``convert``, ``residue``, ``carries``, ``sampler``, ``dac_settling``, ``model`` and ``agreement`` on the extraction.
   * - 28
     - More gate area in the input pair would lower the offset, but 1.5 times the area adds about 0.6 % of gain error against the 0.3 % left under the gain-error row at ff_hot.
     - serious
     - The pair keeps its gate area. The margin comes from the shape of each finger and from the latch, which sits behind the preamplifier and does not load the top plate.
     - ``comparator_offset`` and ``convert`` (row ``gain_error_limit``) at every corner.
   * - 29
     - A weight taken as a share of the array's sum halves a short or long bit's error, because the other groups take up the rest of the sum.
     - minor
     - The row holds the array's step at each carry, a bit's weight less every lower group and the dummy, which shows the error at full size.
     - ``cdac_weights``, row ``array_dnl`` (at every corner until case 39 gave it 30 mismatch samples at tt), and the planted fault ``fault_array_unit_bit`` (weights 257 and 127, 1.98 LSB).
   * - 30
     - The array's row is not one that the specification names, so it could not be locked, where its definition and limit could never be corrected.
     - minor
     - The array's locked file holds its corners only, and the row ``array_dnl`` is our own, in the array's configuration.
     - ``signoff/cdac.toml``.
   * - 31
     - The comparator benches loaded each input with the first cut's 7.2 pF, while an array side is 10.2 pF, and the decision output saw 2 fF with no wire.
     - minor
     - Each input of the comparator benches carries a 71.3 x 71.3 um MIM (10.2 pF in the kit's model), and the decision output 22 fF for about 150 um of metal 2 and the D input of a sky130_fd_sc_hd__dfxtp_1. The cycle before each 1 mV decision of ``comparator_delay`` applies 0.5 V of the other sign. The model's comparator decks take the same loads.
     - ``comparator_offset``, ``comparator_delay`` and ``comparator_noise`` at every corner.
   * - 32
     - The residue was read with the drivers at each level's ideal code, which ignores the 3.5 % gain error, so the plates sat up to 31 mV (16 LSB) off balance at +-0.95 V and the model's residue term moved by 0.37 LSB once they were balanced.
     - moderate
     - Both benches pick each level's code from a first pass. ``residue`` reads every level's plates once held, before the preamplifier starts, and at the ideal code, fits the array's scale against the ideal DAC, and runs a second transient with each level at the ideal code of its held difference over that scale. The model's front end stops 25 ns after each hold and picks the code by a successive approximation over the weights measured earlier in the same run. The DAC's levels lie 2 LSB apart, so 1 LSB from balance is the best that any code reaches. In the CI run of commit 679f9fe the plates sat 0.90 to 1.05 LSB from balance in ``residue`` (ss_hot worst) and 0.80 to 0.96 LSB in the model's front end, on the extracted arrays. The agreement row read 0 LSB at every corner in the same run, against 1, 1, 0 and 1 LSB before.
     - ``residue`` at every corner (row ``residue_linearity``), and ``agreement`` at every corner (row ``model_agreement``).
   * - 33
     - ``make`` with no target built only the sampler's netlist, because the first rule of the included files became the default goal.
     - minor
     - The Makefile names ``all`` as its default goal.
     - ``.ci/run`` builds with ``make check``, and ``make`` on a clean clone builds every target of ``make all``.

Cases from the review of the drawn front end
--------------------------------------------

A fifth reading took the measurements of the converter with drawn arrays, a DC sweep of the sampler with other bodies and widths, lone-unit extractions of the array and sensitivities of the extracted comparator, and raised the cases below. Cases 35 and 36 are the plan's own review findings on the wells and the pfet's width, entered with the plan's fixes. Each run named is one of ``make check`` unless another command is given.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - 34
     - The out-of-reach claim for the track time-constant spread rested on three attempts measured at 0.4, 0.9 and 1.4 V only, and static body bias was never tried. A DC sweep at ss_cold gave 2.09 ns with the nfet's p-well on vrefn against 2.54 ns as landed.
     - serious
     - Three attempts were measured at all eleven levels and four corners (Sampler redesign for the track time constant, below): the nfet in a deep n-well on vdd with its p-well on vrefn, then the nfet widened to 120 and 170 um. The first took the worst one-sided spread from 2.54 to 2.19 ns and is kept. The peak near 1.1 V belongs to the pfet, which cases 35 and 36 forbid to widen or to move onto another well, so the row stays unmet and printed, with its three records (``out_of_reach``). The even part about 0.9 V, which sets the time constant's share of the third harmonic, is held by the sampler's own row.
     - ``sampler`` at every corner (row ``sampler_tau_spread``, listed in signoff/pending), the sampler's own row ``sampler_tau_even`` on its extraction (``signoff/sampler.toml``), and Sampler redesign for the track time constant below.
   * - 35
     - With the pfet's n-well on vrefp, the off pfet's gate sits only vdd - 1.4 V above a plate held at 1.4 V with no body effect left. It leaked 0.51 one-sided LSB over the hold at ff_hot and 3.7 LSB at ff, 1.71 V and 100 C, and with vrefp absent at power-up the p+/n-well junction took 1.6 to 1.9 mA from an input at 1.4 V.
     - serious
     - The pfet's n-well stays on vdd. Only the nfet moves, into a deep n-well on vdd with its p-well on vrefn, whose junction stays reverse biased over 0.4 to 1.4 V and at power-up with the references at 0 V.
     - ``sampler`` at every corner (row ``hold_drift``), and the power-up case ``power_up`` of ``make crossings`` (signoff/crossings/crossings.toml).
   * - 36
     - A pfet four times as wide (224 um) took the sampler's share of the gain error at ff_hot from 1.98 to 5.87 % (0.53 LSB of bow), and dummy halves, whose channels conduct during the hold, to 6.69 %.
     - serious
     - No wider pfet and no dummies. The nfet's p-well on vrefn alone kept the share at 2.04 % with a bow of 0.07 LSB.
     - ``convert`` (row ``gain_error_limit``) and ``residue`` (row ``residue_linearity``) at every corner.
   * - 37
     - The one-sided spread over the eleven levels overstates the even part of the time constant about 0.9 V, the only part of it that makes a third harmonic in the differential converter. At ss_cold the plan's rule on 2.54 ns predicts -54.3 dBc, where the transistors gave -63.3 dBc.
     - minor
     - The row is kept as it is, because it bounds the even part from above. ``sampler`` also prints the even part's spread (``tau_even_spread_ns``) and the third harmonic that it predicts at 484 kHz for a -0.5 dBFS sine (``tau_hd3_dbc``), and the sampler's own configuration holds the even part to 0.6 ns.
     - ``sampler`` at every corner (stretch rows ``sampler_tau_even`` and ``sampler_hd3``), ``sampler_tau`` in ``signoff/sampler.toml``.
   * - 38
     - Magic does not see that capm shields metal 4 from the metal 3 bottom plate under it. With a 2.61 um metal 4 pad on every unit the extraction put 319 fF between the top plate and bot8's 256 units (1.25 fF a unit), about 0.44 pF a side that the silicon does not have, so the input capacitance read 11.02 pF, the gain error about 4 % of itself low and the time-constant spread about 4 % high.
     - moderate
     - Each unit is contacted by one via3 under a metal 4 strap of 0.33 um, the narrowest that the via3 enclosure allows. The array extraction then gives 165 fF to bot8 (0.645 fF a unit), and a lone unit with one row pitch of strap 0.50 fF, of which 0.45 fF lies over capm. README states these as an over-estimate of up to about 0.23 pF a side.
     - ``signoff run signoff/cdac.toml`` (extraction) and ``make cdac-unit-coupling`` on commit 293f55c.
   * - 39
     - The array row ran with no mismatch and its 0.5 LSB limit was 30 times its reading, so it would have passed the -0.26 LSB lane defect of the middle columns. Six seeds at tt had given 0.015 to 0.055 LSB.
     - moderate
     - ``array_dnl`` is held to 0.1 LSB in every one of 30 fixed-seed mismatch samples at tt. Its worst sample read 0.098 LSB (sample 9) and the planted unit fault 1.88 to 1.99 LSB in every sample.
     - ``cdac_weights`` in ``signoff/cdac.toml`` (row ``array_dnl``, fault ``fault_array_unit_bit``).
   * - 40
     - ``startup_error_mv`` was read 25 ns after preamp_en with -0.5 V at the input, so it showed the preamplifier's recovery from saturation (2.64 mV at ss_hot) and said nothing of the first decision, which is taken near balance.
     - minor
     - ``comparator_startup`` enables the preamplifier from its off state with the conversion's timing at +1 mV and -1 mV and refers the output's distance from its settled value 25 ns later to the input. It is held to a quarter LSB (488 uV), because only the first decision sees it and no later bit corrects it.
     - ``comparator_startup`` at every corner on the extraction, row ``startup_error`` in ``signoff/comparator.toml``.
   * - 41
     - latch_n coupled 0.432 fF to set and latch_p 0.347 fF, a systematic 0.147 mV at 1.76 mV per fF. The drawn load of six stripes with their heads was 32.0 kohm at ss_hot, over the plan's 30.5 kohm bound, while the schematic's single resistor gave 30.45 kohm, and the output common mode at ss_hot (1.107 V) had no row. The inp gate track ran 1 um from the pre_n bus (3.6 fF, inn to pre_p 3.7 fF), which the preamplifier's gain multiplies about 11 times.
     - minor
     - The latch nodes cross on tracks 3 and 5 about the clock on track 4, with set and reset on the outer tracks, and latch_p's crossing runs 0.5 um past its drain to even out the clock's coupling. The schematic holds the six stripes of 17.56 um in series as drawn (30.49 kohm at ss_hot), and the row ``preamp_output_cm`` holds the common mode to 1.1 V at every corner. A vss track on metal 2 between each near gate track and its output bus, and the inputs' metal 3 2 um outside the outputs, bring the gate couplings to 2.41 and 2.44 fF. The systematic offset with mismatch off fell from 0.148 to 0.006 mV.
     - ``comparator_delay`` and ``comparator_noise`` at every corner, rows ``preamp_gain``, ``preamp_output_cm`` and ``decision_time``; LVS of ``signoff/comparator.toml``.
   * - 42
     - The samplers and drivers were schematics with estimated wire loads in a hard block.
     - serious
     - Both are drawn in Magic Tcl (``layout/sampler.tcl`` and ``layout/dac_drivers.tcl``), each with its own analog configuration and one row of its own, and every converter bench simulates their extractions. The drivers of one side are one cell, ``dac_drivers``, in place of the parameterised driver, because each bit's widths differ.
     - ``signoff/sampler.toml`` (row ``sampler_tau_even``) and ``signoff/dac_drivers.toml`` (row ``driver_settling``): DRC, LVS and extraction; ``convert``, ``residue``, ``carries``, ``sampler``, ``dac_settling``, ``model`` and ``agreement`` on the extractions.

Offset with 200 samples
-----------------------

``make offset-200`` runs ``comparator_offset`` at tt on the extracted comparator with 200 fixed seeds (``signoff sim signoff/jurvane.toml comparator_offset --corner tt --samples 200 -j 2 --out build/offset_200``) and then ``tools/sigma_bounds.py`` on its runs. It is not part of ``make check``, because it takes about 14 minutes on 2 cores and 26 minutes on one, about 7.6 s a sample at reltol=1e-5 and a 200 ps largest step. Its last run, ``make offset-200 OFFSET_JOBS=1`` on commit 2268fef, gave:

.. list-table::
   :header-rows: 1

   * - Samples
     - Sigma
     - Mean
     - 95 % bounds of the sigma
   * - 200
     - 1.353 mV
     - 0.040 mV
     - 1.232 to 1.500 mV (two-sided, 199 degrees of freedom)
   * - 30 (the row's run, ``signoff sim signoff/jurvane.toml comparator_offset --corner tt``, same commit)
     - 1.678 mV
     - -0.083 mV
     - 1.337 to 2.256 mV (two-sided), 2.148 mV one-sided upper

The 200-sample upper bound stays under the 2.0 mV row and reaches the 1.5 mV stretch row. The 30-sample sigma meets the row and misses the stretch row, and its one-sided upper bound is over 2.0 mV.

Both figures are higher than before the redraw of the latch tracks, the gate tracks and the load (1.250 mV from 200 samples and 1.285 mV from 30 on commit 3153002), because the samples are other circuits now. Magic writes the redrawn comparator's devices in another order, and ngspice draws the mismatch in device order, so every seed gives each device another value. With the new extraction's devices put back in the old order, the first 30 seeds gave 1.304 mV against 1.286 mV on the old layout, both at reltol=1e-5. Each sample moved by 0.08 to 0.25 mV, and by -0.15 mV on average, which is the change of the offset with mismatch off (0.148 mV on the old extraction, 0.006 mV on the new one).

Crossings of the ranges
-----------------------

The four corners of ``make check`` tie the passives to the transistors (high at the slow corners, low at the fast one) and the supply to the process. ``make crossings`` runs the shortest bench of each block once at four more corners, defined in ``signoff/crossings/crossings.toml``, which CI does not run:

.. list-table::
   :header-rows: 1
   :widths: 20 14 10 10 46

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Why
   * - ss_cold_rc_low
     - slow
     - 1.71 V
     - 0 C
     - slow and cold at low supply, with the passives crossed against the transistors
   * - ff_hot_low_supply
     - fast
     - 1.71 V
     - 100 C
     - the most leakage on the held plates with the least gate drive on the switches
   * - ss_hot_rc_low
     - slow
     - 1.71 V
     - 100 C
     - the least preamplifier gain (slow pair, low load resistors, hot) with the weakest switches
   * - ff_cold_rc_high
     - fast
     - 1.89 V
     - 0 C
     - the largest loads and array with the highest supply, which gives the highest gain and the longest array time constant

``make crossings`` on commit 4110423 (schematic sampler, drivers and array, extracted comparator) printed:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure (limit)
     - ss_cold_rc_low
     - ff_hot_low_supply
     - ss_hot_rc_low
     - ff_cold_rc_high
   * - decision time, ns (at most 10)
     - 1.09
     - 0.81
     - 1.12
     - 0.66
   * - preamplifier gain (at least 7)
     - 8.96
     - 8.02
     - 7.78
     - 11.69
   * - preamplifier output common mode, V
     - 1.29
     - 1.24
     - 1.26
     - 1.31
   * - 256-unit step left at 28 ns, LSB (at most 0.25)
     - 0.00005
     - 0
     - 0
     - 0
   * - held top plate drift, LSB (at most 0.1)
     - 0.002
     - 0.027
     - 0.004
     - 0.001
   * - residue deviation, LSB (at most 0.3)
     - 0.08
     - 0.14
     - 0.25
     - 0.20
   * - residue gain, %
     - 3.75
     - 4.19
     - 3.97
     - 2.95
   * - track time-constant spread, ns (at most 0.6, listed)
     - 0.88
     - 0.81
     - 0.98
     - 1.01

Every block works at every crossing, and every row met at the four corners of ``make check`` is met here too. The preamplifier gain comes closest to its row at ss_hot_rc_low (7.78 against 7). The time-constant spread misses as it does at the corners of ``make check``.

``make crossings`` also runs ``power_up`` (``benches/power_up.sp``), because the references come from outside and can be absent while vdd is up. The deck holds one input at 1.4 V and the other at 0.4 V through 200 ohm, keeps vdd present and the references at 0 V for 3 us, and then ramps them to their values over 1 us. Both samplers track, hold, track and hold again, with every bottom plate on vcm. Once the plates have settled they pass no direct current, so whatever an input still supplies is what could reach a reference through a junction. The row ``power_up_input`` of the crossings configuration holds the largest such input current, over four settled windows, to 1 nA, the leakage that the hold budget allows. ``signoff sim signoff/crossings/crossings.toml power_up --corner ss_cold_rc_low,ff_hot_low_supply,ss_hot_rc_low,ff_cold_rc_high -j 1`` on commit 7f86e88 (drawn 85 um sampler, extracted array) gave 0.043, 0.143, 0.143 and 0.040 nA, and the reference currents stayed under 0.3 nA in every window. The same command on commit 8ad8136, with the feedthrough replica and each sampler's ``opposite`` port on the other input, gave 0.043, 0.143, 0.143 and 0.040 nA again. With the pfet's well on vrefp the same case drew 1.6 to 1.9 mA in the plan's review.

Sampler redesign for the track time constant
--------------------------------------------

The converter's row ``sampler_tau_spread`` holds the one-sided spread of the sampler's track time constant over the eleven levels from 0.4 to 1.4 V to 0.6 ns. Of the time constant, only the even part about 0.9 V, (tau(0.9 + x) + tau(0.9 - x)) / 2, makes a third harmonic in the differential converter. So ``sampler`` now also prints the spread of that even part for x = 0 to 0.5 V (``tau_even_spread_ns``) and the third harmonic it predicts for a -0.5 dBFS sine at 484 kHz (``tau_hd3_dbc``). ``benches/sampler_tau_post.py`` projects the differential error -omega tau_even(A sin t) cos t onto the third harmonic, with tau interpolated linearly between the eleven levels. For an even part that grows as x squared this gives omega d_tau / 4, and ``tests/test_sampler_tau_post.py`` checks that answer, that the odd part is ignored, and that broken input fails.

The sampler's own configuration (``signoff/sampler.toml``) holds the even part to 0.6 ns at every corner on the drawn sampler, into a kit MIM of one array side's size (row ``sampler_tau_even``, bench ``sampler_tau``). The MIM is 73.4 x 73.4 um, 10.82 pF at tt. That is the extracted array's total top-plate capacitance with every bottom plate held, read as the known charge over the floating top plate's step in a run of the ``cdac_weights`` deck at tt (the bench prints only its 21.5 fF parasitic part).

Three attempts were made, each measured at all eleven levels and four corners with ``signoff sim signoff/jurvane.toml sampler --corner C -j 1`` on the schematic sampler and the extracted array, comparator and arrays of the converter benches. Before them, the CI run of commit 679f9fe gave 2.54 ns at ss_cold (peak at 1.0 V) and 0.87 to 2.10 ns at the other corners.

Attempt 1 put the nfet in a deep n-well on vdd with its p-well on a new port, ``pwell``, tied to vrefn at every instance. The pfet's well stays on vdd. Attempt 2 widened the nfet from 85 to 120 um (24 fingers of 5 um) and its gate buffer from 6/3 to 8/4 um, so that gate_n keeps its edge. Attempt 3 widened the nfet to 170 um (34 fingers) with a 12/6 um buffer. Attempt 1 ran on commit 0775703 with the schematic's estimated wire loads (3, 2 and 5 fF), attempts 2 and 3 on the same cell without them. Its even part and third harmonic at tt, ss_cold and ss_hot were computed by the post script from the eleven time constants that the bench printed, because it ran before the post script was wired in.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10

   * - Figure (limit)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Attempt 1: one-sided spread, ns (at most 0.6), and its peak
     - 1.30 at 1.2 V
     - 2.19 at 1.1 V
     - 2.00 at 1.1 V
     - 0.86 at 1.4 V
   * - Attempt 1: even-part spread, ns
     - 0.43
     - 0.60
     - 0.41
     - 0.32
   * - Attempt 1: predicted third harmonic, dBc
     - -69.1
     - -68.0
     - -92.6
     - -70.4
   * - Attempt 1: held plate drift, LSB (at most 0.1)
     - 0.003
     - 0.001
     - 0.004
     - 0.007
   * - Attempt 1: residue deviation, LSB (at most 0.3)
     - 0.247
     - 0.119
     - 0.201
     - 0.124
   * - Attempt 1: convert gain error, % (at most 4.8)
     - 2.67
     - 2.15
     - 2.28
     - 3.40
   * - Attempt 1: convert DC error, LSB
     - 0.35
     - 0.11
     - 0.34
     - 0.29
   * - Attempt 2: one-sided spread, ns, and its peak
     - 1.30 at 1.2 V
     - 2.22 at 1.1 V
     - 1.97 at 1.1 V
     - 0.88 at 1.4 V
   * - Attempt 2: even-part spread, ns
     - 0.49
     - 0.50
     - 0.52
     - 0.35
   * - Attempt 2: predicted third harmonic, dBc
     - -67.2
     - -73.5
     - -73.8
     - -70.2
   * - Attempt 2: held plate drift, LSB
     - 0.005
     - 0.004
     - 0.006
     - 0.009
   * - Attempt 3: one-sided spread, ns, and its peak
     - 1.29 at 1.2 V
     - 2.23 at 1.1 V
     - 1.95 at 1.2 V
     - 0.88 at 1.4 V
   * - Attempt 3: even-part spread, ns
     - 0.52
     - 0.65
     - 0.60
     - 0.38
   * - Attempt 3: predicted third harmonic, dBc
     - -65.9
     - -88.7
     - -68.7
     - -70.4
   * - Attempt 3: held plate drift, LSB
     - 0.010
     - 0.004
     - 0.009
     - 0.015

The deep n-well took 0.35 ns off the worst one-sided spread and moved its peak from 1.0 to 1.1 V, where the pfet carries most of the current. A wider nfet does not reach that peak: at 1.1 V and 1.71 V its gate has about 0.6 V left over a source 0.7 V above its well, and 120 or 170 um moved the worst spread by less than 0.05 ns. The one-sided row stays unmet within the plan's limits, because the pfet can be neither wider nor on another well. The even part is another matter. Attempt 2 lowers its worst corner from 0.60 ns (ss_cold) to 0.52 ns (ss_hot). At ss_cold the nfet still conducts at 1.0 V, so 120 um took the time constant there from 4.93 to 4.72 ns, and the even part's peak at x = 0.1 V came down with it. At 170 um the time constant at 0.9 V fell as well (3.64, 3.40 and 3.22 ns for the three widths), to below the even part's value at x = 0.5 V, and the spread from the centre to the peak at x = 0.2 V, which the pfet sets, grew to 0.65 ns.

Attempt 2 was then drawn as well, and on its extraction ``residue`` read 0.377 LSB at tt against the 0.3 LSB row, where the drawn attempt 1 reads 0.287 LSB (0.12 to 0.18 LSB at ss_cold and ff_hot for both). Its gain error in ``convert`` was 3.19 % at tt and 4.01 % at ff_hot. The wider switch couples more of the input onto the held plate (13.5 fF from in to out against 10.6 fF, see below), and the residue bench changes its input while the array holds. So attempt 1, the 85 um nfet in its deep n-well, is kept. Its even part misses the sampler's own row at ss_cold by 0.014 ns and is listed in signoff/pending.

The drawn sampler (``layout/sampler.tcl``, ``doc/sampler_layout.png``) measures 24.1 by 20.2 um (487 um2). The nfet's 17 fingers sit in the isolated p-well in the middle of the deep n-well, with a p-well tap strip on each side joined to the ``pwell`` port on m2, and an n-well ring on vdd laps the deep well's edge. The pfet stands beside it in an n-well joined to the ring, and the four gate inverters form a row underneath, closed by a substrate tie on vss that also runs round the deep well and the pfet. With the drawn sampler in every converter bench (commit 93d420f, 85 um nfet, extracted arrays and comparator) the figures are:

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10

   * - Figure (limit)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - one-sided spread, ns (at most 0.6, listed), and its peak
     - 1.23 at 1.2 V
     - 2.18 at 1.0 V
     - 1.95 at 1.1 V
     - 0.80 at 1.4 V
   * - even-part spread in ``sampler``, ns
     - 0.40
     - 0.65
     - 0.39
     - 0.29
   * - predicted third harmonic, dBc
     - -70.3
     - -66.8
     - -89.1
     - -71.1
   * - sampler's own row ``sampler_tau_even`` into the MIM, ns (at most 0.6)
     - 0.40
     - 0.61 (listed)
     - 0.37
     - 0.31
   * - held plate drift, LSB (at most 0.1, missed before the replica below)
     - 0.74
     - 0.63
     - 0.63
     - 0.87
   * - residue deviation, LSB (at most 0.3)
     - 0.287
     - 0.129
     - 0.248
     - 0.082
   * - convert gain error, % (at most 4.8)
     - 2.80
     - 2.25
     - 2.36
     - 3.51
   * - convert DC error, LSB (at most 1 at tt, 2)
     - 0.48
     - 0.05
     - 0.34
     - 0.20
   * - 256-unit step left at 28 ns, LSB (at most 0.25)
     - 0.0001
     - 0.006
     - 0.001
     - 0.0001

The held plate now drifts by 0.63 to 0.87 LSB against 0.1 LSB, because the drawn switch couples its input to its output by 10.6 fF (see the design failures below). Every switch finger has a source and a drain strip side by side, so the coupling grows with the switch's width and can't be drawn away inside the cell. It is now cancelled from the other side's input by a replica of the coupling inside the cell (see the design failures below). The ``convert`` DC error at tt rose from 0.35 to 0.48 LSB with the drawn sampler, within its 1 LSB row.

Design failures met on the way
------------------------------

Each note gives what failed, why, and what was changed. The runs named are schematic simulations at tt unless another corner is given.

Comparator memory
   With the set-reset latch's NAND inputs on the StrongARM nodes, a +1 mV input after -100 mV came out negative in ``comparator_delay``. The NAND whose output was about to switch loaded its latch node through its Miller capacitance, and which NAND that was depended on the previous decision. An inverter pair now buffers each latch node, so both nodes see the same load whatever the latch holds. The bench then gave 0.53 ns at tt.

Time step too small at the latch clock edges
   At ss_hot the trapezoidal method stopped with "timestep too small" at a falling latch clock edge. The benches use Gear integration, which ran at every corner.

Sampler charge injection bows the transfer curve
   The first sampler used a 200 um pfet_01v8_lvt, sized for a track time constant spread under 0.6 ns at ss_cold. ``convert`` at tt gave 2.07 LSB of DC error, an S-shaped bow, and the pfet was cut to 50 um, which left 0.50 LSB in ``convert`` and a spread of 1.44 ns at ss_cold. The ``residue`` bench then put the bow at 0.55 LSB at tt and 0.83 LSB at ff_hot, against its 0.3 LSB row. Runs of the residue bench at tt with the sampler changed one item at a time located the cause. With an ideal switch in its place the bow fell to 0.05 LSB, so the sampler made all of it. Removing the switches' junctions changed nothing, and neither did slower gate edges (0.60 LSB), half-size dummies clocked in antiphase (0.63 LSB) or the same dummies with the nfet's dummy clocked after the nfet opened (0.55 LSB). The pfet opened one inverter delay before the nfet, and its channel charge then ran back to the input through the nfet by an amount that depended on how well the nfet conducted at that input. With the pfet's gate taken through two more inverters, so that the nfet opens first, the same sampler read 0.35 LSB at tt and 0.22 LSB at ff_hot. The pfet's gate area sets most of what is left, so the pfet went to 40 um and the nfet to 60 um, and with the array unit at 3 um both scaled to 56 and 85 um.

Track time-constant spread out of reach
   The spread of the sampler's track time constant over 0.4 to 1.4 V is held to 0.6 ns at every corner, and it is worst at the slow corners, where at 1.71 V and an input of 0.9 V both switches sit near threshold. Three attempts were recorded, each from the ``sampler`` bench's time-constant part at ss_cold (schematic, 2.5 um unit). A 200 um pfet_01v8_lvt with the nfet opening first gave 0.57 ns, but a residue bow of 2.2 LSB at tt and a gain error of 9.3 % at ff_hot in the ``residue`` bench. A pfet_01v8 at L 0.15 in place of the LVT device (50 um, and 200 um with an 80 um nfet) bowed the residue by only 0.08 LSB, but it barely conducts at 0.9 V and 1.71 V, so the spread grew to 2.6 ns and 1.29 ns, the latter with a gain error of 5.0 % at tt. A wider nfet (40 um LVT pfet with an 80 um nfet) gave 1.30 ns with 0.23 LSB of bow and 4.7 % of gain error at ff_hot. The spread, the bow and the gain error pull against each other through the switches' size. The landed sampler (56 um LVT pfet, 85 um nfet, 3 um unit) spread by 0.82 to 1.36 ns over the four corners, ss_hot worst. All of these figures, the three attempts included, were measured at 0.4, 0.9 and 1.4 V only, which misses the peak of the switches' resistance. The bench now measures at every 0.1 V from 0.4 to 1.4 V, and in the CI run of commit 679f9fe the same sampler on the extracted array spread by 0.87 to 2.54 ns, worst at ss_cold with its peak at 1.0 V (2.10 ns at ss_hot, peak at 1.1 V). The row stays listed with that figure, and the sampler's redesign is left to the step that draws it.

Time constants from a cut deck
   Early sampler variants were run from a copy of the signed-off deck with its second transient cut off, to save time. That also cut the corner's parameter lines, which sign-off places after ``.endc``, so those runs were at 1.8 V and not 1.71 V, and the spread at ss_cold read 0.93 ns where the whole deck gave 1.44 ns. Copies now keep everything after ``.endc``.

KLU with dummy switches
   With the dummy switches, whose source and drain share the top plate, the residue deck under KLU ran for more than 15 minutes without finishing 11 us. The default solver took 90 s. The dummies were dropped, so the deck keeps KLU.

Noise bench on the extraction
   The hold inductors of ``comparator_noise`` were 1 MH, and on the extracted comparator the gain transient stopped at tt and ss_cold with "timestep too small" at its first step. At 1 kH they still hold the nodes in the operating point and are open at 5 GHz, and every corner runs.

Convert bench run time
   The first ``convert`` run took 30 minutes at tt, because its 0.1 ns print step also capped ngspice's largest time step at 0.1 ns. A 5 ns largest step moved no settled top-plate voltage by more than 4 uV over one conversion. With that step and the KLU solver, the bench takes 520 to 590 s of analysis time a corner in ``make check``. With the 3 um array it took 803 to 954 s a corner, with eight simulations sharing the machine.

d_cosim output width
   The d_cosim shim reads each output bit with a 32-bit shift, so bits above 31 of the output vector were lost. The wrapper now carries 32 bits and up_p is made in SPICE from up_n through an inverting bridge, which also keeps the pair free of skew.

d_cosim library name and start-up state
   ``vlnggen`` names its library after the first ``.v`` argument and exits 0 when Verilator fails, so the build links the wrapper as a ``.v`` file and checks the result and its port map. Verilator starts every register at zero and sees no reset edge, so every register of the logic resets to zero, which puts the outputs in the reset state from the first time step.

d_cosim library not found
   A hand run of ``convert`` with ``$ROOT`` left unexpanded in the logic's subcircuit loaded no library, and the logic's outputs sat at zero for the whole run. ngspice reports this only as a message. Under sign-off the path is expanded, and a message of that kind voids the run.

Driver widths as subcircuit parameters
   xschem writes no parameters on the ``.subckt`` line of the top cell, and parameter names such as ``wp`` clashed with names inside the kit's models. The driver is netlisted through a wrapper that places its symbol, and its parameters are named ``wrefp``, ``wrefn``, ``wcmp`` and ``wcmn``.

Comparator headroom
   The headroom target (pair VGS plus tail VDS,sat at most 0.75 V at ss_cold) is missed on the tables, at 0.782 V. The operating point at ss_cold shows the pair's VGS at 0.68 V and the tail's VDS at 0.215 V, so the tail keeps about 0.13 V above its VDS,sat. The tail also carries about 36 uA rather than 40 uA, because its VDS is lower than the diode's. The gain still exceeds 7.6 at every corner.

gm/Id table points from below the pfet's peak
   The sweep took each gm/Id value at the highest VGS that reached it. The pfet_01v8's gm/Id peaks (about 15 at \|VGS\| 0.6 V for L = 0.15 at tt), dips, and rises again towards VGS 0, so values above the peak were taken from that side. The tt table held gm/Id 16 to 23 at \|VGS\| down to 0.02 V and id_w down to 3e-11 A/um, and the ff_hot table had such a point at gm/Id 12. Because the current still fell with gm/Id, the tables loaded and queries there returned values without an error. Each row now ends at its first peak coming down from strong inversion, and the points beyond it are written as not reached (``-``). A query or inverse that needs one of them fails like a query off the grid, and ``make test`` checks every stored point against the sweep data. The pfet rows now end at gm/Id 15 to 18 at tt, pair, tail and ss_cold, because long devices show a shoulder near gm/Id 17 that also counts as a peak, and at 11 to 12 for L = 0.15 and 0.18 at the hot corners. No nfet value and no comparator size changed.

Latch noise estimate
   The latch term of ``comparator_noise`` used a typed 5 fF and a typed integration gain of 5, and it counted only the precharge kT/C, which gave 0.037 mV at ff_hot. Measured on the schematic comparator, before the layout (``signoff sim`` of ``comparator_noise`` at the four corners), each integrating node (``mid_n``, ``mid_p``) held 3.4 to 4.1 fF at the start of evaluation, the StrongARM pair started at a gm/Id near 3.2 (tt) with a thermal noise factor of 1.8 in the kit's model, and the gain from the pair's gates to the integrating nodes was 4.0 to 6.0. The pair's drain noise integrated over the short window is the larger part, so the latch term became 0.13 to 0.29 mV and input noise 0.367 mV at ff_hot against the 0.4 mV row. The bench now derives the capacitance, the noise factor and the gain at every corner, and prints no total when one of them is missing or not physical. On the extracted comparator (the run named in the README's results) the nodes hold 8.8 to 9.5 fF, the gain is 2.6 to 4.5, the latch term 0.08 to 0.19 mV and input noise 0.25 mV at ff_hot.

Carries bench stopped at every time point
   The carries bench stops its transient after each code with ``stop when time > T``. In a first trial on an RC circuit, that condition stayed true after the first stop, so every ``resume`` ran exactly one more time point and stopped again. The script now deletes the condition and sets the next one before each ``resume``, and it refuses a code read more than 10 ns after its stop time.

Latch decided the wrong way on the first extraction
   The first layout put the latch beside the preamplifier, where the clock and latch_n ran on neighbouring m3 tracks for longer than the clock and latch_p. The extraction gave 1.27 fF from the clock to latch_n and 0.94 fF to latch_p, and ``comparator_delay`` at tt on the extracted comparator decided +1 mV after -100 mV as a 0. With that one capacitor set to 0.94 fF by hand in the extracted netlist, the same run decided correctly in 0.83 ns. The latch now sits above the resistors and is mirrored about the preamplifier's axis with everything that touches its nodes, and the clock comes down the axis on m4. The two capacitors are now 0.45 and 0.46 fF, and the extracted comparator decides in 0.84 ns at tt and 1.18 ns at ss_hot.

Pair dummies kept as devices in LVS
   The dummy finger at each end of a pair row shares its diffusion with the row's outer drain. With its gate on vss it stayed a device in LVS, because only a device whose gate, drain and source share one net is dropped as a dummy. The dummy's gate is now tied to its own drain strip, so it carries no current and adds no gate charge.

Finger width of the latch's input pair
   M11 and M12 were first drawn as two fingers of 4 um, because the generator takes the width of one finger while the schematic's W is the total. LVS reported W=8 against W=4, and they are now two fingers of 2 um.

Well notches at the logic row
   The generator draws each pfet with its own n-well, which reaches 0.5 um past the gate contacts, and Magic's full rules found 18 n-well notches against the row's well. The row's well now starts 0.55 um below the pfet diffusion.

Reset during a latch pulse
   With latch_clk taken from the clock gate, ``tests/sar_logic_tb.sv`` failed one check: a reset asserted 7 ns into a latch pulse still found latch_clk high 1 ns later. The gate's latch holds its enable while clk is high, so the pulse now runs to the falling edge, where the AND of clk and the enable register had cut it at once. A whole pulse does the comparator no harm and no decision is taken in reset, so the testbench lets that one pulse finish and still checks that latch_clk stays low from the next edge on.

Logic power over its budget
   The first flow run estimated the logic at 56 uW at the slow corner and 79 uW at the fast one, against 50 uW budgeted at tt, and more than half of it was the clock tree, which CTS had built from clkbuf_16. With clkbuf_2 to clkbuf_8 the estimate fell to 46.6 and 65.7 uW with no loss of slack, and an OpenSTA session on the routed netlist with the tt Liberty and no parasitics gave 54 uW. That is still 4 uW over the budget with OpenSTA's default activity, while the transistors' 75 uW and the logic together stay well inside the converter's 300 uW.

Small decisions of the model's comparator run
   The model's comparator run (``benches/model_comparator.py``) first took its latch time constant from decisions 1 mV and 20 uV beyond the offset, each right after 100 mV of the other sign. At ss_hot the +20 uV decision came out as a 0, at reltol=1e-5 and again at 1e-6 with a 100 ps step, while the same decision after -1 mV came out right. The preamplifier has not quite recovered from the large input one cycle later, which leaves 20 to 50 uV at the input at ss_hot. The small overdrive is now 100 uV. At ss_cold the time constant from 1 mV and 100 uV (80 ps) is still above the one that 1 mV and 100 mV give (49 ps), so the model's figure there errs on the slow side.

Time step of the small decisions
   With ngspice's default reltol, a decision 20 uV beyond the offset at tt moved by up to 100 ps between a largest step of 10 ps and one of 200 ps, and the offset search moved by one 10 uV step. The decisions deck runs at reltol=1e-5 with a 200 ps largest step, which agreed with a 100 ps step within 1 ps and with reltol=1e-6 within 9 ps on the 20 uV decisions, in 14 s at tt where a 20 ps step at the default took 49 s.

Weights read with the preamplifier on
   The first front-end run for the model released the capacitors one a cycle with the preamplifier on. Bit 8 moved top_p by 247.97 units and top_n by 249.41 (of 512), and the residue term came out as -2.93, -2.65, -0.67, -0.13, 0.53, 2.46 and 2.93 LSB over the seven levels at tt. The pair takes charge in proportion to how far apart the plates are, and that charge goes back at balance. With the preamplifier off during the weights, both sides read 250.35 and 250.43 units and the term is a smooth line of -5.69 to +5.79 LSB, which holds the share of the pair's gate at balance.

Start-up file of the command benches
   Under signoff the kit needs ngspice's HSPICE compatibility, which signoff sets in the start-up file it names in SPICE_USERINIT_DIR. The runner's own .spiceinit in the run folder replaced it, and the sampler's gate-inverter nfet (sky130_fd_pr__nfet_01v8, W 6 um in 3 fingers) failed its model check with u0 negative, which stopped the transient. The runner now writes no start-up file where signoff has named one.

Icarus limits in the model
   Icarus 13 took no string as a case expression, no ref argument and no unpacked array argument of a function, and refused an associative array keyed by string. The model keeps its tables in fixed two-dimensional arrays indexed by constants and compares parameter names with if and else.

Segmentation fault in vvp
   vvp 13 crashed in the logic bench on an automatic function whose locals were set from function calls in their declarations and which returned from inside a case. The locals are now declared first and assigned after.

Widening before inversion
   The logic bench first reported 2217 false failures on hold_cm, because ``10'(~released)`` widens the 9-bit vector before it inverts it and so sets bit 9. The expression is now ``{1'b0, ~released}``.

Bottom lanes in the array's middle columns
   The two middle columns of the array hold bits 5 to 0 and the dummy, six nets each. With a met2 lane for each net running the height of the column, every lane picked up about the same coupling to the top plate in the gaps between units, whatever its bit's unit count, and ``cdac_weights`` put the carry into bit 5 at -0.26 LSB. Each unit there now has a met2 tile of its own, which drops to a met1 lane underneath, so every unit of every bit sees the same wiring. That extraction gave each unit about 1.25 fF between its plates, and most of it was the false coupling through capm that case 38 removed. The worst carry is now 0.016 LSB at ff_hot.

Substrate node under the array
   The first drawn array had no substrate contact, and Magic's extraction gave a substrate node of its own with 40 fF to the top plate. A substrate tap under the top row of the ring now ties it to vss, and the top plate's capacitance to vss is 21.5 fF.

Codes from the weights alone
   The first try at balanced codes in the model's front end took each level's code from the measured weights and the input level. The held difference already exceeds the input by about 1.3 % at tt (12 mV at 0.95 V), through the sampler's charge injection, and the weights know nothing of it, so the plates would have stayed up to 6 LSB apart. The code is now picked from the plates as they are held, before the preamplifier starts. Plates read with the preamplifier already on predicted the balanced read worse, about 1.4 LSB off at 0.95 V.

Residue bench stopped at each hold
   A version of ``residue`` that stopped its transient after each level's hold, set the code in the control section and resumed ran about 20 times slower than the deck before it, and a run at tt was stopped after 11 minutes. The cause was not found. The bench now runs the whole transient twice, the first time at the ideal codes to pick the balanced ones, which takes 3.7 minutes at tt on the extracted arrays against about 1.9 minutes for one pass.

Sampler bench at eleven levels
   Stepping the input at eleven levels lengthened the sampler bench's first transient to 2.3 us, and at its 10 ps step it took 10 minutes 49 seconds at tt. A 50 ps step moved no time constant by more than 0.4 ps and takes 5 minutes 15 seconds.

Latch pair of two 4 um fingers
   The first redraw for offset gave the StrongARM's input pair two fingers of 4 x 0.5 um a side. With 0.5 V of the other sign before each 1 mV decision, the preamplifier had not recovered when the latch fired, and ``comparator_delay`` gave a preamplifier gain of 6.31 at ss_hot. One finger of 4 x 0.5 um a side gave 7.08, and the offset budget still closed at 1.24 mV.

Pair dummies on the preamplifier outputs
   The input pair's row-end dummies had gate, drain and source on the preamplifier's outputs, which put about 19 fF on each output. The outputs' time constant was 2.08 ns at tt, and together with the 200 ohm source on 10.2 pF it left about 4 mV unsettled 25 ns after preamp_en at ss_hot. With the dummies' gates tied off to vss (M51 and M52) the time constant is 1.66 ns and the gain at ss_hot is 9.0. About 11 fF of the 19 fF came from the extraction, which gave each shorted dummy the whole drain diffusion a second time, so the earlier extraction carried it too.

Offset bench run time
   With the 10.2 pF input loads and the redrawn comparator, ``comparator_offset`` took about 50 s a sample in ``make check`` and 26 of its 180 CPU-minutes, which put the whole run just over its budget. Its 16 transients ran at a 20 ps largest step. At 200 ps, the step the model's decisions deck already uses, seven samples at tt moved by 10 to 15 uV each, about 1 % of the sigma and in both directions, and a sample took 5 s instead of 38 s on a quiet machine.

Offset bench at the default reltol
   At a 200 ps largest step and ngspice's default reltol, ``comparator_offset`` gave 1.6272 mV for seed 1 on the redrawn extraction, where a 5 ps largest step at reltol=1e-5 gave 1.6467 mV in 2 minutes 12 seconds. At reltol=1e-5 the 200 ps run gives 1.6467 mV too, in about 7.6 s, so the bench now runs at reltol=1e-5.

Start-up read on a saturated preamplifier
   ``comparator_delay`` read the preamplifier 25 ns after preamp_en with -0.5 V at the input, so its ``startup_error_mv`` (2.64 mV at ss_hot on the extraction) showed the outputs' recovery from saturation and said nothing of the first decision, which is taken near balance. That figure is gone. ``comparator_startup`` enables the preamplifier from its off state with the conversion's timing at +1 mV and then at -1 mV, and divides the output's distance from its settled value 25 ns after preamp_en by the gain. On the extraction it reads 0.0003 to 0.055 uV over the four corners, ss_hot worst.

Load longer than its bound
   The schematic held each load as one res_high_po of 111 um (30.45 kohm at ss_hot), while the layout draws six stripes of 18.5 um in series, each with its own head, which gave 32.0 kohm at ss_hot against the 30.5 kohm bound and an output common mode of 1.107 V at ss_hot on the extraction. The schematic now holds the six stripes as drawn, the sizing script counts their six heads, and each stripe is 17.56 um long (30.49 kohm at ss_hot by the script). The output common mode at ss_hot rose to 1.136 V, and the gain at ff_hot fell from 7.99 to 7.64.

Latch nodes' wiring
   set crossed the axis on track 5, two tracks from latch_n's crossing on track 3 and four from latch_p's on track 1, and the extraction gave 0.432 fF from latch_n to set and 0.347 fF from latch_p. The crossings now run on tracks 3 and 5 on either side of the clock on track 4, with set on track 1 and reset on track 7. That alone left the offset with mismatch off at 0.187 mV, against 0.165 mV before it, because the clock then coupled 0.015 fF more to latch_n than to latch_p. On the extraction with the gate tracks' vss tracks as well (0.194 mV with mismatch off), every mirrored pair of capacitors replaced by its mean gave 0.031 mV. The same for the latch nodes' capacitors alone gave 0.038 mV, for their capacitors to the clock alone 0.094 mV, and for those to set and reset alone 0.162 mV. latch_p's crossing now runs 0.5 um past its drain beside the clock, which brings the offset with mismatch off to 0.006 mV.

   .. list-table::
      :header-rows: 1

      * - Coupling (extraction)
        - latch_n before
        - latch_p before
        - latch_n after
        - latch_p after
      * - to set
        - 0.432 fF
        - 0.347 fF
        - 0.654 fF
        - 0.743 fF
      * - to reset
        - 0.143 fF
        - 0.142 fF
        - 0.310 fF
        - 0.204 fF
      * - to the clock
        - 0.434 fF
        - 0.443 fF
        - 1.042 fF
        - 1.055 fF
      * - whole node
        - 6.423 fF
        - 6.397 fF
        - 7.054 fF
        - 7.050 fF

   Each node now sees one of set and reset two tracks away and the other four tracks away, so the sums to set and reset agree within 0.02 fF. The clock coupling more than doubled, because the clock runs between the crossings.

Clock via between the latch crossings
   With the clock's via3 on the axis at track 4, its metal 3 came 0.27 um from the latch nodes' gate tabs at 0.5 um either side of the axis on tracks 3 and 5, and DRC failed m3.2. The clock now drops from a metal 4 bar onto the tabs of M18 and M17, 2.5 um either side of the axis.

Gate tracks beside the output buses
   The near gate track of each pair row ran 1.075 um from the output bus beside it (inp to pre_n in the upper row, inn to pre_p in the lower one), and the inputs' metal 3 ran 1 um outside the outputs' on the sides. The extraction gave 3.62 fF from inp to pre_n and 3.66 fF from inn to pre_p, which the preamplifier's gain multiplies about eleven times on the top plates while converting. A vss track on metal 2 between each near gate track and its bus brought them to 2.71 and 2.76 fF, and the inputs' metal 3 at 2 um outside the outputs to 2.41 and 2.44 fF. Each input has about 2 fF more to vss, 1 fF more in all. ``convert`` at ff_hot gave a gain error of 3.35 %, against 3.33 % in the CI run of commit 679f9fe.

vss track left floating
   The upper row's vss track was first centred on the half grid. Magic then wrote no cut for its via to the tie, and the track floated with 1.76 fF to inp. DRC and LVS passed, and only the extraction's list of couplings showed a net of its own. The track now sits on the 10 nm grid.

Control section of the drivers' settling bench
   The first version of ``driver_settling`` looped over its two drivers with ``foreach side up down`` and gave no figure, because ngspice took the words up and down for vectors of those names. Its second version failed on ``let up_grows = abs(...) > abs(...)``, where ngspice read the ``>`` inside ``let`` as a redirection of the output. Each driver now has measures of its own names, and a growing error is tested as a difference inside ``if``.

Convert bench run time with the drawn drivers
   With both sides' drivers extracted, ``convert`` at tt took 870 s of analysis time against 660 to 730 s a corner in the last CI run. Copies of its run deck were timed with ``rusage all`` two at a time on the same machine. Against the schematic drivers, run beside it, the deck took 936 s instead of 653 s, with 1.4 % more time points and 1.5 % more Newton iterations, so each iteration costs more, not the convergence. The drawn switches are fingers of at most 3 um, which gives 384 transistors a side instead of 324 and 300 more equations a side. The extraction adds 1444 capacitors a side, 686 of them under 0.1 fF (23 fF in all), and they take the matrix from 28,467 to 35,107 non-zeros. The same deck without the drivers' capacitors took 740 s beside 925 s with them. Without only those under 0.1 fF it took 853 s beside 833 s with none, so the small couplings between nets that no device joins cost most of the time. Nothing was shortened.

p-well taps turned into n-taps
   The first sampler layout painted the n-well ring as one rectangle over the deep well and then erased its middle. In Magic, n-well painted over psd turns it into nsd, so the isolated p-well's taps, drawn before the ring, came out as n-taps, and Magic's full rules found N-tap area and N-well overlap faults on them. The taps are now drawn after the ring.

Input coupled onto the held plate by the drawn switch
   With m1 down the whole length of every source and drain strip, the extraction put 22.9 fF between in and out of the 85 um nfet and 56 um pfet, about 0.2 % of the top plate. An open switch then passes that share of the moving input onto the held plate. The generator now puts m1 only on the upper 45 % of the in strips and the lower 45 % of the out strips, where the buses take them, which left 10.6 fF. With no m1 on the strips at all it was still 9.5 fF, because most of it sits between the local interconnect strips that every finger needs. On that layout ``sampler`` read a held-plate drift of 0.63 LSB at ss_cold and 0.87 LSB at ff_hot against the schematic's 0.001 and 0.007 LSB (see the pending row for ``hold_drift``).

Input feedthrough cancelled from the other side
   The drawn switch couples in to out by 10.6 fF, and on that layout (commit 8aae329) ``sampler`` read a held-plate drift of 0.74 LSB at tt, 0.63 LSB at ss_cold and ss_hot and 0.87 LSB at ff_hot against 0.1 LSB. The coupling sits between the side-by-side source and drain strips that every finger needs, so it can't be drawn away. It can be cancelled, because the converter is differential and the other side's input moves the opposite way. The sampler now has a port ``opposite``, tied to the other side's input at every instance, and the cell draws a replica of the switch's coupling from ``opposite`` to ``out``. The replica is eleven interdigitated li strips on field oxide above the substrate ring, with no diffusion and no device, so it adds no junction to the top plate. Six of its gaps are 0.31 um, as between the nfet's strips, and four are 0.47 um, as in the pfet, and the strips' 21.6 um length was trimmed on the extraction. For a differential input each side's drift is then (C(in, out) - C(opposite, out)) times the input's change over the top plate's 10.8 pF. The one-sided benches (``sampler`` and ``sampler_tau``) drive ``opposite`` with the input's mirror about vcm through the same 200 ohm.

   ``signoff extract signoff/sampler.toml`` on commit 35892c1 gives 10.60 fF from in to out and 10.61 fF from opposite to out. The replica adds 3.1 fF from out to vss, and the m3 that takes out up to it adds 0.3 fF towards gate_n. The cell grew from 487 to 627 um2 (24.1 by 26.0 um). With ``signoff sim signoff/jurvane.toml BENCH --corner C -j 1`` (drawn sampler, extracted arrays and comparator) on commit 22b47d0, and for ``residue`` on commit 5444daa, the figures are:

   .. list-table::
      :header-rows: 1
      :widths: 30 10 10 10 10

      * - Figure (limit)
        - tt
        - ss_cold
        - ss_hot
        - ff_hot
      * - held plate drift, LSB (at most 0.1)
        - 0.003
        - 0.002
        - 0.008
        - 0.010
      * - one-sided spread in ``sampler``, ns
        - 1.234
        - 2.183
        - 1.952
        - 0.807
      * - even-part spread in ``sampler``, ns
        - 0.401
        - 0.654
        - 0.387
        - 0.293
      * - sampler's own row ``sampler_tau_even``, ns (at most 0.6)
        - 0.403
        - 0.615 (listed)
        - 0.368
        - 0.308
      * - residue deviation, LSB (at most 0.3)
        - 0.231
        -
        -
        - 0.110
      * - convert gain error, % (at most 4.8)
        -
        -
        -
        - 3.66

   At tt the same bench read 1.231 ns and 0.400 ns for the two spreads before the change, so the replica moves the track time constant by a few ps. The residue deviation fell from 0.287 to 0.231 LSB at tt and rose from 0.082 to 0.110 LSB at ff_hot. The gain error at ff_hot rose from 3.51 to 3.66 %, about the 0.13 % that the replica's further 14 fF on each top plate takes from the bottom plates' steps. The sampler's own row (``signoff run signoff/sampler.toml -j 1``, which also passes DRC, LVS and extraction) read 0.615 ns at ss_cold against 0.614 ns before, and ``dac_settling`` left 0.00005 LSB of the 256-unit step at tt.

KLU with the feedthrough replica
   With each input reaching the other side's top plate through the replica, KLU took steps of about 1 ns all through the tracking. The first 1.6 us of the ``residue`` deck at tt took 196 s of analysis time against 18 s with the sampler before the replica, and 19 s with ``opposite`` tied to the sampler's own input. The default solver took 23 s. Under KLU the whole deck took 27 minutes at tt and had not finished at ff_hot after 30 minutes. ``residue`` now runs with the default solver, which gave the same 0.231 LSB at tt in 5.6 minutes. This is the same failure as with the dummy switches above, and the decks of ``convert``, ``carries`` and the model's benches still use KLU. ``convert`` was not slowed (581 s of analysis time at ff_hot).

Whole run over its budget with the extracted front end
   With the samplers and drivers simulated from their extractions, ``.ci/run`` on a clean clone of commit 7cd6b30 took 40 minutes 36 seconds on 8 cores and 264 CPU-minutes, against 24 minutes and 158 CPU-minutes for commit 679f9fe and the budget of 30 minutes and 180 CPU-minutes. Every bench that holds an array side got 55 to 65 % slower: ``convert`` from 660 to 730 s a corner to 1045 to 1126 s, ``carries`` from 348 to 399 s to 604 to 646 s, a ``model`` run from 56 to 67 s to 73 to 116 s, and ``sampler`` took about 7 minutes a corner. The drivers' note above puts most of the drivers' share on the 686 couplings under 0.1 fF a side between nets that no device joins, and on the 60 more transistors a side that the switches' 3 um fingers make. ``sampler`` runs its two transients at 50 and 100 ps largest steps over 2.3 and 9 us, and ``residue`` now runs on the default solver (see KLU with the feedthrough replica). Nothing was shortened in this step, and the budget is listed in signoff/pending. The remedies still to be measured are a driver layout with fewer crossings between unrelated nets, and larger largest steps in ``sampler`` where its figures show they do not move.
