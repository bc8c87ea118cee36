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
and the bench and figure that cover it. The figures come from the former
``make review`` on 2026-12-20 at commit c179c9f, on the schematic: at tt with
1.8 V and -20 C, and at the kit's sf section (fast NMOS, slow PMOS) with 1.62 V
and -20 C, which is the worst headroom crossing. The R1 and R2 figures are
those of the node-voltage probes of section 4, from the runs named there. That
crossing is not one of the CI corners, so its figures gate nothing. The R3 fix
has since become separate unit instances, for the reason given in section 1.3
of the design failures record, and its figures at the crossings are in
section 3.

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
       less 0.1 V, from node voltages)
     - 0.531 V, 0.531 V
     - 0.348 V, 0.348 V
   * - R2
     - At sf and -20 C a moderate pass device leaves the output-side input
       transistor nothing.
     - serious
     - Pass device of W/L 1,000 in deep weak inversion, input pair in
       moderate inversion.
     - loops: headroom_output_active_v, headroom_output_blind_v
     - 0.356 V, 0.367 V
     - 0.145 V, 0.159 V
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
     - model bench, model_agreement (code and model_code printed apart)
     - CI at 2eb0440: worst 0.023 % of i_b (ff, 80 C), same code on 12 of 12
       samples at tt, ss and ff; make trim at 935cee4: worst 0.034 %, same
       code on 40 of 40 samples at ss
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
     - ctia_linearity: tail_vds_v (and tail_margin_v, over the kit's vdsat,
       until the CTIA was drawn; an extraction keeps no @m parameters)
     - 0.312 V (0.201 V over saturation)
     - 0.338 V (0.230 V over saturation)
   * - R10
     - Two 7.5 pF compensation capacitors do not fit beside the mirror array
       within 10,000 um2.
     - moderate
     - The capacitors sit over the mirror array; the core budget is
       12,000 um2.
     - skim_core.area_um2, a goal of at most 12,000 um2 in the drawn core's
       configuration
     - 11,938 um2 (CI on 2026-12-20 at commit fc4a429)
     - not a corner figure

3. Crossings
============

The shortest bench of each block was run once at every crossing of the
specified ranges, each at its own temperature, with ``make crossings`` on
2026-12-20 at commit c72492a (working tree with the bench changes of this
record), on the schematic. The crossings are defined in review/crossings.toml.
They are not CI corners, so their figures gate nothing, but every row of the
benches that were run was met at every crossing.

The table below gives the main figures at each crossing. The headroom is the
least of the four input-pair margins of section 4, and the column figures are
the residual at code 11 and the one-code step ratio.

.. list-table::
   :header-rows: 1
   :widths: 22 11 9 13 8 9 13 7

   * - Crossing
     - Loop phase margin, active and blind (deg)
     - Least headroom (V)
     - DAC LSB (%) and DNL (LSB)
     - CTIA phase margin (deg)
     - CTIA line deviation (%)
     - Column residual (LSB) and step ratio
     - Rows met
   * - ss, 1.62 V, -20 C
     - 67.9, 77.5
     - 0.236
     - 1.0003, 0.0003
     - 70.6
     - 0.115
     - -0.046, 0.999
     - yes
   * - sf, 1.62 V, -20 C
     - 68.1, 77.7
     - 0.145
     - 1.0006, 0.0023
     - 70.7
     - 0.120
     - -0.059, 0.999
     - yes
   * - fs, 1.62 V, -20 C
     - 66.6, 76.3
     - 0.495
     - 1.0002, 0.0002
     - 69.4
     - 0.111
     - -0.042, 0.999
     - yes
   * - ff, 1.62 V, 80 C
     - 78.3, 79.3
     - 0.476
     - 1.0005, 0.0011
     - 73.1
     - 0.149
     - -0.065, 0.999
     - yes
   * - fs, 1.62 V, 80 C
     - 78.0, 79.1
     - 0.570
     - 1.0001, 0.0012
     - 72.8
     - 0.145
     - -0.050, 0.998
     - yes
   * - ss, 1.62 V, 80 C
     - 79.1, 80.2
     - 0.313
     - 1.0002, 0.0005
     - 73.3
     - 0.145
     - -0.054, 0.998
     - yes
   * - ff, 1.98 V, -20 C
     - 65.9, 76.3
     - 0.472
     - 1.0005, 0.0017
     - 69.0
     - 0.108
     - -0.048, 1.000
     - yes
   * - sf, 1.98 V, -20 C
     - 67.1, 77.4
     - 0.218
     - 1.0006, 0.0023
     - 69.7
     - 0.112
     - -0.051, 1.000
     - yes
   * - ss, 1.62 V, -20 C, res and cap low
     - 65.4, 76.1
     - 0.236
     - 1.0003, 0.0003
     - 70.6
     - 0.103
     - -0.046, 0.999
     - yes
   * - ff, 1.98 V, 80 C, res and cap high
     - 79.0, 80.1
     - 0.554
     - 1.0005, 0.0010
     - 71.7
     - 0.149
     - -0.059, 0.999
     - yes

