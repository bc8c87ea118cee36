.. ---------------------------------------------------------------------------
.. datasheet.rst   Felsa column readout datasheet
.. ---------------------------------------------------------------------------

====================
Felsa column readout
====================

1. Description
==============

Felsa reads one column of an uncooled microbolometer array on SKY130 with
1.8 V devices, for cameras without a thermoelectric cooler. Each bolometer is
held at 0.5 V below vdd by its own bias loop, a five-transistor OTA driving a
pfet_01v8_lvt pass device, so the active current i_a and the blind current
i_b are set by the reference and the resistances and not by a threshold.
Each OTA has a slew boost that is idle within about 40 mV of balance, so that
both loops settle within 2.5 mV inside the 5 us reset after a shorted pixel in
the row before. After an open pixel the active loop, whose 3 pF line the
bolometer alone charges back, is within 2.5 mV 5 us after the row switch at
ss, but swings out of that band again, to 3.65 mV, and stays within it only
from 6.0 us (recovery bench in CI at 9049c58). A
low-voltage cascode NMOS mirror sinks 0.92 i_b from the CTIA input x, and a
4-bit binary trim DAC on the same mirror gate lines sinks a further
0.01 code i_b. The CTIA integrates the residual

    i_res = i_a - (0.92 + 0.01 code) i_b

on a 10 pF cap_mim_m3_1 capacitor, so that vout = vcm - i_res t / Cint after
the reset is released. One trim LSB is 1 % of i_b at the same temperature and
supply. Because every skim leg is a copy of i_b, a trim made at 27 C holds
from -20 to 80 C.

The trim code is shifted into a 4-bit register, MSB first, on the rising edge
of trim_clk, and copied to the code latch by a load pulse. The register's last
bit leaves on trim_sdo from a stage that changes on the falling edge, so that
640 columns form one chain with half a clock period of hold margin between
neighbours. The register resets to code 8.

The skimming core (both bias loops, the blind mirror and the trim DAC), the
CTIA and the bias generator are drawn in Magic within a 34 um column, and
every figure of a row that involves them comes from their extracted
netlists. The trim register is routed by the flow and simulated from its
routed netlist of the kit's cells at transistor level. The whole column is
stacked from the drawn blocks and the routed register, and the column bench
also runs on its extraction.
An error-and-noise model, whose parameters come from block benches on the same
netlist and mismatch draw, predicts the trimmed fixed pattern of a whole
640-column array.

2. Block diagram
================

The diagram below shows one column with its bench bolometers.

::

          vdd ──┬───────────────────────────────┬── vdd
               [Ra] active                     [Rb] blind          bolometers (bench)
                │ bol_act (3 pF)                │ bol_blind (0.5 pF)
     vbias ──►[bias OTA]──► pass           pass ◄──[bias OTA]◄── vbias     bias loops
                │                               │
                x ◄──── 0.92 i_b main output ───┤
                x ◄──── 1, 2, 4, 8 % legs ──────┤  blind mirror and trim DAC
                │                                     ▲ code[3:0]
       vcm ──►[CTIA, Cint 10 pF, reset]──► vout       │
                 ctia_reset                      [trim register] ◄── trim_clk, trim_sdi,
                                                       │             trim_load, trim_rst_n
                                                       └──► trim_sdo (falling edge)

The blocks are listed below with their sources.

.. list-table::
   :header-rows: 1
   :widths: 20 32 48

   * - Block
     - Source
     - Content
   * - bias loop (two)
     - cells/bias_loop.spice, cells/bias_ota.spice
     - five-transistor OTA with pfet_01v8_lvt loads, 7.3 pF of
       compensation and a slew boost, pfet_01v8_lvt pass device of W/L
       1,000
   * - blind mirror
     - cells/blind_mirror.spice
     - low-voltage cascode, 100-unit input, 92-unit main output, unit
       nfet_01v8 of 2 um by 7 um
   * - trim DAC
     - cells/trim_dac.spice
     - legs of 1, 2, 4 and 8 units steered to x or dumped to vdd
   * - skimming core
     - cells/skim_core.spice, layout/skim_core.tcl
     - both loops, the mirror and the DAC, drawn in Magic
   * - bias generator
     - cells/bias_gen.spice
     - 1 uA reference split into the OTA tails and the cascode lines
   * - CTIA
     - cells/ctia.spice, cells/ctia_ota.spice
     - folded cascode with an nfet_01v8_lvt input pair, Cint of eight
       cap_mim_m3_1 units, lvt reset switch
   * - trim register
     - rtl/trim_register.sv
     - shift register, code latch and falling-edge output stage, synthesized
       to sky130_fd_sc_hd and routed in a 34 um die
   * - column
     - cells/felsa_column.spice, layout/felsa_column.tcl
     - top level, drawn as a stack of the blocks; the routed register is
       its last instance

