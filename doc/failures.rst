.. ---------------------------------------------------------------------------
.. failures.rst   design failures met, with cause and fix
.. ---------------------------------------------------------------------------

=====================
Felsa design failures
=====================

1. Skimming core
================

1.1 Bias-loop phase margin with square loads
--------------------------------------------

The bias OTA first had pfet_01v8_lvt loads of W = 20 um, L = 20 um. A scratch
sweep at fs, 1.98 V and -20 C gave 60.3 degrees, only 5 degrees over the
limit. The cause was the OTA's mirror pole at the large, long loads. The loads
were redrawn at the same 400 um2 as W = 40 um, L = 10 um in four fingers,
which raised the margin by about 6 degrees at every corner. The systematic
offset rose from 0.36 to 0.9 mV, but both loops carry it, so it cancels in
the residual.

1.2 Model bins in scratch decks
-------------------------------

A scratch operating point of the trim DAC stopped with "Dsub is negative" in
bin 21 of nfet_01v8 on the 2-unit cascode (W = 4 um, L = 1 um, nf = 2).
Without ngspice's hsa compatibility mode the bin is chosen by the total width
and not by the finger width. Scratch decks now use the same start-up settings
as the benches, with which every unit lies in one bin.

1.3 Corner shift and mismatch follow instance width
---------------------------------------------------

The kit scales both the corner threshold shift and the mismatch draw of an
instance by its own width, through the factor 0.035 x 7 / W + 0.965 on the
delvto of sky130_fd_pr__nfet_01v8 (W in um). Legs written as N fingers of the
2 um unit were single instances of different widths, so each leg carried a
different share of the corner shift. At the skewed sections this was a
systematic leg error, and the 1-unit leg read 1.10 units at sf, 1.62 V and
-20 C without mismatch.

The mirror and the trim legs are now separate W = 2 um, L = 7 um unit
instances, as they are drawn and extracted. Every unit carries the same shift,
so the legs keep their ratios at every section. N unit instances draw N
independent mismatches, whose sum has the same relative spread as one device
of N times the area, only about 12 % wider because of the unit's own width
factor (1.09 against 0.97 for a wide device).

The table below compares both forms in the dac bench with 20 fixed-seed
mismatch samples at sf, 1.62 V and -20 C, on the schematic, both run on
2026-12-20. The finger form was run from a copy of commit 468a554 with
``signoff sim review/crossings.toml dac --corner sf_cold --at temp=-20
--samples 20``, and the unit form at commit c72492a by ``make crossings``.

.. list-table::
   :header-rows: 1

   * - Legs
     - Worst DNL (LSB)
     - 1-unit leg (units)
     - Samples over 0.3 LSB
   * - N fingers in one instance
     - 0.397
     - 1.05 to 1.13
     - 2 of 20
   * - N unit instances
     - 0.266
     - 0.95 to 1.04
     - none
   * - Drawn units, extracted core
     - 0.272
     - 0.94 to 1.06
     - none

The last row is the same command on the extracted core at commit cb0115f,
where every drawn finger is a device of its own.

1.4 Bias loops slow after a shorted row
---------------------------------------

The recovery bench switches both column lines from a good row to an open row
(1 GOhm), back to a good row, to a shorted row (1 kOhm) and back again, and
reads each bolometer's bias 5 us after each return against its settled value.
On the schematic with the five-transistor OTAs the open row was regulated
(0.5 nA) and cost at most 2.1 mV at ff, but after the shorted row the error
was 2.7 mV at ss, 18.6 mV at tt and 65.9 mV at ff. In the shorted row the
pass device carries about 170 uA, x and the mirror input rise to the rail,
and the OTA drives the pass-device gate down to about vdd - 1.2 V, 0.3 to
0.65 V below its working point. The tail alone slews it back at 1 uA over
7.3 pF, 0.14 V/us, and the line then settles with the loop's 150 to 250 kHz.

Each OTA first got an up-slew boost: a second input pair whose load takes
three quarters of its 2 uA tail, so it is idle within about 40 mV of balance,
and which then switches a current-limited pfet into the output. The limit on
the boost current was found by four runs of the recovery bench on the
schematic, worst error after the shorted row:

.. list-table::
   :header-rows: 1

   * - Boost current
     - tt (mV)
     - ss (mV)
     - ff (mV)
   * - unlimited (W = 4 um, L = 0.5 um)
     - -189.4
     - -306.1
     - 3.86
   * - 4 uA
     - 0.04
     - -33.7
     - 0.06
   * - 2 uA
     - -0.06
     - 1.36
     - -0.21
   * - 1 uA
     - -0.10
     - 0.66
     - 0.34

A strong boost overshoots on the active line, whose 3 pF is charged back by
the bolometer alone once the pass device is off (0.58 uA at -20 C, about
0.2 V/us), so the gate runs past its working point before the bias returns.
With the 1 uA up-boost drawn, the extracted core still missed the row at ff
by a little, 2.61 mV on the blind loop 5 us after the open row, where the
gate must fall 0.4 V at the tail's slew rate.

The boost was made two-sided. The other side of the boost pair has the same
load and steers the same 1 uA limiter through an nfet mirror out of the
output, through a pfet that stops it about a threshold above vss so that a
shorted row does not park the gate lower than before. Its first cut, with
the pfet current sources at L = 1 um, gave -9.1 mV at ss after the open
row. At L = 2 um (W/L 2/2, 3/2 and 2/2) the schematic gives at most 0.73 mV
at tt, ss and ff. Idle, the boost leaves the loop gain and the noise alone
(phase margins within 0.05 degrees, in_rms_pa 204.15, 95.90 and 524.73 pA at
tt, ss and ff against 204.1, 95.9 and 525.0 before, signoff sim on the
schematic), and it adds 3 uA to each OTA's supply current.

1.5 Recovery read at coarse steps
---------------------------------

The recovery bench first let ngspice take steps of up to 0.5 us. On the
extracted core the active loop then read -6.2 mV at ss after the open row,
and -0.96 mV with an estimated 50 fF more on x, a change that cannot move a
settled loop by 5 mV. The loop's closed-loop time constant is about 0.9 us,
so 0.5 us steps were too coarse. With steps of at most 0.1, 0.05 and 0.02 us
the same case reads 0.86, 0.60 and 0.42 mV. The bench now takes steps of at
most 20 ns over its 160 us, about 45 s a corner in CI.

1.6 Trim DAC mismatch draw after the redraw
-------------------------------------------

The mismatch draw of a sample follows the order of the devices in the
extracted netlist, so every redraw of the core draws the 20 samples of the
trim DAC rows afresh. With the first redraw at 34 um, sample 13 read a DNL of
0.3273 LSB at ff, 0.3266 at ss and 0.3269 at tt (-20 C), over the 0.3 LSB
bound, against 0.2423 at worst before. After the loops' slew boost was drawn,
which reordered the extraction, the worst reads 0.2489 LSB (ff, sample 16)
in CI at a3430bd. The trim DAC and the mirror did not change between these
draws. In the first draw at tt the legs of 1, 2, 4 and 8 units spread by
0.029, 0.046, 0.063 and 0.072 units (sigma) at -20 C, so the step from code 7
to 8, which sets the 8-unit leg against the other 7 units, has a sigma of
about 0.11 LSB. A sample lies beyond 0.3 LSB there with a probability of
about 0.6 %, so a set of 20 samples holds one with a probability of about
12 %. Halving that sigma would take units of four times the gate area, far
beyond the core's area goal, and a segmented DAC is ruled out by the
specification's binary weighting. The row is met by the present draw and is
left as it is.

2. CTIA and bias generator
==========================

2.1 Cascode gate from a weak diode
----------------------------------

The first CTIA cascode gates came from lone long diodes (W = 1 um, L = 16 um).
At ss and -20 C the folding sources had 0.52 V of drain, and the output stage
lost gain above 1.0 V. A lone diode does not track the saturation voltage of
the devices below a cascode. Each cascode line is now a long device in triode
under a copy of the OTA's cascode at its own current density, which leaves the
sources and sinks 0.13 to 0.26 V of drain at every corner.

2.2 Input-pair tail headroom
----------------------------

With an input pair of W = 40 um, L = 1 um the tail had 0.265 V at ss and
-20 C, against the 0.25 V that the architecture requires. The pair was widened
to W = 80 um in 16 fingers, which moved the common source up to 0.292 V.

2.3 Linearity window across the reset edge
------------------------------------------

The first line fit gave 0.58 % at tt. Its windows held the reset edge, where
the switch starts to close before the pin reaches mid-supply. The windows now
open only while the reset pin is below 10 % of its high level, and the reset
residue is read from where it falls below 90 %.

