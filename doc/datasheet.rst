.. ---------------------------------------------------------------------------
.. datasheet.rst   Felsa column readout datasheet
.. ---------------------------------------------------------------------------

====================
Felsa column readout
====================

1. Description
==============

Felsa reads one column of an uncooled microbolometer array on SKY130 with
1.8 V devices. Each bolometer is held at 0.5 V below vdd by its own bias loop,
a five-transistor OTA driving a pfet_01v8_lvt pass device, so the active
current i_a and the blind current i_b are set by the reference and the
resistances. A low-voltage cascode NMOS mirror sinks 0.92 i_b from the CTIA
input x, and a 4-bit binary trim DAC on the same mirror gate lines sinks a
further 0.01 code i_b. The CTIA integrates the residual

    i_res = i_a - (0.92 + 0.01 code) i_b

on a 10 pF cap_mim_m3_1 capacitor, so that vout = vcm - i_res t / Cint after
the reset is released. One trim LSB is 1 % of i_b at the same temperature and
supply, and because every skim leg is a copy of i_b, a trim made at 27 C holds
from -20 to 80 C. The trim code is shifted into a 4-bit register, MSB first,
and copied to the code latch by a load pulse. The register resets to code 8.

The skimming core (both bias loops, the blind mirror and the trim DAC) is
drawn in Magic, and every figure of a row that involves it comes from its
extracted netlist, with the bias generator, the CTIA and the register
simulated from their schematics with junction areas and estimated wire
loads. The error-and-noise model is not built yet, so no figure comes from
the model.

2. Pins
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
   * - trim_clk, trim_sdi, trim_load, trim_rst_n
     - digital input
     - register clock (rising edge), serial data (MSB first), load strobe
       (copies the shift register to the code latch on the next clock edge,
       during which the shift register holds), and asynchronous reset to code 8
   * - trim_sdo
     - digital output
     - last bit of the shift register, to the next column
   * - vout
     - analog output
     - CTIA output, 0.35 to 1.25 V, loaded by 1 pF

3. Conditions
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

The corners are tt (1.8 V, 27 C), ss (1.62 V, -20 C, high R and C) and ff
(1.98 V, 80 C, low R and C). Rows with a temperature list run at each of those
temperatures at every corner.

4. Characteristics
==================

The table below is the specification table of ``signoff run
signoff/felsa.toml`` in CI on a clean clone on 2026-12-20, at commit fc4a429.
Every bench simulated the skimming core from its extracted layout, with the
bias generator, the CTIA and the trim register from their schematics, so the
Source column reads "extracted core" for every measured row. The run ended in
SIGNOFF OPEN. Every transistor row is met. The rows of the model, the
register's logic bench and its flow are not built yet and stand in the
pending list, and the stretch noise row is missed. The last five rows are the
project's own, the one-code step that proves the CTIA's gain and the trim DAC
under 20 fixed-seed mismatch samples at -20 C.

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
     - extracted core
   * - Residual at nominal code, matched bolometers, mean and 3 sigma
     - at least -2, at most 2
     - 1.2588
     - %
     - ss vdd=1.98, 3sigma of 40 samples
     - extracted core
   * - Trim DAC LSB, share of the blind current
     - at least 0.9, at most 1.1
     - 1.0005
     - %
     - ff temp=-20
     - extracted core
   * - Trim DAC DNL, largest magnitude
     - at most 0.3
     - 0.0006422
     - LSB
     - ss temp=-20
     - extracted core
   * - Trim DAC monotonic over all 16 codes (1 = yes)
     - at least 1
     - 1
     -
     - tt temp=-20
     - extracted core
   * - Active bolometer bias loop phase margin
     - at least 55
     - 64.05
     - deg
     - ff temp=-20
     - extracted core
   * - Blind bolometer bias loop phase margin
     - at least 55
     - 74.77
     - deg
     - ff temp=-20
     - extracted core
   * - CTIA phase margin, worse of reset and integrate
     - at least 55
     - 70.08
     - deg
     - ff temp=-20
     - extracted core
   * - Both bolometer biases within 2.5 mV of 0.5 V after a supply ramp
     - at most 50
     - 17.45
     - us
     - ss
     - extracted core
   * - Whole column in transient, offset bolometer at its trim code
     - at least -1, at most 1
     - -0.05748
     - LSB
     - ff
     - extracted core
   * - Production trim sequence in transient through the trim register
     - at least -1, at most 1
     - -0.347
     - LSB
     - tt
     - extracted core
   * - CTIA deviation from a straight line, 0.35 to 1.25 V, 50 us
     - at most 0.5
     - 0.1261
     - %
     - ss
     - extracted core
   * - Supply current including both bolometers
     - at most 120
     - 31.265
     - uA
     - tt
     - extracted core
   * - Model against transistors, post-trim residual, share of blind current
     - at most 0.2
     - not built
     - %
     -
     - pending
   * - Trim register against its reference model, mismatches
     - at most 0
     - not built
     -
     -
     - pending
   * - Outputs unknown after reset in Icarus
     - at most 0
     - not built
     -
     -
     - pending
   * - Worst setup slack, slow and fast Liberty, 5 % derate
     - at least 0
     - not built
     - ns
     -
     - pending
   * - Worst hold slack, slow and fast Liberty, 5 % derate
     - at least 0
     - not built
     - ns
     -
     - pending
   * - Routing and DRC violations of the routed trim register
     - at most 0
     - not built
     -
     -
     - pending
   * - Input-referred current noise over 10 kHz, estimate from .noise
     - at most 80
     - 524.99
     - pA
     - ff
     - extracted core, stretch, missed
   * - Whole column, one-code step against 0.01 i_b t / Cint
     - at least 0.7, at most 1.4
     - 0.9988
     -
     - ff
     - extracted core
   * - Production trim sequence, step from the kept code toward vcm
     - at least 0.7, at most 1.4
     - 0.9989
     -
     - tt
     - extracted core
   * - Trim DAC LSB under mismatch, every sample
     - at least 0.9, at most 1.1
     - 1.0152
     - %
     - tt temp=-20 sample 16
     - extracted core
   * - Trim DAC DNL under mismatch, every sample
     - at most 0.3
     - 0.2722
     - LSB
     - ff temp=-20 sample 2
     - extracted core
   * - Trim DAC monotonic under mismatch, every sample (1 = yes)
     - at least 1
     - 1
     -
     - tt temp=-20 sample 1
     - extracted core