3. Pins
=======

The top-level subcircuit felsa_column has the pins below, in this order.

.. list-table::
   :header-rows: 1
   :widths: 22 16 62

   * - Pin
     - Type
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - bol_act, bol_blind
     - analog
     - lower terminals of the active and blind bolometers, held at vdd - 0.5 V
   * - vbias
     - analog input
     - bolometer bias reference, vdd - 0.5 V
   * - vcm
     - analog input
     - CTIA virtual ground, 0.8 V
   * - ibias
     - analog input
     - 1.0 uA reference current, sunk by the macro
   * - ctia_reset
     - digital input
     - CTIA reset, active high
   * - trim_clk
     - digital input
     - register clock, 1 MHz; shift and load on the rising edge, trim_sdo on
       the falling edge
   * - trim_sdi
     - digital input
     - serial data, MSB first, changed while trim_clk is low
   * - trim_load
     - digital input
     - copies the shift register to the code latch on the next rising edge,
       during which the shift register holds
   * - trim_rst_n
     - digital input
     - asynchronous reset, active low: shift register and trim_sdo to 0, code
       to 8
   * - trim_sdo
     - digital output
     - last bit of the shift register, launched on the falling edge, to the
       next column's trim_sdi
   * - vout
     - analog output
     - CTIA output, 0.35 to 1.25 V, loaded by 1 pF

4. Conditions
=============

The characteristics are simulated with the bench sources below. The bolometers
are bench models of R(T) = 290 kOhm exp(-0.023 (T - 27 C)), which gives
855 kOhm, 290 kOhm and 85.7 kOhm at -20, 27 and 80 C and a blind current of
0.585 to 5.83 uA.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Input
     - Bench source
   * - vdd
     - corner voltage through 1 Ohm, 10 us ramp at power-up
   * - vbias
     - vdd - 0.5 V through 10 kOhm with 10 pF
   * - vcm
     - 0.8 V through 10 kOhm with 10 pF
   * - ibias
     - 1.0 uA from vdd with 100 MOhm and 1 pF in parallel
   * - digital inputs
     - 0 to vdd with 5 ns edges through 1 kOhm, trim_clk at 1 MHz
   * - bolometer nodes
     - 3 pF on bol_act, 0.5 pF on bol_blind
   * - vout
     - 1 pF
   * - bad rows, recovery bench
     - each line switched to 1 GOhm (open) for 30 us and back, then to
       1 kOhm (shorted) for 30 us and back, with the CTIA in reset; the
       line capacitances stay on bol_act and bol_blind

The corners are tt (1.8 V, 27 C), ss (1.62 V, -20 C, high R and C) and ff
(1.98 V, 80 C, low R and C). Rows with a temperature list run at each of those
temperatures at every corner. The register's logic bench runs in Icarus with
the kit's cell models, and its flow times the slow (ss, 100 C, 1.60 V) and
fast (ff, -40 C, 1.95 V) Liberty of sky130_fd_sc_hd.

5. Characteristics
==================