2.4 Integrate-phase loop gain below 1 kHz
-----------------------------------------

At 80 C the integrate-phase loop gain had 49 degrees of lead at 100 Hz,
because the core's output resistance on x lifts it at low frequency, and the
phase-margin code rightly refused a loop gain that does not start near zero
phase. The sweep now starts at 1 kHz, where the phase is within 2.3 degrees of
zero at ff and 80 C.

2.5 Bias generator over its current budget
------------------------------------------

The bias generator draws 6.2 uA at tt including its reference, against a
budget of 6 uA, because of channel-length modulation in its 1:1 copies.
Halving the cascode replica legs put the PMOS replica into a narrow model bin
and left the folding sources 0.07 V of drain, so it was reverted. The whole
column stays far inside the supply-current row (31.3 uA against 120 uA at tt,
from ``signoff sim signoff/felsa.toml supply --corner tt``).

3. Trim register and benches
============================

3.1 Flops shifting two places in one edge
-----------------------------------------

In ngspice the register loaded 0011 in place of 1011, and in the whole column
it held code 0 in place of 8. With a 1 ns step across a 5 ns clock edge, one
flop's new output and the next flop's capture fall in the same step, so data
moved two places in one edge. Tighter tolerances and Gear integration did not
help. The register check puts extra breakpoints every 0.25 ns from 1.5 to
4.5 ns into each rising clock edge, as the sequence bench first did. The
sequence bench also checks the code pins in every slot, which catches the
failure when the breakpoints are removed.

The column bench at ss (1.62 V, -20 C) then loaded code 7 in place of 11. At
the falling clock edge before the load edge, 2 ns steps let data race through
the flops, so the shift register moved one place while trim_load rose. The
column bench and the sequence bench now put breakpoints every 0.25 ns from
1.5 to 12 ns into both edges of every clock period in which the register is
clocked, and the column bench loads code 11 at tt, ss and ff.

3.2 Shared-library runs without the start-up file
-------------------------------------------------

Run through libngspice, the sequence bench stopped with "Dsub is negative".
The shared library does not read signoff's start-up file, so hsa compatibility
was off. The bench now replays that file's lines before loading its deck.

3.3 Residual against a nominal Cint
-----------------------------------

The column bench first converted the vout slope to current with a nominal
10 pF, but Cint is about 11.3 pF at the high-capacitance corner, which scales
the residual by 13 %. The bench now sums the capacitance of Cint's eight kit
capacitors at the corner. The sequence bench reads the same sum from the
simulator after its transient, so it gives the right figure at any corner.

3.4 Noise totals lost between plots
-----------------------------------

The noise bench kept its first total in a vector of the first noise plot,
which the second analysis hid, so the figure could not be printed. The first
total is now kept in a control variable.

3.5 Dead CTIA read as a zero residual
-------------------------------------

The column bench loads code 11 against Ra = Rb / 1.03, where the ideal
residual is zero, so a CTIA stuck in reset or a Cint off by a factor of 2 still
met the column residual row. In the sequence bench a flat vout drops every bit
and also reads zero. Both benches now integrate once more at the neighbouring
code toward vcm and print the difference of the two integrations against
0.01 i_b t / Cint as step_ratio, which a row of the project's own holds between
0.7 and 1.4. The bench prints a failing ratio for a flat or scaled vout
instead of stopping, because a fault that crashes the bench is not counted as
caught.

On 2026-12-20 at commit c72492a, on the schematic, the ratio read 0.999 at tt,
ss and ff in the column bench, 0.998 to 1.000 at every crossing, and 0.999 in
the sequence bench at tt. A reset driver with its input tied to vdd is kept as
a planted fault. Under it the column bench read residuals below 2e-10 LSB,
which meet the residual row, and step ratios below 5e-10 in magnitude at tt,
ss and ff, which fail the step row.

3.6 Launch delay read early without falling-edge breakpoints
-------------------------------------------------------------

With trim_sdo launched on the falling edge, the register check first read the
delay from the falling clock edge to trim_sdo as 0.62 ns at tt, because
ngspice stepped across the edge in one step. The falling edges now get the
same breakpoint corners as the rising ones, and the check read 0.96 ns. The
stage takes a bit that settled half a period earlier, so the coarse steps did
not move a bit, only the measured delay.

