<!-- ------------------------------------------------------------------------
     README.md   Felsa column readout, overview and quick start
     ------------------------------------------------------------------------ -->

# Felsa

Felsa is a transistor-level hard macro on SKY130 (1.8 V devices, 1.62 to
1.98 V, -20 to 80 C) that reads one column of an uncooled microbolometer
array, for cameras that have no thermoelectric cooler. Two OTA loops force
0.5 V across an active and a blind bolometer through PMOS pass devices, so
both currents are set by the bench reference and the resistances and not by a
threshold. A low-voltage cascode NMOS mirror copies the blind current, a 4-bit
binary trim DAC drawn from the same mirror sets the skim to
(0.92 + 0.01 code) of it, and a CTIA integrates the residual on 10 pF.
Because the skim is a copy of the blind current, a trim made at 27 C holds
over temperature: the main figure is the residual after a 27 C trim, within
1.0 LSB at -20 C and 80 C on 38 of 40 mismatch samples. The skimming core is
drawn in Magic and simulated from its extracted netlist. An error-and-noise
model, fed by block benches on the same netlist and mismatch draw, carries the
trim over a 640-column array. The 4-bit trim register shifts on the rising
edge of its clock and passes its last bit to the next column on the falling
edge; it is checked in Icarus and placed and routed by the stock OpenROAD
flow.

## 1. Block diagram

```
        vdd ──┬───────────────────────────────┬── vdd
             [Ra] active                     [Rb] blind          bolometers (bench)
              │ bol_act                       │ bol_blind
   vbias ──►[bias OTA]──► pass           pass ◄──[bias OTA]◄── vbias     bias loops
              │                               │
              x ◄──── 0.92 i_b main output ───┤
              x ◄──── 1, 2, 4, 8 % legs ──────┤  blind mirror and trim DAC
              │                                     ▲ code[3:0]
     vcm ──►[CTIA, Cint 10 pF, reset]──► vout       │
               ctia_reset                      [trim register] ◄── trim_clk, trim_sdi,
                                                     │             trim_load, trim_rst_n
                                                     └──► trim_sdo (falling edge)
```

| Block          | File                        | Content                                                    |
|----------------|-----------------------------|------------------------------------------------------------|
| bias OTA       | cells/bias_ota.spice        | 5-transistor OTA, 7.3 pF, slew boost idle near balance     |
| bias loop      | cells/bias_loop.spice       | OTA and pfet_01v8_lvt pass device of W/L 1,000             |
| blind mirror   | cells/blind_mirror.spice    | low-voltage cascode, 100-unit input, 92-unit output        |
| trim DAC       | cells/trim_dac.spice        | 1, 2, 4 and 8-unit legs steered to x or dumped to vdd      |
| skimming core  | cells/skim_core.spice       | both loops, the mirror and the DAC; drawn in Magic         |
| bias generator | cells/bias_gen.spice        | 1 uA reference split into tails and cascode lines          |
| CTIA OTA       | cells/ctia_ota.spice        | folded cascode, nfet_01v8_lvt input pair                   |
| CTIA           | cells/ctia.spice            | OTA, Cint of 8 cap_mim_m3_1 units, lvt reset switch        |
| trim register  | rtl/trim_register.sv        | shift register, code latch, falling-edge trim_sdo stage    |
| column         | cells/felsa_column.spice    | top level; the routed register is its last instance        |
| core layout    | layout/skim_core.tcl        | Magic script of the skimming core, 34 um x 350 um          |
| CTIA layout    | layout/ctia.tcl             | Magic script of the CTIA, 34 um x 174 um                   |
| bias layout    | layout/bias_gen.tcl         | Magic script of the bias generator, 33 um x 15 um          |
| column layout  | layout/felsa_column.tcl     | the blocks and the routed register stacked, 34 um x 577 um |
| drawing        | layout/draw.tcl             | drawing procedures shared by the block scripts             |
| register flow  | flow/run.sh                 | stock OpenROAD flow, 34 um die, two Liberty corners, 5 % derate |
| model          | felsa/model.py              | error-and-noise model; tools/trim.py trims 640 columns     |

Three blocks are drawn, each by one Magic script from the kit's device
generators, and a fourth script stacks them with the routed trim register
into the whole column, 34 um wide, so that a 640-column array at a 17 um
pitch read out from both ends can place it. The skimming core holds the 207
mirror and trim units in one tall common-centroid array with dummies on
every side, the cascodes, switches and inverters below it, both bias loops
above it (interdigitated input pairs and loads, each pass device in its own
well), and the eight compensation capacitors over the array. The CTIA is one
column of eight Cint units with the folded-cascode OTA, the reset switch and
its drivers under them, every matched group interdigitated, and all but the
mirror sinks between dummies. The bias generator holds its reference and
copies in matched rows of equal units between dummies. Every bench simulates
the extracted netlists of all three, each drawn block and the column have a
LEF abstract written from their layout, and the column bench also runs on
the extraction of the whole column, register included.

![Column layout, bottom to the left: register, bias generator, CTIA, skimming core](doc/plots/layout_column.png)