The trim DAC was also held under 20 fixed-seed mismatch samples at the skewed
sections, with ``signoff sim review/crossings.toml dac --corner
sf_cold,fs_cold,fs_cold_high --at temp=-20 --samples 20`` in the same target.
The table below gives the range of the LSB and of the 1-unit leg over the
samples, and the worst sample's DNL. Every sample met the specification's
limits.

.. list-table::
   :header-rows: 1

   * - Crossing
     - LSB (%)
     - Worst DNL (LSB)
     - 1-unit leg (units)
     - Monotonic samples
   * - sf, 1.62 V, -20 C
     - 0.991 to 1.013
     - 0.266
     - 0.949 to 1.042
     - 20 of 20
   * - fs, 1.62 V, -20 C
     - 0.991 to 1.013
     - 0.269
     - 0.948 to 1.041
     - 20 of 20
   * - fs, 1.98 V, -20 C
     - 0.991 to 1.013
     - 0.269
     - 0.948 to 1.041
     - 20 of 20
   * - sf, 1.62 V, -20 C, extracted core
     - 0.991 to 1.015
     - 0.272
     - 0.935 to 1.062
     - 20 of 20
   * - fs, 1.62 V, -20 C, extracted core
     - 0.991 to 1.015
     - 0.272
     - 0.935 to 1.062
     - 20 of 20
   * - fs, 1.98 V, -20 C, extracted core
     - 0.991 to 1.015
     - 0.272
     - 0.935 to 1.062
     - 20 of 20

The last three rows come from the same command on the extracted core, on
2026-12-20 at commit cb0115f, once the core's layout key was in the sign-off
configuration. The drawn units spread a little wider than the schematic's
(1-unit leg sigma 0.031 against 0.027 units), and the worst DNL stays under
0.3 LSB.

The crossings were run again with ``make crossings`` on 2026-12-21 at commit
f6fa73e, once the CTIA and the bias generator were drawn, so that every bench
simulated the extracted skimming core, CTIA and bias generator, with the
register from its synthesized netlist. Every row of the benches that were run
was met at every crossing. The table below has the columns of the first one.
The one-code step ratio now reads about 0.955, because the extraction adds
450 fF between x and vout to the Cint units that the bench divides by (design
failures record, section 6.7).