The noise figure is an estimate from .noise, because ngspice has no periodic
noise analysis. It integrates from 10 Hz, above the resonance of the bench's
1 GH holding inductor with Cint, to 10 kHz. The bolometers' own noise is read
apart (36 pA at tt, 19 pA at ss and 71 pA at ff) and is not in the figure.
The input-referred noise is 204 pA at tt, 96 pA at ss and 525 pA at ff.

The drawn core is signed off in its own configuration, ``signoff run
signoff/skim_core.toml``, in the same CI run, which ended in SIGNOFF PASS.
The table below gives its figures.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Check
     - Figure
     - Note
   * - Magic DRC (full rules) and the kit's KLayout deck
     - no error
     - antenna and density rules not run
   * - netgen LVS against cells/skim_core.spice
     - match
     - dummies dropped as shorted devices
   * - Area, skim_core.area_um2
     - 11,938 um2
     - goal at most 12,000 um2
   * - Worse phase margin of the two bias loops, core alone, extracted
     - 64.05 deg
     - ff, -20 C; at least 55

5. Curves
=========

Each plot is drawn by ``tools/plots.py`` from the same CI run, and names it.

Skimmed current against code at tt, from the dac bench:

.. image:: plots/dac.png

Loop gain of both bias loops at tt, -20 C and 80 C, from the loops bench:

.. image:: plots/loops.png

Residual of each of the 40 mismatch samples at -20 C and 80 C after a 27 C
trim, at ss and 1.62 V, from the trim bench:

.. image:: plots/trim.png

The production trim through the register in one transient at tt, from the
sequence bench. The tester tries codes 8, 12, 10 and 11, keeps 11 after the
final comparison with 10 and reads the residual from that integration. A last
integration at 10, the neighbour toward vcm, gives the one-code step:

.. image:: plots/sequence.png

6. Layout
=========

The skimming core is drawn by layout/skim_core.tcl from the kit's device
generators and measures 162.4 um by 73.5 um. The 207 mirror and trim units
(W = 2 um, L = 7 um) form one common-centroid array of 23 rows of 9 units with
a ring of dummies, cut by four p-tap columns, so that every net's centroid
lies on the array's centre and the 1-unit leg sits at the centre itself. The
cascodes, the steering switches and the complement inverters lie beside the
array. Both bias loops lie to its right, each with its input pair and its
loads interdigitated between dummies and its pass device in its own n-well
tied to the bolometer node. The eight 30 um by 30 um compensation capacitors
lie over the array and are reached on met5. Every port and the six internal
nets that the loops bench probes are labelled in the top cell.

The pictures are drawn by ``tools/layout_plot.py`` from the GDS that
``make layout`` builds, first with every layer and then without the
capacitors and the metals above met2:

.. image:: plots/layout.png

.. image:: plots/layout_devices.png

7. Open items
=============

The error-and-noise model, the comparison of model and transistors, the
register's self-checking bench, its reset test in Icarus, its OpenROAD flow
and the falling-edge trim_sdo stage are not built. The input-referred noise
misses the stretch target at every corner. Each of these stands in the
pending list of the sign-off configuration.