![Skimming core layout, bottom to the left, capacitors shown](doc/plots/layout.png)

## 2. Results

The tables below are spec/table.md of `signoff run` on each configuration
in signoff/, run by CI on a clean clone on 2026-12-21 at commit a3430bd,
which took 12 minutes on 8 cores. The three drawn blocks' runs and the whole
column's run each ended in SIGNOFF PASS: Magic and KLayout DRC clean, LVS
matched, the LEF abstract true of the layout, the block's own rows met on
its extracted netlist with the column's other blocks from their schematics,
and each planted layout fault caught by LVS. The skimming core measures
11,900 um2 against a goal of 12,000 um2, the CTIA 5,908.5 um2 against
6,800 um2, the bias generator 482.75 um2 and the whole column, 34 um by
576.6 um, 19,604 um2 against 19,605 um2. The column's row runs the column
bench on the extraction of the whole column, the routed register included.
The bias generator's rows are the project's own.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Worse phase margin of the two bias loops, core alone | at least 55 | 63.9 | deg | ff temp=-20 | 63.9 | 80.41 | met |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CTIA phase margin, worse of reset and integrate, CTIA alone | at least 55 | 66.61 | deg | ff temp=-20 | 66.61 | 71.22 | met |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Load currents set by the bias lines, largest departure from design | at least -10, at most 10 | 7.865 | % | ff | -5.418 | 7.865 | met |
| Smallest drain-source voltage of the current sources that the lines set | at least 100 | 130.6 | mV | ss | 130.6 | 164.9 | met |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole drawn column in transient, offset bolometer at its trim code | at least -1, at most 1 | -0.04183 | LSB | tt | -0.04183 | -0.04183 | met |

In the column's run every bench simulated the extracted skimming core, CTIA
and bias generator, and the whole-column benches also the trim register as
its routed netlist of the kit's cells. signoff calls the rows that hold the
register "on the schematic", because in this configuration the register has
no layout of its own. The model row compares the error-and-noise model with
the transistor trim on 4 samples at each corner, the logic rows come from
the synthesized register in Icarus, and the flow rows from the register
routed by the stock OpenROAD flow. The run ended in SIGNOFF PASS, with all
four planted faults caught. Every row is met but the stretch noise row,
which gates nothing and stands in `signoff/pending` with its figures. The
last six rows are the project's own: the one-code step that proves the
CTIA's gain, the bias loops' recovery 5 us after an open or a shorted row,
and the trim DAC under 20 mismatch samples. The recovery row comes from the
CI run at 9049c58 on 2026-12-22, after its bench kept the line capacitances
on bol_act and bol_blind across the row switch; every other row of that run
equals the tables here. In that run the active loop at ss reads 1.292 mV 5 us
after an open row, rises to 3.651 mV after that instant and stays within
2.5 mV from 6.0 us. The step reads about 0.955,
because the CTIA's extraction adds 450 fF between x and vout to the Cint
units that the step is divided by. The datasheet, doc/datasheet.rst, gives
the pins, the bench conditions, the layout, the trim over a 640-column
array, the register's timing and the main curves.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Columns within 1.0 LSB at -20 C and 80 C after a 27 C trim | at least 0.95 | 1 |  | ss, mean of 40 samples | 1 | 1 | met |
| Residual at nominal code, matched bolometers, mean and 3 sigma | at least -2, at most 2 | 1.4813 | % | ss vdd=1.98, 3sigma of 40 samples | -1.3683 | 1.4813 | met |
| Trim DAC LSB, share of the blind current | at least 0.9, at most 1.1 | 1.0004 | % | ff temp=-20 | 1.0003 | 1.0004 | met |
| Trim DAC DNL, largest magnitude | at most 0.3 | 0.0006429 | LSB | ss temp=-20 | 0.0001617 | 0.0006429 | met |
| Trim DAC monotonic over all 16 codes (1 = yes) | at least 1 | 1 |  | tt temp=-20 | 1 | 1 | met |
| Active bolometer bias loop phase margin | at least 55 | 63.9 | deg | ff temp=-20 | 63.9 | 80.41 | met |
| Blind bolometer bias loop phase margin | at least 55 | 74.49 | deg | ff temp=-20 | 74.49 | 81.27 | met |
| CTIA phase margin, worse of reset and integrate | at least 55 | 68.08 | deg | ff temp=-20 | 68.08 | 71.88 | met |
| Both bolometer biases within 2.5 mV of 0.5 V after a supply ramp | at most 50 | 16.14 | us | ss | 11.36 | 16.14 | met on the schematic |
| Whole column in transient, offset bolometer at its trim code | at least -1, at most 1 | -0.05083 | LSB | ff | -0.05083 | -0.0382 | met on the schematic |
| Production trim sequence in transient through the trim register | at least -1, at most 1 | -0.3281 | LSB | tt | -0.3281 | -0.3281 | met |
| CTIA deviation from a straight line, 0.35 to 1.25 V, 50 us | at most 0.5 | 0.1358 | % | ss | 0.1358 | 0.1358 | met |
| Supply current including both bolometers | at most 120 | 37.523 | uA | tt | 37.523 | 37.523 | met on the schematic |
| Model against transistors, post-trim residual, share of blind current | at most 0.2 | 0.0271 | % | tt sample 4 | 0.0077 | 0.0271 | met |
| Trim register against its reference model, mismatches | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast Liberty, 5 % derate | at least 0 | 478.17 | ns | tt | 478.17 | 478.17 | met |
| Worst hold slack, slow and fast Liberty, 5 % derate | at least 0 | 0.2639 | ns | tt | 0.2639 | 0.2639 | met |
| Routing and DRC violations of the routed trim register | at most 0 | 0 |  | tt | 0 | 0 | met |
| Input-referred current noise over 10 kHz, estimate from .noise | at most 80 | 524.98 | pA | ff | 95.867 | 524.98 | missed (stretch) |
| Whole column, one-code step against 0.01 i_b t / Cint | at least 0.7, at most 1.4 | 0.9496 |  | ff | 0.9496 | 0.9598 | met on the schematic |
| Production trim sequence, step from the kept code toward vcm | at least 0.7, at most 1.4 | 0.9551 |  | tt | 0.9551 | 0.9551 | met |
| Both bias loops 5 us after an open or a shorted row, worst bias error | at least -2.5, at most 2.5 | 1.292 | mV | ss | 0.5076 | 1.292 | met |
| Trim DAC LSB under mismatch, every sample | at least 0.9, at most 1.1 | 0.98305 | % | ss temp=-20 sample 16 | 0.98305 | 1.014 | met |
| Trim DAC DNL under mismatch, every sample | at most 0.3 | 0.2489 | LSB | ff temp=-20 sample 16 | 0.05318 | 0.2489 | met |
| Trim DAC monotonic under mismatch, every sample (1 = yes) | at least 1 | 1 |  | tt temp=-20 sample 1 | 1 | 1 | met |