.. list-table::
   :header-rows: 1
   :widths: 22 11 9 13 8 9 13 7

   * - Crossing
     - Loop phase margin, active and blind (deg)
     - Least headroom (V)
     - DAC LSB (%) and DNL (LSB)
     - CTIA phase margin (deg)
     - CTIA line deviation (%)
     - Column residual (LSB) and step ratio
     - Rows met
   * - ss, 1.62 V, -20 C
     - 68.3, 77.5
     - 0.235
     - 1.0004, 0.0006
     - 70.3
     - 0.123
     - -0.049, 0.955
     - yes
   * - sf, 1.62 V, -20 C
     - 68.5, 77.6
     - 0.143
     - 1.0005, 0.0006
     - 69.5
     - 0.122
     - -0.060, 0.955
     - yes
   * - fs, 1.62 V, -20 C
     - 67.0, 76.3
     - 0.497
     - 1.0004, 0.0007
     - 69.5
     - 0.122
     - -0.046, 0.955
     - yes
   * - ff, 1.62 V, 80 C
     - 78.7, 79.6
     - 0.477
     - 1.0004, 0.0002
     - 71.4
     - 0.154
     - -0.060, 0.955
     - yes
   * - fs, 1.62 V, 80 C
     - 78.4, 79.3
     - 0.572
     - 1.0003, 0.0002
     - 71.8
     - 0.158
     - -0.051, 0.955
     - yes
   * - ss, 1.62 V, 80 C
     - 79.4, 80.4
     - 0.312
     - 1.0003, 0.0002
     - 72.1
     - 0.155
     - -0.054, 0.955
     - yes
   * - ff, 1.98 V, -20 C
     - 66.4, 76.2
     - 0.473
     - 1.0005, 0.0006
     - 68.2
     - 0.112
     - -0.050, 0.956
     - yes
   * - sf, 1.98 V, -20 C
     - 67.6, 77.3
     - 0.216
     - 1.0005, 0.0006
     - 68.5
     - 0.114
     - -0.053, 0.956
     - yes
   * - ss, 1.62 V, -20 C, res and cap low
     - 66.1, 76.1
     - 0.235
     - 1.0004, 0.0006
     - 70.3
     - 0.112
     - -0.049, 0.950
     - yes
   * - ff, 1.98 V, 80 C, res and cap high
     - 79.3, 80.3
     - 0.555
     - 1.0004, 0.0001
     - 70.1
     - 0.154
     - -0.055, 0.960
     - yes

The trim DAC under 20 fixed-seed mismatch samples at the skewed sections ran
in the same target at f6fa73e. Every sample met the specification's limits
at each of sf and fs at 1.62 V and fs at 1.98 V, all at -20 C: LSB 0.981 to
1.015 %, worst DNL 0.242 LSB, 1-unit leg 0.957 to 1.082 units, 20 of 20
monotonic. The draws differ from those of the earlier runs, because the
extracted bias generator, which comes first in the column, now holds other
devices than its schematic.

4. Loop probes
==============

The loops bench first read the R1 and R2 margins as drain-source voltage less
the kit's vdsat, from @m device parameters. An extracted netlist renumbers its
devices and keeps no such parameters, so the bench now reads the tail, the
mirror (diode side) and the output (pass gate) of each bias OTA by net name,
and takes the drain-source voltage less a fixed allowance of 0.1 V. The
allowance lies above the kit's vdsat of these pairs at every corner and
temperature run (0.065 V at -20 C and 0.092 V at 80 C), so the new margin is
never kinder than the old one. Net names survive extraction where the layout
labels them, and the core's layout must label all six.

The table below compares both forms on the same working tree at commit
c72492a, on the schematic, from ``signoff sim review/crossings.toml loops``
at tt and at sf_cold, before and after the change. The new margins lie
0.034 V below the old ones at -20 C and 0.008 to 0.010 V below at 80 C. They
keep the same order and the same worst place, the output side at sf and
-20 C.

.. list-table::
   :header-rows: 1

   * - Margin (V)
     - tt, -20 C, old and new
     - tt, 80 C, old and new
     - sf, 1.62 V, -20 C, old and new
     - sf, 1.62 V, 80 C, old and new
   * - headroom_diode_active_v
     - 0.565, 0.531
     - 0.670, 0.662
     - 0.383, 0.348
     - 0.488, 0.478
   * - headroom_output_active_v
     - 0.389, 0.356
     - 0.443, 0.435
     - 0.179, 0.145
     - 0.233, 0.224
   * - headroom_diode_blind_v
     - 0.565, 0.531
     - 0.670, 0.662
     - 0.383, 0.348
     - 0.488, 0.478
   * - headroom_output_blind_v
     - 0.400, 0.367
     - 0.456, 0.448
     - 0.194, 0.159
     - 0.251, 0.241

5. Second round
===============