3.7 Shared-library value kept from a failed let
-----------------------------------------------

The shared-library driver reads a value by letting a vector and echoing it.
It searched for errors only in the output of the echo, while a let that fails
reports its error and leaves the vector with its earlier value. An expression
that named no device therefore returned the previous figure without an error.
The driver now reads the output from before the let, and a test asks for an
unknown capacitor after a known one and must fail. No bench had given a wrong
figure through it, because each one read a single value after its run.

3.8 Tester decision before its breakpoint was accepted
-----------------------------------------------------

With trim_sdi moved onto the falling clock edge, the sequence bench chose each
code at the first source request past the slot's start, and stopped at 120 us
with "vout at 120.000 us is asked for before it was simulated". ngspice lands
on a breakpoint a few ulps away from the corner written in the deck (at
1.2000000000000002e-4 s for 1.200000000e-04) and asks for the external
sources there before it accepts the point. The tester now treats moments
within 1 fs as equal, both when it chooses a code and when it reads vout.

3.9 Short steps held over the whole column run
----------------------------------------------

The column bench's two transients of 125 us took about 31,000 points each and
23 minutes at each of tt, ss and ff on the extracted core (signoff sim at
f2aa94a, 2026-12-21, with other runs loading the machine). Two things kept the
step short. The step was capped at the tran step of 20 ns, because ngspice
takes that step as the maximum when it is below a fiftieth of the run, and the
guard PWL repeated its corners every microsecond to the end of the run. The
bench now runs one transient of 180 us. It stops after the first integration,
sets the neighbour's middle bits through two controlled bench sources, deletes
the stop and resumes. Guard corners sit only at the 20 edges of the two clock
bursts, and the maximum step is 2 us elsewhere. A run takes about 3,530 points
and 2 minutes at each corner, with the same figures (signoff sim on the tree
of commit 0df942e). With steps this long the start-up time read at the next
point was up to 0.25 us late, so the crossing of the band's edge is now
interpolated between two points.

3.10 Cint lost when the CTIA was extracted
------------------------------------------

The column and sequence benches summed Cint from the eight kit capacitors by
their schematic names (xcint1 to xcint8). An extracted CTIA names its devices
by number, so those names no longer exist. Both benches now list every
capacitor with ngspice's show command and sum the kit units that lie directly
in the CTIA. The plain listing cuts each name to 21 characters, which left
every unit named c.xcolumn.xctia.xcint, so the listing is written with altshow
set, which prints each name whole. The column bench on the schematic gave the
same figures as before the change (tt, 10 pF from 8 units).

3.11 CTIA nets inside the column netlist lost on extraction
-----------------------------------------------------------

signoff finds an inner net of a drawn block by its schematic name only where
the block is placed at the deck's top level, as the loops bench places the
core. The ctia_linearity bench reached the CTIA through column_op, so on the
extracted CTIA its tail probe v(xcolumn.xctia.xota.tail) named no vector and
every run failed (make crossings at 179bbe7, six of six cold crossings). The
nodeset on the CTIA's mirror node was dropped the same way with a warning, so
every operating point of the dac bench fell back to gmin stepping again. The
ctia_linearity bench now places the column's blocks at its top level, and the
nodeset names the node both ways, the extracted name joining the levels below
the CTIA by underscores. A test checks that every nodeset names a net of the
schematics, or a net of a drawn block as its extraction names it, and that
each amplifier node of the CTIA is named both ways.

3.12 Dead-CTIA fault planted in a schematic that no bench reads
---------------------------------------------------------------

The planted fault ctia_reset_tied_high tied the first reset driver's input
to vdd in cells/ctia.spice. Once the CTIA has its layout key, every bench
simulates its extraction, so that patch would no longer reach the column
bench and the fault would go uncaught. The fault is now the same slip made in
layout/ctia.tcl, where the driver's gate pad is strapped to the vdd rail in
place of its via to the reset line, and its build redraws the layout. On a
patched copy the column bench read a step ratio of 8.6e-5 at tt, and CI at
bd34785 read 2.4e-5 to 2.1e-4 at tt, ss and ff. For the same reason the
ctia_linearity bench no longer reads the tail's saturation margin from @m
device parameters, which an extraction lacks, and prints the tail's
drain-source voltage from its net.

4. Drawn skimming core
======================

4.1 Array rows far from a substrate tap
---------------------------------------