The table below is the specification table of ``signoff run
signoff/felsa.toml`` in CI on a clean clone on 2026-12-21, at commit a3430bd.
Every bench simulated the skimming core, the CTIA and the bias generator from
their extracted layouts, and the benches of the whole column also the trim
register, from its routed netlist of the kit's cells at transistor level.
signoff's own table calls the rows that hold the register "on the schematic",
because in this configuration the register has no layout of its own. The
model row compares the model with the transistor trim on 4 fixed-seed
samples at each corner. The logic rows come from the synthesized register in
Icarus, and the flow rows from the routed register. The run ended in SIGNOFF
PASS with all four planted faults caught, and every row is met except the
stretch noise row, which gates nothing. The last six rows are the project's
own: the one-code step that proves the CTIA's gain, the bias loops' recovery
after a bad row, and the trim DAC under 20 fixed-seed mismatch samples at
-20 C. The recovery row comes from the CI run at 9049c58 (2026-12-22), after
its bench kept the line capacitances on bol_act and bol_blind across the row
switch; every other row of that run equals the one below.

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 6 22 14

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Source
   * - Columns within 1.0 LSB at -20 C and 80 C after a 27 C trim
     - at least 0.95
     - 1
     -
     - ss, mean of 40 samples
     - extracted blocks
   * - Residual at nominal code, matched bolometers, mean and 3 sigma
     - at least -2, at most 2
     - 1.4813
     - %
     - ss vdd=1.98, 3sigma of 40 samples
     - extracted blocks
   * - Trim DAC LSB, share of the blind current
     - at least 0.9, at most 1.1
     - 1.0004
     - %
     - ff temp=-20
     - extracted blocks
   * - Trim DAC DNL, largest magnitude
     - at most 0.3
     - 0.0006429
     - LSB
     - ss temp=-20
     - extracted blocks
   * - Trim DAC monotonic over all 16 codes (1 = yes)
     - at least 1
     - 1
     -
     - tt temp=-20
     - extracted blocks
   * - Active bolometer bias loop phase margin
     - at least 55
     - 63.9
     - deg
     - ff temp=-20
     - extracted blocks
   * - Blind bolometer bias loop phase margin
     - at least 55
     - 74.49
     - deg
     - ff temp=-20
     - extracted blocks
   * - CTIA phase margin, worse of reset and integrate
     - at least 55
     - 68.08
     - deg
     - ff temp=-20
     - extracted blocks
   * - Both bolometer biases within 2.5 mV of 0.5 V after a supply ramp
     - at most 50
     - 16.14
     - us
     - ss
     - extracted blocks and register
   * - Whole column in transient, offset bolometer at its trim code
     - at least -1, at most 1
     - -0.05083
     - LSB
     - ff
     - extracted blocks and register
   * - Production trim sequence in transient through the trim register
     - at least -1, at most 1
     - -0.3281
     - LSB
     - tt
     - extracted blocks and register
   * - CTIA deviation from a straight line, 0.35 to 1.25 V, 50 us
     - at most 0.5
     - 0.1358
     - %
     - ss
     - extracted blocks
   * - Supply current including both bolometers
     - at most 120
     - 37.523
     - uA
     - tt
     - extracted blocks and register
   * - Model against transistors, post-trim residual, share of blind current
     - at most 0.2
     - 0.0271
     - %
     - tt sample 4
     - model against extracted blocks
   * - Trim register against its reference model, mismatches
     - at most 0
     - 0
     -
     - one run
     - gate-level netlist in Icarus
   * - Outputs unknown after reset in Icarus
     - at most 0
     - 0
     -
     - one run
     - gate-level netlist in Icarus
   * - Worst setup slack, slow and fast Liberty, 5 % derate
     - at least 0
     - 478.17
     - ns
     - tt
     - routed register, OpenROAD
   * - Worst hold slack, slow and fast Liberty, 5 % derate
     - at least 0
     - 0.2639
     - ns
     - tt
     - routed register, OpenROAD
   * - Routing and DRC violations of the routed trim register
     - at most 0
     - 0
     -
     - tt
     - routed register, OpenROAD
   * - Input-referred current noise over 10 kHz, estimate from .noise
     - at most 80
     - 524.98
     - pA
     - ff
     - extracted blocks, stretch, missed
   * - Whole column, one-code step against 0.01 i_b t / Cint
     - at least 0.7, at most 1.4
     - 0.9496
     -
     - ff
     - extracted blocks and register
   * - Production trim sequence, step from the kept code toward vcm
     - at least 0.7, at most 1.4
     - 0.9551
     -
     - tt
     - extracted blocks and register
   * - Both bias loops 5 us after an open or a shorted row, worst bias error
     - at least -2.5, at most 2.5
     - 1.292
     - mV
     - ss
     - extracted blocks
   * - Trim DAC LSB under mismatch, every sample
     - at least 0.9, at most 1.1
     - 0.98305
     - %
     - ss temp=-20 sample 16
     - extracted blocks
   * - Trim DAC DNL under mismatch, every sample
     - at most 0.3
     - 0.2489
     - LSB
     - ff temp=-20 sample 16
     - extracted blocks
   * - Trim DAC monotonic under mismatch, every sample (1 = yes)
     - at least 1
     - 1
     -
     - tt temp=-20 sample 1
     - extracted blocks