The first cut was read and simulated once outside CI, and a second reading of
the plan added two cases. The changed sections of the plan (the falling-edge
trim_sdo stage, the one-code step check, the drawn core's configuration and
the crossings) were read again by a reviewer who had no part in the changes.
The table below gives each finding of that round with the run that covers it.
The figures come from CI's ``signoff run`` of both configurations on a clean
clone on 2026-12-20 at commit fc4a429, with the skimming core simulated from
its extracted layout, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 20 18 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure
   * - R11
     - The column bench's ideal residual is zero, so a CTIA stuck in reset or
       a Cint off by a factor of 2 still reads about 0 LSB, and in the
       sequence bench a flat vout drops every bit and reads 0.
     - serious
     - A second integration at the neighbouring code, read as a one-code
       step (R13 to R15).
     - column_step at tt, ss and ff; sequence_step at tt; the planted fault
       ctia_reset_tied_high
     - column_step 0.9989 at tt and ss, 0.9988 at ff; sequence_step 0.9989 at
       tt; under the fault the step read -1.6e-9 to 0 at tt, ss
       and ff, caught
   * - R12
     - Each register shifts on the rising edge and drives trim_sdo from its
       last flop, so along the 640-column chain 0.4 ns of clock skew can
       shift every later code by one place.
     - serious
     - trim_sdo from a stage that changes on the falling edge of trim_clk.
     - the logic bench's chain of two registers, the second clocked 5 ns
       late against a 1 ns clock-to-output delay; the register check at
       transistor level
     - CI at 2eb0440: failures 0 over 26,826 checks, chain mismatches 0. On
       a copy with trim_sdo taken from the last shift flop, the same bench
       gave 11,013 chain mismatches (codes shifted one place), and none with
       the skew set to zero (signoff sim, 2026-12-21). make register-check at
       tt: trim_sdo follows the falling edge and holds the previous bit
       between the edges
   * - R13
     - A fall read from the second run alone is (r + 1) LSB, and over the
       search's range of r a healthy fall overlaps the 0.5 LSB of a Cint
       twice too large.
     - serious
     - The difference of the two integrations, each from its own level
       after reset, against 0.01 i_b t / Cint.
     - column.step_ratio, sequence.step_ratio
     - sequence at tt: code 11 kept with a fall of -29.3 mV (residual
       -0.347 LSB), code 10 fell 55.0 mV, a step of 0.9989
   * - R14
     - At ff and 80 C one LSB is 0.33 V, so a step one code lower from a
       kept code at r = +1 LSB needs 0.66 V of the 0.45 V left and clips.
     - serious
     - Step toward vcm: one code up where the kept code's run fell, one down
       where it rose.
     - column_step at ff, 1.98 V, 80 C
     - ff, 1.98 V, 80 C: code 11 rose 17.4 mV, so code 10 was taken and fell
       285.5 mV, inside the 0.45 V left; step 0.9988
   * - R15
     - A dead CTIA ends the search at code 0, where no lower code exists, and
       a bench that then exits with an error is no catch.
     - moderate
     - The neighbour toward vcm, the only one at 0 and 15, and a failing
       figure in place of an error.
     - the planted fault ctia_reset_tied_high, caught by column_step
     - the fault is caught by a figure, not a crash: step -1.6e-9 to 0 at
       tt, ss and ff against 0.7 to 1.4 (CI faults check)
   * - R16
     - If only the shift register and the code latch are cleared, trim_sdo
       stays unknown in Icarus until the first falling edge.
     - moderate
     - The falling-edge stage is cleared by trim_rst_n too.
     - logic_reset
     - CI at 2eb0440: unknown_outputs 0 over 13,285 checks. A copy whose
       falling-edge stage has no reset gave 8 unknown outputs (signoff sim,
       2026-12-21)
   * - R17
     - The trim DAC meets its DNL limit without mismatch, but 20 fixed-seed
       samples gave 0.40 LSB at the kit's sf section and 0.35 LSB at fs,
       because the corner shift follows each instance's width.
     - serious
     - Every mirror and trim device is a separate 2/7 unit, as drawn and
       extracted (section 1.3 of the design failures record).
     - dac_lsb_mismatch, dac_dnl_mismatch, dac_monotonic_mismatch with 20
       samples at tt, ss and ff; the dac bench with 20 samples at the sf and
       fs crossings, outside CI
     - 20 samples at -20 C at each of tt, ss and ff: LSB 0.991 to 1.015 %,
       worst DNL 0.272 LSB (ff, sample 2), every sample monotonic; at the sf
       and fs crossings 0.272 LSB on the extracted core (section 3)

