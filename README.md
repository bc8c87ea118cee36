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

RESULTS_TABLE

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

The design review record is doc/design_review.rst, and the design failures met
so far, with their causes and fixes, are in doc/failures.rst.