A row of the mirror and trim array is 86 um long, and the first drawing had
its p-taps only in the guard ring, so Magic reported 150 LU.2 errors
(n-diffusion more than 15 um from a substrate tap). Four p-tap columns now cut
every row into five pieces.

4.2 Inverter sources tied through the substrate only
----------------------------------------------------

The nfets of the trim DAC's complement inverters first reached vss only
through their local taps, that is through the substrate, which signoff's LVS
reads as an open source. Their sources now run to the guard ring on metal as
well.

4.3 Painting inside Tcl namespaces in batch Magic
-------------------------------------------------

In batch mode the plain box and paint commands did nothing inside a proc of a
Tcl namespace, and no error was given. The layout script calls magic::box,
magic::paint and magic::label throughout.

4.4 Loop turned upside down by selection
----------------------------------------

The blind loop was first drawn and then turned upside down with select area
and upsidedown, so that its vss and ota_bias ends would face those of the
active loop. Magic's DRC then found 50 errors inside the turned loop (local
interconnect and contact spacing, diffusion spacing, layers that abut between
subcells). The same drawing without the turn was clean, so the turn caused
them, but its cause inside Magic was not traced. Both loops now keep the
orientation in which they are drawn, and vss and ota_bias climb past the blind
loop's NMOS column on met3, outside the capacitor block.

4.5 Vias under the compensation capacitors
------------------------------------------

The first vias from the capacitors' vdd plate down to the loops' vdd runs lay
under the capacitors, which breaks capm.8 (via2 to capm spacing). The plate is
now carried on met3 to the right of the capacitor block, to each loop's lower
vdd run.

4.6 Upper vias drawn at their cut size
--------------------------------------

Magic draws via3 and via4 as contact areas that include the metal enclosure,
so a via4 painted at the 0.8 um cut failed via4.1 with via4.4 (1.18 um), and a
via3 of 0.2 um failed its 0.32 um. Both are now painted at those sizes.

4.7 Operating points slowed by reparsing
----------------------------------------

The dac bench set each code with alterparam and reset before its operating
point. A reset parses the netlist again, which took 8 to 11 s with the
extracted core's 640 devices against about 1.3 s for the operating point
itself, so one run of sixteen codes took 147 s at tt. The code sources are now
altered in place and the run takes 33 s. Both times were read with ngspice's
rusage on one deck outside signoff, on 2026-12-20.

4.8 Operating points that always fell back to gmin stepping
------------------------------------------------------------

Every operating point of the dac bench went to dynamic gmin stepping, about
620 Newton iterations and 2.5 s each on the extracted core, so one run of
sixteen codes took about 40 s alone and the dac bench 74 core-minutes in CI.
Each op starts its devices from ngspice's default voltages, and from there
Newton drove the inner node of each low-voltage cascode mirror (bottin in the
blind mirror, sink_a in the CTIA OTA) tens to hundreds of volts negative,
and at some mismatch samples rang on the CTIA switch drive vclose_n between
-0.85 V and 0.39 V. A dc sweep does not help, because in ngspice 45 each
sweep point costs a whole cold start. The blocks were found by taking the
bench apart on the schematic with gmin stepping, source stepping and the
transient fallback turned off, so that ngspice names the nodes that failed.
Nodesets now start the bolometer nodes at vdd - 0.45 V, x and vout at vcm,
both mirror inputs just above their solutions (0.55 V and 0.75 V) and the
switch drive at its rails. Nodesets below the solutions fail. Each op then
takes about 25 iterations, and the dac figures moved by at most 6e-6 LSB
(18 runs at tt, ss and ff, 2026-12-21). The dac, residual and model block
benches use them. The trim bench does not, because with them its residuals
moved in the fourth decimal, and its figures are kept exactly as they were.

5. Model
========

5.1 Noise generators named two ways
-----------------------------------

The model bench reads each device's integrated input-referred noise from
ngspice's noise summary. ngspice names a MOSFET's generators after the device
with a dot (inoise_total.m.x1.msky130_fd_pr__nfet_01v8.id) and a resistor's
with an underscore (inoise_total_r.xbol.ractive_thermal). The first reader
took only one form and lost the resistors, which the bench's own sum check
showed: the devices read added up to 203.7 pA against a total of 206.8 pA at
tt, the difference being the two bolometers. Both forms are now read, and the
bench fails when the block contributions do not add up to ngspice's total
within 1 %.