Two more faults are planted with the model and the register. The layout
fault mirror_output_ninety_units joins the centre units of rows 0 and 22 to
the mirror input, so that the mirror has 102 input and 90 output units. It
moves the model's mirror ratio from 0.919 to 0.880 to 0.882 (model bench at
tt, two samples, on a patched copy on 2026-12-21), and residual_before_trim
catches it (5.06 % against 2.0 % at ss and 1.98 V, in CI at 2eb0440). The RTL fault register_shifts_during_load lets
the shift register move on the load edge, and logic_bench catches it
(8,454 failures, in CI at 2eb0440).

The drawn core itself is checked in its own configuration. Magic and KLayout
find no DRC error, netgen matches the layout to the schematic, and the core
takes 11,938 um2 against the 12,000 um2 of R10. The worse phase margin of its
two loops, loaded by the column's own bias generator and CTIA, is 64.05
degrees on the extracted netlist. A layout slip is kept as the planted fault
leg_one_on_leg_zero (the two leg-1 units wired to the leg-0 drain track), which
the LVS catches.

6. Third round
==============

Once the specification was built, the plan was changed for the next stage: a
degenerated mirror and quieter bias OTAs toward the stretch noise row, every
drawn block within a 34 um column, and a CI budget in core-minutes. A
reviewer who had no part in the changes read the changed sections of the plan
against the specification, the netlists and the design failures record. The
degenerated mirror was set aside, and the plan now records why. The table
below gives each finding with the run that covers it. The CI figures come
from ``signoff run`` of both configurations on a clean clone on 2026-12-21 at
commit a482ab6, and the attempts from section 5.4 of the design
failures record, which were run on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 20 18 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure
   * - R18
     - With a source resistor on each mirror group, the skim's mismatch moves
       from the transistors to the resistors as the current rises with
       temperature, so the drift after a 27 C trim toward -20 C grows from
       0.19 to 0.30 of the mirror's mismatch, and the trim budget becomes
       1.03 LSB against 1.0.
     - serious
     - No degeneration. The mirror stays in weak inversion, and its noise
       floor is recorded as above the stretch target at tt and ff.
     - trim_yield at ss with 40 samples; the three noise attempts
     - trim_yield 1 at ss, 1.62 V (40 of 40 samples within 1.0 LSB at -20 C and 80 C); the attempts in section 5.4 of the design failures record
   * - R19
     - The model scales the mirror's departure measured at 27 C by 1/T, which
       a degenerated mirror does not follow, so model_agreement would fail on
       about half of the CI runs.
     - serious
     - None needed without degeneration. A mirror whose ratio depends on
       temperature otherwise must have its ratio and legs measured at all
       three temperatures by the model bench.
     - model_agreement at tt, ss and ff, 4 samples each
     - model_agreement at most 0.0232 % of i_b (ff, sample 4) against 0.2 %
   * - R20
     - 15 pA per loop at tt needs 4 to 8 times the input pair's gm, which with
       Cc kept at 7.5 pF leaves 32 to 38 degrees at sf and -20 C, and a
       larger input pair adds 2 to 3 pF on each bolometer node.
     - serious
     - Any rise in gm comes with Cc of about gm,in / (2 pi 0.2 MHz), counted
       in the core's area, and flicker is taken by gate area first.
     - loop_active_pm, loop_blind_pm and core_loop_pm at every corner, the
       core's area goal, and attempt (b) of the noise attempts
     - loop_active_pm 64.05 deg and loop_blind_pm 74.77 deg at worst (ff, -20 C), core_loop_pm 64.05 deg; attempt (b) in section 5.4 of the design failures record
   * - R21
     - Conductances in the ratio 100 : 92 : 15 matched to 0.2 % need 537
       resistor segments, about 14,000 um2, against a core of 12,000 um2.
     - moderate
     - Set aside with R18.
     - the core's area goal (skim_core.area_um2)
     - skim_core.area_um2 11,938 against 12,000
   * - R22
     - The plan scaled the weak-inversion floor by the degeneration factor,
       while the mirror measures 188 pA at tt, so even with degeneration the
       row would be missed at tt (about 84 pA).
     - moderate
     - The plan gives the measured split and the floor, and the stretch row
       is expected to stay missed at tt and ff.
     - the noise bench at tt, ss and ff, and the noise by block of the model
       bench
     - noise 204.1 pA at tt, 95.9 pA at ss and 525.0 pA at ff (on the extracted core); model bench, first sample at tt: mirror and trim legs 187.6 pA, active and blind loops 55.9 and 56.3 pA

