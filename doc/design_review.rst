.. ---------------------------------------------------------------------------
.. design_review.rst   faults found in the plan and their coverage
.. ---------------------------------------------------------------------------

==========================
Felsa design review record
==========================

1. Review
=========

The plan was reviewed before any design work by reviewers who had no part in
it and who were given only the requirements and the plan. They worked
concrete cases through it by hand from the kit's model files (headroom, range,
stability and start-up at the worst corner, the logic's sequences, the budgets)
and reported ten faults, each with its failing case. Every fault was fixed in
the plan before the circuits were drawn up.

2. Findings
===========

The table below gives each finding, its failing case, its severity, the fix,
and the bench and figure that cover it. The figures come from ``make review``
on 2026-12-20 at commit c179c9f, on the schematic: at tt with 1.8 V and -20 C,
and at the kit's sf section (fast NMOS, slow PMOS) with 1.62 V and -20 C,
which is the worst headroom crossing. That crossing is not one of the CI
corners, so its figures gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 18 16 16 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - tt, -20 C
     - sf, 1.62 V, -20 C
   * - R1
     - A pfet_01v8 diode load needs 1.21 to 1.29 V, so the diode-side input
       transistor leaves saturation and the bias is set by thresholds.
     - serious
     - pfet_01v8_lvt loads of 400 um2.
     - loops: headroom_diode_active_v, headroom_diode_blind_v (drain-source
       less saturation voltage)
     - 0.565 V, 0.565 V
     - 0.383 V, 0.383 V
   * - R2
     - At sf and -20 C a moderate pass device leaves the output-side input
       transistor nothing.
     - serious
     - Pass device of W/L 1,000 in deep weak inversion, input pair in
       moderate inversion.
     - loops: headroom_output_active_v, headroom_output_blind_v
     - 0.389 V, 0.400 V
     - 0.179 V, 0.194 V
   * - R3
     - Single-finger 1-unit and 2-unit legs fall in narrower model bins and
       give 0.25 LSB of systematic DNL.
     - serious
     - Every mirror and trim device is N fingers of the 2 um unit (W = N x 2,
       nf = N).
     - dac: leg0_units to leg3_units, dnl_max_lsb
     - 1.001, 2.001, 4.002, 8.003 units; DNL 0.001 LSB
     - 1.101, 2.098, 4.095, 8.092 units; DNL 0.221 LSB
   * - R4
     - The OTA's mirror pole and zero cost up to 20 degrees, which the plan
       left out.
     - serious
     - 7.3 pF of compensation per loop, unity-gain frequency near 210 kHz at
       -20 C; the loads were reshaped to W/L 4 to raise the mirror pole.
     - loops: pm_active_deg, pm_blind_deg, at -20 C and 80 C at every corner
     - 66.6 deg (210 kHz), 76.6 deg (220 kHz)
     - 67.8 deg (204 kHz), 77.4 deg (215 kHz)
   * - R5
     - A model that runs its own search picks the neighbouring code near half
       an LSB and disagrees by a whole LSB.
     - serious
     - The model evaluates its residual at the transistor search's code and
       prints its own choice apart.
     - model bench, model_agreement
     - not run: the model is not built yet
     - not run
   * - R6
     - An operating point leaves the register's flops in either state, and a
       register placed first moves the analog mismatch draws.
     - moderate
     - Operating-point benches drive the code pins from bench sources through
       1 kOhm; the register is the last instance of felsa_column.
     - dac: code_step0 to code_step15; column: code_read; sequence: code
       check in every slot
     - codes 0 to 15 applied as intended
     - codes 0 to 15 applied as intended
   * - R7
     - In the integrate phase x has no DC path, so the operating point puts
       vout at a rail.
     - moderate
     - A 1 GH bench inductor across Cint holds the DC point.
     - ctia_stability: vout_dc_v, pm_integrate_deg, pm_reset_deg
     - 0.800 V; 70.6 deg integrate, 69.2 deg reset
     - 0.800 V; 71.7 deg integrate, 70.7 deg reset
   * - R8
     - A standard-threshold reset switch is nearly off at 0.8 V at the slow
       corner and leaves 0.24 V of a 0.4 V trial after 5 us.
     - moderate
     - nfet_01v8_lvt and pfet_01v8_lvt switch halves, about 12 kOhm at ss,
       1.62 V and -20 C.
     - ctia_linearity: cint_left_mv (from 0.45 V, after 5 us of reset)
     - 0.002 mV
     - 0.006 mV
   * - R9
     - A pfet_01v8_lvt input pair at 0.8 V leaves its tail 0.12 V.
     - moderate
     - nfet_01v8_lvt input pair, W = 80 um in 16 fingers.
     - ctia_linearity: tail_vds_v, tail_margin_v
     - 0.312 V (0.201 V over saturation)
     - 0.338 V (0.230 V over saturation)
   * - R10
     - Two 7.5 pF compensation capacitors do not fit beside the mirror array
       within 10,000 um2.
     - moderate
     - The capacitors sit over the mirror array; the core budget is
       12,000 um2.
     - drawn core's area figure
     - not run: the core is not drawn yet
     - not run

3. Runs not yet made
====================

The model bench (R5) and the drawn core's area (R10) wait for the model and
the layout, which stand in the pending list. The other crossings that the
architecture names (fs at both supply limits, slow and hot, fast and cold,
passives at their opposite extreme) have not been run.