5.2 Systematic mirror error taken for mismatch
----------------------------------------------

The model scales the mirror ratio's and each leg's departure from its nominal
value by 1/T from 27 C, which holds for a threshold mismatch in weak inversion.
Under the planted fault mirror_output_ninety_units, which draws the mirror
with 102 input and 90 output units, the departure of 0.04 is systematic and
does not scale, and the model bench read 0.73 to 0.74 % of i_b against
0.2 % at -20 C and -0.57 % at 80 C, at tt on two samples (signoff sim on a
patched copy, 2026-12-21). On the healthy design the worst disagreement over
the sampled columns is 0.034 % (section 7 of the datasheet). The scaling is
kept, because the design's own departures are mismatch. A column whose
mirror carries a systematic error shows it as a model disagreement.

5.3 Noise above the stretch target
----------------------------------

The stretch row asks for at most 80 pA over 10 kHz, and the macro reads
204 pA at tt, 96 pA at ss and 525 pA at ff (noise bench, CI at 2eb0440). The
model bench's .noise run splits the tt figure by block and by generator on
its first sample: the mirror and the trim legs give 137 pA of channel noise
and 128 pA of flicker noise, and each bias loop 31 pA of channel noise and
47 pA of flicker noise. The channel noise of the mirror alone lies above the
target, because its floor is the shot noise of the input and the output side,
about 2 x 2 q i_b, or 105 pA at tt in weak inversion and about 80 pA in
moderate inversion. No attempt to lower it has been made. Moving the mirror
toward moderate inversion raises its mismatch share of the residual, which
the trim yield and the residual before trim depend on, and the flicker share
needs several times the gate area that the drawn core holds. The row is a
stretch row and gates nothing, so it stays printed as missed.

5.4 Three attempts at the noise row
-----------------------------------

Three changes aimed at the excess over the mirror's channel noise were
simulated on copies of the schematic. Each is kept as a patch against the
cells in review/noise, and none of them is part of the design:

* (a) Every mirror and trim unit is W = 2.8 um, L = 9.8 um, which is 1.96
  times the gate area at the same W/L, and every cascode unit is 2.8/1.4.
* (b) Each bias OTA has a tail of two ota_bias units (2.0 uA), an input pair
  of W = 32 um, L = 16 um in two fingers (512 um2 at W/L 2, today's inversion
  level at twice the current) and eight compensation units of 1.82 pF, which
  is about gm,in / (2 pi 0.2 MHz) at sf and -20 C. The loads stay at 400 um2.
* (c) Attempts (a) and (b) together.

Larger loads at the same W/L were dropped from (b). In scratch runs with the
input pair at W = L = 16 um, loads of W = 56 um, L = 14 um lowered the active
loop's phase margin from 63.7 to 59.1 degrees (loops bench at sf, 1.62 V and
-20 C) and left the noise at 196.0 pA against 196.1 pA (model bench at tt),
both without mismatch on the schematic at commit b9edbf3.