7. CI time
==========

CI runs every row at its corners, temperatures, supplies and samples, and
every fault, and every bench simulates the extracted core. It took 88 minutes
on 8 cores on a clean clone at commit f2aa94a, against the 30 minutes aimed
at. Three changes brought it down, and none drops a row, a corner, a sample
or a fault.

The trim bench ran all 16 codes at 27 C, -20 C and 80 C on every sample, 48
operating points. It now drives ngspice's shared library one operating point
at a time: the tester's search at 27 C (at most 5 codes) and the kept code at
-20 C and 80 C, 6 or 7 points a sample. The model bench runs the same search.
The table below compares the old and the new bench on the first five CI
samples at ss, run with ``signoff sim signoff/felsa.toml trim --corner ss
--samples 5`` on the trees of commits f2aa94a and 3669bb0 on 2026-12-21. The
kept code and both residuals are the same to the printed digit, and so were
the model bench's figures on two samples at tt but for a sign of zero.

.. list-table::
   :header-rows: 1

   * - Sample
     - Kept code, old and new
     - -20 C, old and new (LSB)
     - 80 C, old and new (LSB)
     - Points, old and new
   * - 1
     - 8, 8
     - 0.3554, 0.3554
     - 0.2927, 0.2927
     - 48, 6
   * - 2
     - 10, 10
     - -0.3313, -0.3313
     - -0.4514, -0.4514
     - 48, 6
   * - 3
     - 10, 10
     - 0.2809, 0.2809
     - 0.3185, 0.3185
     - 48, 6
   * - 4
     - 6, 6
     - -0.2906, -0.2906
     - -0.4083, -0.4083
     - 48, 6
   * - 5
     - 6, 6
     - 0.2947, 0.2947
     - 0.3303, 0.3303
     - 48, 6

The column bench ran two transients of 125 us from power-up with steps of at
most 20 ns, and its breakpoint guard repeated every microsecond to the end of
the run. It now runs one transient of 180 us. The run stops after the first
integration, the neighbour code is chosen and loaded through the register,
and the run resumes, with guard corners only at the 20 clock edges of the
two loads and steps of up to 2 us elsewhere (section 3.9 of the design
failures record). The sequence bench changes trim_sdi and trim_load on the
falling clock edge, as the tester does, and takes steps of up to 2 us between
edges. The table below compares both benches at each corner, on the extracted
core, from ``signoff sim`` on the trees of commits f2aa94a (old, the same
circuit and benches as CI at 2eb0440) and 0df942e (new) on 2026-12-21. The
run times were taken with other runs loading the machine. Every figure stays
within 0.02 LSB, 0.005 in step ratio and 1 us in start-up.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, old and new
     - ss, old and new
     - ff, old and new
   * - column_residual (LSB)
     - -0.04759, -0.04759
     - -0.05153, -0.05157
     - -0.05748, -0.05748
   * - column_step
     - 0.9989, 0.9989
     - 0.9989, 0.9990
     - 0.9988, 0.9988
   * - column_startup (us)
     - 13.89, 13.86
     - 17.45, 17.50
     - 11.65, 11.72
   * - neighbour code
     - 10, 10
     - 10, 10
     - 10, 10
   * - column run (minutes, time points)
     - 22.8, 62,320; 1.95, 3,529
     - 23.3, 62,317; 2.0, 3,529
     - 23.1, 62,306; 1.8, 3,547
   * - sequence_residual (LSB)
     - -0.347, -0.347
     -
     -
   * - sequence_step
     - 0.9989, 0.9989
     -
     -
   * - sequence run (seconds, time points)
     - 362, 19,847; 327, 17,150
     -
     -

The sequence bench's cost lies in its guard: 16,600 of its 17,150 points sit
in the eight clock bursts of the search. A cheaper guard was not tried.

Every operating point of the dac bench fell back to gmin stepping, about 620
Newton iterations each (section 4.8 of the design failures record).
Nodesets now start the dac, residual and model block decks near their
solutions, about 25 iterations an operating point, and the dac figures moved
by at most 6e-6 LSB. The trim bench keeps plain operating points, because
with nodesets its residuals moved in the fourth decimal.