On the model row the model kept the same code as the transistor search on all
12 samples, and its largest disagreement, 0.0271 % of i_b, lies at 80 C (ff,
sample 4). The model bench's parameters on those samples were a mirror ratio
of 0.916 to 0.923, leg weights within 0.10 units of 1, 2, 4 and 8, loop
offsets of 0.06 to 1.80 mV in magnitude with drifts of 1.7 to 2.8 uV/K, and
Cint of 10.48 pF at tt, 11.72 pF at ss and 9.31 pF at ff. Cint is read by AC
in the integrating phase, so it holds the 450 fF that the CTIA's extraction
adds between x and vout (design failures record, section 6.7). The one-code
step rows divide by the kit units alone and read about 0.955 for that
reason.

The noise figure is an estimate from .noise, because ngspice has no periodic
noise analysis. It integrates from 10 Hz, above the resonance of the bench's
1 GH holding inductor with Cint, to 10 kHz, and leaves out the bolometers' own
noise. The table below breaks it down by block from the model bench's .noise
run on the first sample of each corner in the same CI run.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Block
     - tt, pA
     - ss, pA
     - ff, pA
   * - mirror and trim legs
     - 188.8
     - 92.8
     - 439.6
   * - active loop
     - 56.2
     - 17.9
     - 204.8
   * - blind loop
     - 56.3
     - 17.9
     - 205.3
   * - CTIA
     - 2.8
     - 2.9
     - 2.8
   * - bias generator
     - 0.7
     - 0.5
     - 2.7
   * - bench sources
     - 0.6
     - 0.6
     - 0.6
   * - total, model bench
     - 204.9
     - 96.2
     - 526.7
   * - total, noise bench
     - 204.1
     - 95.9
     - 525.0
   * - bolometers, apart
     - 35.8
     - 19.1
     - 71.4