Every figure in the table below is from the schematic, because no attempt has
been drawn. Each was printed by signoff sim with --schematic on 2026-12-21,
at commit b9edbf3 with the attempt's patch applied, and the reference is the
same commit unpatched. Each row names its bench, its corners and its number of
mismatch samples. The model bench ran without mismatch, and the split into
channel and flicker noise was read from the same run's noise summary. The
core areas of the attempts are estimates from the floor plan of the drawn
core.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (bench, corners, samples)
     - Reference
     - (a)
     - (b)
     - (c)
   * - Noise at tt, ss and ff in pA (noise, no mismatch)
     - 204.2, 95.9, 524.7
     - 183.6, 89.2, 467.3
     - 192.2, 93.3, 462.3
     - 170.3, 86.5, 395.9
   * - Mirror and legs at tt, channel and flicker in pA (model, no mismatch)
     - 137.5, 128.4
     - 137.8, 91.9
     - 137.5, 128.4
     - 137.8, 91.9
   * - Each bias loop at tt, channel and flicker in pA (same run)
     - 31.1, 46.6
     - 31.1, 46.6
     - 21.9, 16.9
     - 21.9, 16.9
   * - Mirror and legs, and each loop, at ss in pA (same run)
     - 92.5, 17.8
     - 85.5, 17.8
     - 92.5, 8.5
     - 85.6, 8.5
   * - Mirror and legs, and each loop, at ff in pA (same run)
     - 437.8, 204.5
     - 367.1, 204.5
     - 438.0, 104.5
     - 367.3, 104.5
   * - Trim yield (trim, ss, 40 samples)
     - 40 of 40
     - 40 of 40
     - 40 of 40
     - 40 of 40
   * - Worst residual after trim at -20 C and 80 C in LSB (same run)
     - -0.594, 0.536
     - -0.504, 0.549
     - -0.532, 0.622
     - -0.565, 0.551
   * - Drift from the 27 C residual at -20 C and 80 C, 2 sigma in LSB
       (same run)
     - 0.146, 0.132
     - 0.102, 0.090
     - 0.156, 0.142
     - 0.110, 0.098
   * - Residual before trim, worst of mean and 3 sigma in % (residual, ss at
       1.62 V and 1.98 V, 40 samples)
     - -1.53
     - -1.16
     - -1.54
     - -1.13
   * - Worst DNL in LSB (dac, tt, ss and ff at -20 C, 20 samples)
     - 0.268
     - 0.186
     - 0.268
     - 0.185
   * - Worst DNL in LSB (dac, sf and fs at -20 C and 1.62 V, fs at 1.98 V,
       20 samples)
     - 0.269
     - 0.186
     - 0.268
     - 0.185
   * - Phase margin of the active and blind loop in degrees (loops, sf at
       1.62 V and -20 C, no mismatch)
     - 68.1, 77.7
     - 68.1, 77.7
     - 63.9, 72.0
     - 63.9, 71.8
   * - Diode-side and output-side headroom margin of the active loop in V
       (same run)
     - 0.348, 0.145
     - 0.348, 0.145
     - 0.306, 0.143
     - 0.306, 0.143
   * - Worst loop phase margin in degrees (loops, tt, ss and ff at -20 C and
       80 C, no mismatch)
     - 63.4
     - 63.4
     - 58.5
     - 58.5
   * - Worst loop phase margin in degrees (loops, the ten crossings at their
       own temperature, no mismatch)
     - 65.4
     - 65.4
     - 60.3
     - 60.3
   * - Worst start-up in us (column, tt, ss and ff)
     - 16.9
     - 23.4
     - 18.9
     - 23.2
   * - Residual in LSB (sequence, tt)
     - -0.345
     - -0.339
     - -0.344
     - -0.338
   * - Worst model agreement in % (model, tt, ss and ff, 4 samples)
     - 0.027
     - 0.018
     - 0.025
     - 0.016
   * - Supply current in uA (supply, tt)
     - 31.3
     - 31.3
     - 33.4
     - 33.4
   * - Core area in um2
     - 11,938 drawn
     - about 17,000
     - about 18,000
     - about 21,500

Attempt (c) gives the best figure at every corner, 170 pA at tt, 86 pA at ss
and 396 pA at ff, and the row is missed at all three. Every attempt keeps
every row that was run, at every corner and sample listed above, and keeps the
trim-drift budget of the architecture (section 5.3), which allows 0.17 LSB of
drift at 2 sigma and 0.15 LSB of systematic drift. Without mismatch the drift
after trim stays below 0.01 LSB in all four (trim bench at ss). The larger
mirror of (a) and (c) also cuts the drift after trim by 25 to 32 %, the
residual before trim by about a quarter and the worst DNL by about a third.
The ctia_stability, ctia_linearity, logic and flow rows were not run, because
the attempts leave those blocks unchanged, and nothing was run on an extracted
core.

No attempt keeps the core's area goal. The drawn core is 162.4 um by 73.5 um,
62 um2 below the 12,000 um2 goal, which would hold mirror units with about
2 % more gate area at the same W/L, so none of the three is carried into a
redraw. The array grows by its eleven unit fingers and ten cascode fingers
per row in width and by its 25 rows in height, each added compensation unit
takes a slot of 32.3 um by 32.0 um, and the larger input pair is taken to
widen each loop's NMOS column from 9.5 um to about 36 um. On that basis (a)
is about 197 um by 86 um, (b) about 272 um by 66 um with the capacitors in
two rows of eight over the array and both loops in one row, and (c) about
224 um by 96 um with the capacitors in three rows of six.