``make profile`` reads the last signoff run's folders and prints the runs
and core-minutes of each bench and the time of each fault, and .ci/run prints
it after the runs. The table below gives the profile of the clean-clone CI
run at f2aa94a and of the one at a482ab6.

.. list-table::
   :header-rows: 1

   * - Phase or bench
     - Runs
     - Core-minutes, f2aa94a
     - Longest, f2aa94a (min)
     - Core-minutes, a482ab6
     - Longest, a482ab6 (min)
   * - trim
     - 40
     - 129
     - 3.7
     - 42.8
     - 1.3
   * - dac
     - 69
     - 74
     - 1.5
     - 17.5
     - 0.3
   * - column
     - 3
     - 67
     - 22.6
     - 10.0
     - 3.4
   * - model
     - 12
     - 56
     - 5.4
     - 20.3
     - 2.0
   * - sequence
     - 1
     - 8
     - 8.1
     - 9.5
     - 9.5
   * - residual
     - 80
     - 7
     - 0.1
     - 6.0
     - 0.1
   * - ctia_linearity, ctia_stability, loops, supply, flow, noise, logic
     - 19
     - 12
     - 3.1
     - 22.2
     - 4.6
   * - spec phase
     - 224
     - 356, 45 min of wall time
     -
     - 128.4, 17.3 min of wall time
     -
   * - fault ctia_reset_tied_high (column at tt, ss and ff)
     - 3
     - about 120, 41 min
     -
     - 5.9, 3.9 min
     -
   * - fault dac_msb_half_drawn (dac_dnl, 9 runs)
     - 9
     - 5 min, beside the CTIA fault
     -
     - 1.6, 1.3 min
     -
   * - fault mirror_output_ninety_units (residual_before_trim, 80 runs)
     - 80
     - 5 min, beside the CTIA fault
     -
     - 4.0, 2.5 min
     -
   * - fault register_shifts_during_load (logic_bench)
     - 1
     - 5 min, beside the CTIA fault
     -
     - 0.1 min
     -
   * - fault phase, wall time
     -
     - 43 min
     -
     - 3.9 min
     -
   * - whole CI, wall time
     -
     - 88 min (436 CPU-minutes)
     -
     - 23.7 min
     -

A second clean-clone CI run at aba8a5b, on an otherwise idle machine after
one refactor of the shared-library driver, took 13.2 minutes (spec phase
9.0 minutes and 64.1 core-minutes: trim 18.5, model 11.4, dac 8.7, column
5.5, sequence 5.3, residual 3.5; fault phase 2.6 minutes), with the same
specification table line for line. The run at a482ab6 shared the machine
with three other ngspice runs from start to end, so its times are longer than those of an idle machine. The
benches that were not changed (loops, ctia_stability, ctia_linearity, supply,
sequence) took about 1.3 to 1.9 times their earlier core-minutes for that
reason. The skimming core's own configuration took 2.6 minutes of it, and
``make test`` 20 s. Every fault still fails its row with a figure: the dead
CTIA gives column_step between -1.45e-8 and 5.6e-10 at tt, ss and ff, the
half-drawn MSB gives dac_dnl from 5.063 to 5.072 LSB at every corner and
temperature, the ninety-unit mirror output gives residual_before_trim up
to 5.06 % (ss, 1.98 V, 3 sigma of 40 samples) against 2.0 %, and the register
that shifts on the load edge gives 8,454 logic_bench failures. The drawn core's fault
leg_one_on_leg_zero is still caught by LVS.