## 3. Quick start

Felsa needs these tools, which no package provides and which must already be
on the machine: ngspice 45 with its shared library libngspice, Yosys with
read_slang built in, Magic, netgen, KLayout, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, Icarus Verilog, the SKY130A kit
under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a
`signoff run` whose last line reads SIGNOFF PASS is signed off.

The first command installs the Debian and Python packages (as root, or
through sudo). The second builds the trim register's netlists and the
layouts of the drawn blocks, runs the model bench on 40 fixed-seed mismatch
samples at the slow corner (the transistor trim at 27 C with its check at
-20 C and 80 C, and the block benches, on the extracted blocks), and trims
640 columns on the model. It
prints the post-trim figures of section 7 of the datasheet, redraws the two
array plots and rewrites doc/trim.rst. At commit b2ac262, before the CTIA
and the bias generator were drawn, it took 10 minutes on 8 cores with 5 runs
in parallel (`make trim JOBS=5`), beside three other ngspice runs.

```
make setup
make trim
```

The project's own tests (measurement code, the model, the netlist converter,
the search, the logic bench's and the flow's report readers and the bench
bolometer) run with:

```
make test
```

`make signoff` runs the five sign-off configurations whole, as CI does, and
`make profile` then prints, from the folders of the last run, the runs and
core-minutes of each bench and the time of each planted fault. The CI run at
commit a3430bd took 12 minutes on 8 cores, 6.7 of them in the column's
specification rows (50 core-minutes) and 1.9 in its faults, and the drawn
blocks' and the whole column's own runs took about 3 minutes together. A
last run at 6cedac7 took 14 minutes and gave the same tables line for line.
The run at 9049c58 took 17 minutes (1,022 s), 9.8 of them in the column's
specification rows (73.9 core-minutes; the DAC bench, whose netlists did not
change, took 25.5 against 16.5 at a3430bd).
The design review record gives the profile beside those of the earlier runs.
`make sequence` runs the production trim at tt in one transient through the
register. `make flow` places and routes the trim register into build/flow
(about 1.5 minutes), and `make netlist`, which the layout and every bench
need, runs it first, because the column takes the routed register. `make
layout` draws the core, the CTIA, the bias generator and the whole column
into build/layout, `make lef` writes their LEF abstracts into build/lef and
fails if one is wider than the 34 um column, `make extract` runs their LVS
match and writes the extracted netlists, `make register-check` runs the
transistor-level register check at tt, and `make crossings` runs the
shortest bench of each block once at every crossing of the specified ranges
and the trim DAC under mismatch at the skewed sections, failures included
(15 minutes on 4 jobs at commit f6fa73e, on the core as it was drawn before
it was redrawn 34 um wide).

## 4. Documents

The datasheet is doc/datasheet.rst, the design review record is
doc/design_review.rst, and the design failures met so far, with their causes
and fixes, are in doc/failures.rst. The plots in doc/plots are generated by
tools/plots.py from a run's spec folder, the two array plots and doc/trim.rst
by `make trim` (tools/trim.py), and the layout pictures by
`make layout-plot` (tools/layout_plot.py) from the built GDS. The three recorded attempts at the
stretch noise row are kept in review/noise as patches against cells/, with
their figures from the schematic in section 5.4 of doc/failures.rst.