What remains is channel noise, which no attempt moved. The mirror's channel
noise reads 137.5 pA at tt in the kit's model, above the 105 pA floor of
section 5.3, because the units keep their W/L and current. In (c) the channel
generators alone add up to 141 pA at tt, 78 pA at ss and 297 pA at ff, so no
further cut in flicker noise can meet the row at tt or ff. The mirror's
flicker noise fell as the square root of its gate area in (a). At ss the row
would need the mirror's flicker noise at about 15 pA against 36 pA in (c),
which is about eleven times today's gate area.

6. Drawn CTIA and bias generator
================================

6.1 Cint squares too tall for the column
----------------------------------------

Eight 24.85 um square units stacked in one column of the 34 um width need
about 7,100 um2 with their plate margins, against the CTIA's area goal of
6,800 um2. The units are now 30 um by 20.58 um, the same area within 0.02 %
(4,939.2 against 4,940.2 um2 in all), at a pitch of 21.5 um. The drawn CTIA
measures 34.0 um by 173.8 um, 5,908.5 um2.

6.2 Switch risers too near the pfet's contacts
----------------------------------------------

The met1 risers that join the reset switch's halves to x and vout were first
placed at the offset that suits the 0.15 um devices, 0.085 um from the
contact columns of the 0.35 um switch pfet (met1.2). They now stand 0.75 um
to each side of the switch.

6.3 Notch left by a via pad
---------------------------

A via pad 0.125 um below a met1 stub on the same riser left a notch that
Magic counts as a met1 spacing error. The via was lowered by 0.1 um.

6.4 Unused gate contact pads below the minimum met1 area
--------------------------------------------------------

The gencells of the 0.15 um and 0.35 um switch and driver devices leave their
unused gate contact pads below the minimum met1 area (met1.6). They are
widened to 0.4 um.

6.5 PMOS rows far from an n-tap
-------------------------------

The middle rows of the CTIA's PMOS group (folding sources and cascodes) lay
16 um from the n-tap ring, against 15 um (LU.3). N-tap bars now run between
the PMOS rows.

6.6 Tap implant past the outline
--------------------------------

The bias generator's p-tap ring first sat on the cell's left and bottom
edges, so its implant reached 0.13 um beyond them and the LEF gave an origin
of 0.13 um by 0.13 um. The ring was moved 0.13 um inward.

6.7 Overlap capacitance between x and vout
------------------------------------------

Magic's extraction of the CTIA gives 450 fF between x and vout beside the
eight Cint units, 4.5 % of Cint, from the met4 of the top plates over the
met3 of the bottom plate across the capacitor area. The compensation
capacitors of the drawn core show the same (341 fF a group). Whether the
extraction counts an overlap that capm shields was not traced. The column and
sequence benches divide by the sum of the kit units, so the step ratio on the
extracted column reads 0.955 against 0.999 on the schematic (column bench at
tt), and a residual is read 4.5 % low. Both rows hold by a wide margin.

7. Column stack
===============

7.1 Kit cells that fail Magic's full rules
------------------------------------------

The column's DRC reads the routed register's GDS with the kit's cells in it,
and Magic's full rules found licon.8a inside four of them (a2111oi_0,
buf_16, clkdlybuf4s15_1 and clkdlybuf4s18_1), which the flow had picked. The
flow now keeps them out (DONT_USE_CELLS), and the column's DRC is clean.

7.2 Register pins wider than their routes
-----------------------------------------

The flow draws each pin a little past the end of its route on the pin layer
alone. The column's first code lines met the register's pins at the route's
end, so LVS split the four code nets in two. No check without the core
showed it, because the code lines end at the core. The column script now
covers the whole pin with its met2.

7.3 Seven rows at the placer's density
--------------------------------------

In a die 34 um wide the register placed and routed cleanly in 7 to 14 rows
and failed placement in 6. Below 14 rows the placer raised the target
density of 0.40 on its own, and at 7 rows it needs 0.79, so the setting was
raised to 0.80 and the die kept at 7 rows (24.48 um).

7.4 Cint not found in the whole extraction
------------------------------------------

The column bench found Cint as the kit capacitors inside the CTIA's
instance, xcolumn.xctia. The extraction of the whole column is flat, so no
capacitor lay there and the post script stopped. Cint is now summed from the
kit units between the column's x and vout, found by their nodes in an
expanded listing (listing e), in every netlist the column bench and the
sequence bench see: schematic, extracted blocks or the whole extraction.