Once the CTIA and the bias generator were drawn, a clean-clone CI run at
bd34785 on an otherwise idle machine took 15.0 minutes (901 s). Every bench
of the column now simulates the extracted core, CTIA and bias generator. The
column's specification phase took 9.0 minutes and 62.1 core-minutes (trim
16.9, model 11.4, dac 10.1, sequence 5.7, column 4.8, residual 3.4,
ctia_linearity 2.4, ctia_stability 2.1, loops 1.8, supply 1.6, flow 1.5,
noise 0.4), and its fault phase 3.9 minutes. The drawn blocks' own runs took
0.6 minutes of specification for the core, 0.2 for the CTIA and 0.1 for the
bias generator. The dead-CTIA fault is now a patch of the CTIA's layout,
because a schematic patch no longer reaches the benches, and it gives
column_step between 2.4e-5 and 2.1e-4 at tt, ss and ff. The half-drawn MSB
gives dac_dnl from 5.063 to 5.072 LSB, the ninety-unit mirror output gives
residual_before_trim up to 5.45 % (ss, 1.98 V, 3 sigma of 40 samples), the
register that shifts on the load edge gives 8,454 logic_bench failures, and
the two layout faults of the drawn blocks (leg_one_on_leg_zero and
cint_unit_off_x) are caught by LVS. The residual before trim reads 1.600 %
against 1.259 % at a482ab6, because the extracted bias generator, which
comes first in the column, changes every later mismatch draw. A last
clean-clone CI run at aa6c8f4, after the core's loops were drawn with the
shared drawing procedures (the same GDS geometry and extracted netlist) and
the bias generator's post script gained its tests, took 13.8 minutes (827 s),
and its four specification tables equal those of bd34785 line for line.

Once the core was redrawn 34 um wide with the bias loops' slew boost, the
register routed in a 34 um die and the whole column stacked, a clean-clone
CI run at a3430bd took 12.1 minutes (725 s), with one configuration more,
signoff/felsa_column.toml. The column's specification phase took 6.7
minutes and 49.9 core-minutes (dac 16.5, trim 8.1, model 8.0, residual 3.5,
sequence 3.2, column 2.8, recovery 2.2, ctia_linearity 1.3, supply 1.2,
flow 1.0, ctia_stability 1.0, loops 0.9, noise 0.3), and its fault phase 1.9
minutes. The whole column's own run took 1.0 minute of specification (the
column bench on the whole extraction, 0.8 core-minutes) and 0.2 minutes for
its layout fault. The specification phase took less than at bd34785 although
the core has 712 extracted devices against 640 and a bench was added; this
run was not repeated, so how much of that is the machine is not known. The
fault figures: the dead CTIA gives column_step from -8.1e-5 to 2.0e-4, the
half-drawn MSB dac_dnl from 5.063 to 5.072 LSB, the ninety-unit mirror
output residual_before_trim up to 5.40 % (ss, 1.98 V, 3 sigma of 40
samples), the register that shifts on the load edge 8,454 logic_bench
failures, and the three layout faults of the drawn blocks and the column
(leg_one_on_leg_zero, cint_unit_off_x and x_wire_off_ctia) are caught by
LVS. Every row's worst figure moved because the redrawn core draws every
mismatch sample afresh (design failures record, section 1.6): the residual
before trim reads 1.481 % against 1.600 %.
A last clean-clone CI run at 6cedac7, after the Cint lookup of the column
and sequence benches was gathered into one helper and the core's drain and
source tracks into one drawing procedure (the core's GDS equal by XOR), took
13.6 minutes (817 s), and its five specification tables equal those of
a3430bd line for line.
A clean-clone CI run at 9049c58, with the recovery bench's line capacitances
kept on bol_act and bol_blind, took 17.0 minutes (1,022 s, dac 25.5
core-minutes against 16.5); its tables equal a3430bd's but for the recovery
row, now 1.292 mV at ss.

8. Runs not yet made
====================

The crossings of section 3 were run on the extracted blocks for the loops,
dac, ctia_stability, ctia_linearity and column benches and the DAC under
mismatch, at f6fa73e, on the core as it was drawn before it was redrawn 34 um
wide and before the bias loops gained their slew boost. They were not run on
the redrawn core, and neither was the recovery bench at the crossings. The
supply, noise, residual, trim, sequence and model benches were not run at the
crossings. The drawn blocks' DRC left out the antenna and density rules,
which signoff does not run on these cells, and their own benches ran without
mismatch. The model was compared with the transistors on 4 samples at each
of tt, ss and ff in CI, and on 40 samples at ss in make trim only before the
CTIA and the bias generator were drawn (commit b2ac262), and not at the
crossings. The three noise attempts were run on the schematic only, and none
was drawn. The column is stacked and checked on its own, but columns abutted
side by side, which share the gap lines and the serial chain, are not
checked by DRC or LVS.
