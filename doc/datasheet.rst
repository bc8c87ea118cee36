.. ---------------------------------------------------------------------------
.. datasheet.rst   Felsa column readout datasheet
.. ---------------------------------------------------------------------------

=================================
Felsa column readout, first cut
=================================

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

Every figure in this document comes from the schematic, simulated with
junction areas and estimated wire loads. The skimming core is not drawn yet,
so no figure comes from an extracted layout, and the error-and-noise model is
not built yet, so none comes from the model.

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
signoff/felsa.toml`` in CI on a clean clone on 2026-12-20, at commit f8501a4.
The run ended in SIGNOFF OPEN. Every transistor row is met on the schematic;
the rows of the model, the register's logic bench and its flow are not built
yet and stand in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 40 16 12 8 24

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
   * - Columns within 1.0 LSB at -20 C and 80 C after a 27 C trim
     - at least 0.95
     - 1
     -
     - ss, mean of 40 samples
   * - Residual at nominal code, matched bolometers, mean and 3 sigma
     - -2 to 2
     - -1.352
     - %
     - ss, 1.62 V, 40 samples
   * - Trim DAC LSB, share of the blind current
     - 0.9 to 1.1
     - 1.014
     - %
     - ff, -20 C
   * - Trim DAC DNL, largest magnitude
     - at most 0.3
     - 0.123
     - LSB
     - ff, -20 C
   * - Trim DAC monotonic over all 16 codes
     - 1
     - 1
     -
     - every corner
   * - Active bias loop phase margin
     - at least 55
     - 63.1
     - deg
     - ff, -20 C
   * - Blind bias loop phase margin
     - at least 55
     - 74.4
     - deg
     - ff, -20 C
   * - CTIA phase margin, worse of reset and integrate
     - at least 55
     - 68.9
     - deg
     - ff, -20 C
   * - Both bolometer biases within 2.5 mV of 0.5 V, from the start of the
       supply ramp
     - at most 50
     - 16.8
     - us
     - ss
   * - Whole column in transient, Ra = Rb / 1.03, code 11 through the register
     - -1 to 1
     - -0.167
     - LSB
     - ff
   * - Production trim sequence through the register, Ra = Rb / 1.027
     - -1 to 1
     - -0.345
     - LSB
     - tt
   * - CTIA deviation from a straight line, 0.35 to 1.25 V, 50 us
     - at most 0.5
     - 0.126
     - %
     - ss
   * - Supply current including both bolometers
     - at most 120
     - 31.3
     - uA
     - tt
   * - Input-referred current noise over 10 kHz, estimate from .noise
       (stretch), bolometers excluded
     - at most 80
     - 525
     - pA
     - ff (96 at ss, 204 at tt): missed

The noise figure is an estimate from .noise, because ngspice has no periodic
noise analysis. It integrates from 10 Hz, above the resonance of the bench's
1 GH holding inductor with Cint, to 10 kHz. The bolometers' own noise is read
apart (36 pA at tt, 19 pA at ss and 71 pA at ff) and is not in the figure.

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
final comparison with 10, and reads the residual from the last integration:

.. image:: plots/sequence.png

6. Open items
=============

The skimming core is not drawn, so there is no DRC, LVS or extracted figure
and no area figure. The error-and-noise model, the comparison of model and
transistors, the register's self-checking bench, its reset test in Icarus and
its OpenROAD flow are not built. The input-referred noise misses the stretch
target at every corner. Each of these stands in the pending list of the
sign-off configuration.
