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
1.0 LSB at -20 C and 80 C on 38 of 40 mismatch samples.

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
                                                                   trim_load, trim_rst_n
```

| Block          | File                        | Content                                                    |
|----------------|-----------------------------|------------------------------------------------------------|
| bias OTA       | cells/bias_ota.spice        | 5-transistor OTA, nfet input pair, pfet_01v8_lvt loads, 7.3 pF |
| bias loop      | cells/bias_loop.spice       | OTA and pfet_01v8_lvt pass device of W/L 1,000             |
| blind mirror   | cells/blind_mirror.spice    | low-voltage cascode, 100-unit input, 92-unit output        |
| trim DAC       | cells/trim_dac.spice        | 1, 2, 4 and 8-unit legs steered to x or dumped to vdd      |
| skimming core  | cells/skim_core.spice       | both loops, the mirror and the DAC                         |
| bias generator | cells/bias_gen.spice        | 1 uA reference split into tails and cascode lines          |
| CTIA OTA       | cells/ctia_ota.spice        | folded cascode, nfet_01v8_lvt input pair                   |
| CTIA           | cells/ctia.spice            | OTA, Cint of 8 cap_mim_m3_1 units, lvt reset switch        |
| trim register  | rtl/trim_register.sv        | 4-bit shift register and code latch, reset to code 8       |
| column         | cells/felsa_column.spice    | top level; the register is its last instance               |

## 2. Results

The table below is spec/table.md of `signoff run signoff/felsa.toml`, run by
CI on a clean clone on 2026-12-20 at commit f8501a4. Every figure comes from
the schematic; nothing is drawn or modelled yet. The run ended in SIGNOFF
OPEN: every transistor row is met, and the rows not measured are the model,
the register's logic bench and its flow, which are not built yet and stand in
`signoff/pending` with the layout. The stretch noise row is missed. The
datasheet, doc/datasheet.rst, gives the pins, the bench conditions and the
main curves.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Columns within 1.0 LSB at -20 C and 80 C after a 27 C trim | at least 0.95 | 1 |  | ss, mean of 40 samples | 1 | 1 | met on the schematic |
| Residual at nominal code, matched bolometers, mean and 3 sigma | at least -2, at most 2 | -1.3522 | % | ss vdd=1.62, 3sigma of 40 samples | -1.3522 | 1.3509 | met on the schematic |
| Trim DAC LSB, share of the blind current | at least 0.9, at most 1.1 | 1.0143 | % | ff temp=-20 | 0.98688 | 1.0143 | met on the schematic |
| Trim DAC DNL, largest magnitude | at most 0.3 | 0.123 | LSB | ff temp=-20 | 0.0002014 | 0.123 | met on the schematic |
| Trim DAC monotonic over all 16 codes (1 = yes) | at least 1 | 1 |  | tt temp=-20 | 1 | 1 | met on the schematic |
| Active bolometer bias loop phase margin | at least 55 | 63.1 | deg | ff temp=-20 | 63.1 | 80.17 | met on the schematic |
| Blind bolometer bias loop phase margin | at least 55 | 74.41 | deg | ff temp=-20 | 74.41 | 81.1 | met on the schematic |
| CTIA phase margin, worse of reset and integrate | at least 55 | 68.91 | deg | ff temp=-20 | 68.91 | 73.35 | met on the schematic |
| Both bolometer biases within 2.5 mV of 0.5 V after a supply ramp | at most 50 | 16.81 | us | ss | 11.47 | 16.81 | met on the schematic |
| Whole column in transient, offset bolometer at its trim code | at least -1, at most 1 | -0.1667 | LSB | ff | -0.1667 | 0.109 | met on the schematic |
| Production trim sequence in transient through the trim register | at least -1, at most 1 | -0.3453 | LSB | tt | -0.3453 | -0.3453 | met on the schematic |
| CTIA deviation from a straight line, 0.35 to 1.25 V, 50 us | at most 0.5 | 0.1263 | % | ss | 0.1263 | 0.1263 | met on the schematic |
| Supply current including both bolometers | at most 120 | 31.265 | uA | tt | 31.265 | 31.265 | met on the schematic |
| Model against transistors, post-trim residual, share of blind current | at most 0.2 |  | % |  |  |  | not measured |
| Trim register against its reference model, mismatches | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack, slow and fast Liberty, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow and fast Liberty, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Routing and DRC violations of the routed trim register | at most 0 |  |  |  |  |  | not measured |
| Input-referred current noise over 10 kHz, estimate from .noise | at most 80 | 524.87 | pA | ff | 95.866 | 524.87 | missed on the schematic (stretch) |

## 3. Quick start

Felsa needs these tools, which no package provides and which must already be
on the machine: ngspice 45 with its shared library libngspice, Yosys with
read_slang built in, the SKY130A kit under `$PDK_ROOT`, and `signoff`, the
project's sign-off command. Only a `signoff run` whose last line reads
SIGNOFF PASS is signed off; the first cut ends in SIGNOFF OPEN, with every
open item in `signoff/pending`.

The first command installs the Debian and Python packages (as root, or
through sudo). The second builds the trim register's transistor netlist and
runs the production trim at the typical corner, in one transient through the
register, on the embedded default column (active bolometer at Rb / 1.027):

```
make setup
make sequence
```

The project's own tests (measurement code, the netlist converter, the search
and the bench bolometer) run with:

```
make test
```

`make signoff` runs every bench at every corner, as CI does, and `make review`
runs the design-review benches at tt and at the kit's sf section at 1.62 V and
-20 C.

## 4. Documents

The datasheet is doc/datasheet.rst, the design review record is
doc/design_review.rst, and the design failures met so far, with their causes
and fixes, are in doc/failures.rst. The plots in doc/plots are generated by
tools/plots.py from a run's spec folder.