Each drawn block is signed off in its own configuration in the same CI run,
``signoff run signoff/skim_core.toml``, ``signoff/ctia.toml`` and
``signoff/bias_gen.toml``, and the whole column in
``signoff/felsa_column.toml``, and all four ended in SIGNOFF PASS. In each
block's run the block is simulated from its extraction and the column's
other blocks from their schematics, as its source and load, and in the
column's run the column bench simulates the extraction of the whole column,
the routed register included. Magic's full rules and the kit's KLayout deck
found no error in any of them (antenna and density rules are not run),
netgen matched each to its schematic with the dummies dropped as shorted
devices (811 devices and 14 ports for the column), and signoff's LEF check
passed on each abstract. The table below gives their rows and goals. The
bias generator's two rows are the project's own. Its loads' currents are
held within 10 % of their design values (1 uA in each loop's tail, 8 uA in
the CTIA's tail and 10 uA in each folding source, for 1 uA of ibias), and
every current source that its lines set keeps at least 0.1 V of drain-source
voltage, about four thermal voltages.

.. list-table::
   :header-rows: 1
   :widths: 44 18 16 22

   * - Row or goal
     - Limit
     - Worst
     - Where
   * - Worse phase margin of the two bias loops, core alone
     - at least 55 deg
     - 63.9 deg
     - ff, -20 C
   * - Area, skim_core.area_um2
     - at most 12,000 um2
     - 11,900 um2
     -
   * - CTIA phase margin, worse of reset and integrate, CTIA alone
     - at least 55 deg
     - 66.61 deg
     - ff, -20 C
   * - Area, ctia.area_um2
     - at most 6,800 um2
     - 5,908.5 um2
     -
   * - Load currents set by the bias lines, largest departure from design
     - within 10 %
     - 7.865 %
     - ff, a loop's tail
   * - Smallest drain-source voltage of the current sources that the lines set
     - at least 100 mV
     - 130.6 mV
     - ss, a CTIA mirror sink
   * - Whole drawn column in transient, offset bolometer at its trim code
     - within 1 LSB
     - -0.04183 LSB
     - tt
   * - Area, felsa_column.area_um2
     - at most 19,605 um2
     - 19,604 um2
     -

Each configuration's planted layout fault was caught by its LVS in the same
run: a trim leg wired to the wrong drain track in the core
(leg_one_on_leg_zero), a Cint unit whose top plate is left off x in the
CTIA (cint_unit_off_x), and the x wire of the column started above the
CTIA's edge, which leaves the CTIA's x off the core's (x_wire_off_ctia).

6. Curves
=========

Each plot of this section but the last two is drawn by ``tools/plots.py``
from the CI run of section 5, and names it.

Skimmed current and DNL against code at tt, from the dac bench:

.. image:: plots/dac.png

Loop gain of both bias loops at tt, -20 C and 80 C, from the loops bench:

.. image:: plots/loops.png

CTIA output over the two integrations of the linearity bench and the
deviation of vout from a straight line against the charge taken from x, at ss:

.. image:: plots/ctia.png

Residual of each of the 40 mismatch samples at -20 C and 80 C after a 27 C
trim, at ss and 1.62 V, from the trim bench:

.. image:: plots/trim.png

The production trim through the register in one transient at tt, from the
sequence bench. The tester tries codes 8, 12, 10 and 11, keeps 11 after the
final comparison with 10 and reads the residual from that integration. A last
integration at 10, the neighbour toward vcm, gives the one-code step:

.. image:: plots/sequence.png

Input-referred noise of each block over 10 Hz to 10 kHz, from the model
bench's .noise run on each of its samples at tt, ss and ff:

.. image:: plots/noise.png

The last two plots come from ``make trim`` (section 7). They give the
post-trim residual of 640 modelled columns, as a histogram at -20 C and 80 C
and against temperature:

.. image:: plots/trim_histogram.png

.. image:: plots/trim_temperature.png

7. Trim over the array
======================

``make trim`` runs the model bench on 40 fixed-seed mismatch samples at the
slow corner (1.62 V). On each sample it runs the trim bench's operating points
on the extracted core (the tester's search at 27 C and the residual at the kept
code at -20 C and 80 C) and the model's block benches on the same netlist and
draw. It then draws 640 columns from the mean and covariance of the 40 sampled
parameter sets, each with its active bolometer uniform within 3 % of the
blind one, trims each column on the model at 27 C and reads its residual at
-20 C and 80 C. The model's parameters are the mirror ratio, the four leg
weights, and each loop's offset at 27 C with its linear drift. The mirror's
and the legs' departures from their nominal values are scaled by 1/T from
27 C, as a threshold mismatch in weak inversion scales.

The block below is written by ``make trim`` into doc/trim.rst and included
here. It gives the post-trim residual in LSB of the 640 modelled columns and
of the 40 transistor samples, the share within 1.0 LSB, and the input-referred
noise by block.

.. include:: trim.rst

A trimmed column's residual is spread almost uniformly over plus and minus
half an LSB by the code's step, so its sigma is near 0.29 LSB and the worst
column lies within 0.62 LSB at both temperatures. The temperature adds little,
because every skim leg is a copy of i_b. The noise is an estimate from .noise
at the slow corner, because ngspice has no periodic noise analysis. The mirror
and the trim legs give 93 % of the noise power. The same breakdown at tt, ss
and ff is printed by the model bench in CI (section 5) and drawn in section 6.
The stretch row's target of 80 pA is missed at every corner.

8. Trim procedure
=================

The trim is made once at 27 C with the shutter closed, so that each column's
residual is its own fixed pattern. The tester runs a successive approximation
on the code of every column at once.

1. Hold trim_clk low and pulse trim_rst_n low. Every code is then 8 and every
   shift register and trim_sdo is 0.
2. For each bit from the MSB down, form each column's trial code from the bits
   already kept and the bit under test. Shift the 640 trial codes into the
   chain, MSB first and the last column's code first, changing trim_sdi while
   trim_clk is low. Raise trim_load for one clock period to copy every shift
   register to its code latch.
3. Hold ctia_reset high for 5 us, release it, and integrate for 50 us. Keep
   the bit in each column whose vout fell below its level just after the
   reset.
4. Load each column's result and then the next code up, integrate each as in
   step 3, and keep the code whose vout moved less.
5. Store the 640 codes and load them at every power-up.

The sequence bench runs steps 1 to 4 on one column in one transient.

9. Trim register timing
=======================

The register runs at 1 MHz. The table below gives the timing that the flow
and the logic bench assume and measure. The transistor-level register check
(make register-check) shows that trim_sdo follows the falling edge, but it
runs the kit's cell netlists without junction areas or wire loads, so no
launch delay is given from it.

.. list-table::
   :header-rows: 1
   :widths: 44 20 36

   * - Parameter
     - Value
     - Source
   * - trim_clk frequency
     - 1 MHz
     - benches and flow constraints
   * - trim_sdi, trim_load change after the falling edge of trim_clk
     - within 20 ns
     - flow input delay
   * - shift and load
     - rising edge
     - rtl/trim_register.sv
   * - hold margin of trim_sdo at the next column
     - half a period less the skew
     - logic bench, 5 ns skew against 1 ns clock-to-output
   * - trim_rst_n
     - asynchronous
     - released with trim_clk low; recovery timed, removal not
   * - worst setup slack, slow and fast Liberty, 5 % derate
     - 478.17 ns
     - flow bench in CI
   * - worst hold slack, slow and fast Liberty, 5 % derate
     - 0.264 ns
     - flow bench in CI
   * - routed layout
     - 34 um by 24.48 um
     - 464 um2 of cells, 80 % of the core (flow bench in CI)

A chain of 640 columns takes 2,560 clock periods, 2.56 ms, to load a new set
of codes.

10. Layout
==========

Three blocks are drawn, each by one Magic script from the kit's device
generators with fixed coordinates and no router, and each is checked by
Magic's full rules, the kit's KLayout deck and netgen LVS, extracted with
capacitance only and simulated from that extraction in every bench. A fourth
script, layout/felsa_column.tcl, stacks them with the trim register routed by
the flow into the whole column, which is checked and extracted in the same
way, register included. Each has a LEF abstract written from its GDS by
``make lef``, which also fails if one is wider than 34 um. The table below
gives their outlines, read from those LEF abstracts, and their areas as
signoff measured them.

.. list-table::
   :header-rows: 1
   :widths: 28 16 16 18 22

   * - Block
     - Width (um)
     - Height (um)
     - Area (um2)
     - Goal
   * - skimming core, skim_core
     - 34.00
     - 350.00
     - 11,900
     - at most 12,000 um2
   * - CTIA, ctia
     - 34.00
     - 173.78
     - 5,908.5
     - at most 6,800 um2
   * - bias generator, bias_gen
     - 32.53
     - 14.84
     - 482.75
     - none
   * - column, felsa_column
     - 34.00
     - 576.60
     - 19,604
     - at most 19,605 um2

The column's blocks are placed from the bottom up as the table below gives
them, each by its own origin, in the column's coordinates.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Block
     - Origin x, y (um)
     - Width (um)
     - Height (um)
   * - trim register, routed
     - 0, 0
     - 34.00
     - 24.48
   * - bias generator
     - 0, 27.88
     - 32.53
     - 14.84
   * - CTIA
     - 0, 46.92
     - 34.00
     - 173.78
   * - skimming core
     - 0, 226.00
     - 34.00
     - 350.00

The gaps between the blocks carry the joins. x leaves the CTIA's top edge on
met3 and enters the core's bottom edge on one 5.3 um met3 wire. The four CTIA
bias lines jog on met3 below the CTIA, kept 1.34 um from its capacitors. The
four code lines and ota_bias cross the bias generator and the CTIA in the
margins that Cint leaves, on met4 (code1 partly on met3), outside x's top
plates. vss and vdd run up the column's edges on met2 to the CTIA's buses and
across the gap above it to the core. vss, vdd, ctia_reset and vcm are
full-width met1 lines in that gap, and the register's control pins sit at
the column's side edges with trim_sdo level with trim_sdi, so that these
lines and the serial chain join where columns abut. bol_act, bol_blind and
vbias leave at the top edge, toward the array, and vout at the CTIA's top
edge. Every port of felsa_column is labelled in the top cell.

The skimming core is drawn by layout/skim_core.tcl. Its 207 mirror and trim
units (W = 2 um, L = 7 um) and two spare units held on mirror_in form one
common-centroid array of 11 columns by 19 rows at a 2.55 um column pitch,
between a dummy column at each side and a dummy at each end of every column,
cut by p-tap rows. Every slot and its point image carry the same net, so
that every net's centroid lies on the array's centre and the 1-unit leg sits
at the centre itself. The 2/1 cascodes form a second array in the same
columns below it, with the same symmetry, and the steering switches and the
complement inverters lie along the bottom edge over the code pins. The blind
loop and then the active loop lie above the array, each with its input pair
and its loads interdigitated between dummies, its slew boost beside the
pair and its pass device in its own n-well tied to the bolometer node. The
eight 30 um by 30 um compensation capacitors form one column over the arrays
and the blind loop, on one vdd plate. Every port and the internal nets that
the benches probe are labelled in the top cell.

The CTIA is drawn by layout/ctia.tcl within the 34 um column. Cint is one
column of eight units of 30 um by 20.58 um at a pitch of 21.5 um, their met3
bottom plates joined into one plate on vout and their met4 top plates into
one plate on x. Every device lies under that plate. From the top down there
are the reset switch with its two inverters, just below where x leaves on
met3, the input pair in two rows (ABBAABBA and BAABBAAB, end dummies on the
tail), the PMOS group in one n-well (five rows of folding sources, ABBA, and
two rows of PMOS cascodes, ABA and BAB, dummies at both ends), and the NMOS
group (cascodes, mirror sinks and tail). A p-tap ring closes each NMOS group
and an n-tap ring with bars between its rows closes the PMOS group. The
mirror sinks have no dummies, because an L = 4 um dummy at each end would
make their rows 34.6 um wide. x, sense, vcm, reset, vout and the supplies
leave at the top edge toward the core, and the four CTIA bias lines at the
bottom edge toward the bias generator. The extraction adds 450 fF between x
and vout to the units (design failures record, section 6.7).

The bias generator is drawn by layout/bias_gen.tcl. The reference XMref, its
copies XMsp and XMsc and the unit diodes XMota and XMnb form one row of seven
equal W = 2 um, L = 4 um units, turned alike and with a dummy at each end,
with the reference in the middle. The PMOS unit XMpb and its copies XMso,
XMsn and XMsk form one row of six W = 4 um, L = 4 um units with dummies, in
its own n-well. The two cascode replicas lie beside them. The units are not
interdigitated, because each is a single finger. The five output lines leave
at the top edge on met2 and ibias at the bottom edge.

The trim register is placed and routed by the stock OpenROAD flow
(flow/run.sh) in a die of 34 um by 24.48 um, seven rows of 66 sites at 80 %
density, with one met4 strap of each supply and its pins placed for the
column: the code lines on the top edge and the controls and the serial chain
on the side edges. Four kit cells whose GDS fails Magic's full rules
(licon.8a) are kept out of it. The column's netlist takes the register from
the flow's final netlist, so that LVS and every whole-column bench see the
routed cells, clock buffers included.

The pictures are drawn by ``make layout-plot`` (tools/layout_plot.py) from
the GDS that ``make layout`` builds. The column and the core are turned a
quarter, bottom edge to the left. The column comes first, then the core with
every layer and without the capacitors and the metals above met2:

.. image:: plots/layout_column.png

.. image:: plots/layout.png

.. image:: plots/layout_devices.png

The CTIA with every layer and without the capacitors and the metals above
met2, and the bias generator:

.. image:: plots/layout_ctia.png

.. image:: plots/layout_ctia_devices.png

.. image:: plots/layout_bias_gen.png

11. Open items
==============

The stretch row, input-referred noise over 10 kHz, is missed at every corner
and stands in the pending list of the sign-off configuration. The mirror and
the trim legs carry most of it (section 7). Three attempts on the schematic,
a mirror of twice the gate area, quieter bias OTAs, and both together, reach
at best 170 pA at tt, 86 pA at ss and 396 pA at ff, and none of them fits the
core's area goal (design failures record, section 5.4). The mirror's channel
noise, which none of them moves, stays above the target at tt and ff. The
locked limits now mark the row out of reach with those three attempts. No
other built row is open.

The column converter is not built, and the limits of its rows,
signoff/converter.limits.toml, are included by no configuration yet. Each of
those rows and blocks stands in the pending list. The CTIA's mirror sinks
have no dummies, and the bias generator's matched rows are single fingers in
a row rather than interdigitated. The column's supply lines are met2 lines
0.3 um wide, and columns abutted side by side have not been checked by DRC.
The trim DAC's DNL under mismatch at -20 C is met on the present draw of 20
samples, but about one such set in eight holds a sample beyond 0.3 LSB
(design failures record, section 1.6).

The flow extracts the routed register at one typical RC corner and times both
Liberty corners on it. The crossings of the specified ranges were run on the
extracted skimming core, CTIA and bias generator for the loops, dac,
ctia_stability, ctia_linearity and column benches and for the trim DAC under
mismatch, and not for the other benches (design review record, section 3). The noise is an estimate from .noise. The register's logic
bench runs the kit's functional cell models with a unit delay, and its
transistor-level check runs at tt only.
