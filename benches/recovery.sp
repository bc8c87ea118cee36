Felsa bias loops, recovery after an open and a shorted row
* ---------------------------------------------------------------------------
* recovery.sp   both bias loops after a bad pixel in the row before
* ---------------------------------------------------------------------------
.include environment.spice
.include column_op.spice

* references and loads
Xref    vdd vbias vcm ibias felsa_references
Cout    vout 0 1p

* CTIA held in reset on x, nominal code
Vreset  reset_drive 0 {vdd}
Rreset  reset_drive ctia_reset 1k
Xcode   code3 code2 code1 code0 code_sources
Xcolumn vdd 0 bol_act bol_blind vbias vcm ibias ctia_reset x x code3 code2 code1 code0 vout
+       column_op

* rows on both column lines
* A good row until 40 us, an open row (1 GOhm) from 40 to 70 us, a good row
* from 70 to 100 us, a shorted row (1 kOhm) from 100 to 130 us and a good row
* to the end. Each row is a bench switch from vdd into the line. The good
* rows are one bolometer, so the settled bias is the same in every good row.
* The line capacitances are the column lines themselves and stay on bol_act
* and bol_blind whatever row is selected.
.model row_switch sw (vt=0.5 vh=0 ron=1 roff=1e13)
Vgood    good  0 pwl(0 1 40u 1 40.001u 0 70u 0 70.001u 1 100u 1 100.001u 0 130u 0 130.001u 1)
Vopen    open  0 pwl(0 0 40u 0 40.001u 1 70u 1 70.001u 0)
Vshort   short 0 pwl(0 0 100u 0 100.001u 1 130u 1 130.001u 0)

Cline    bol_act   0 3p                                $ active column line, as in the bench loads
Cblind   bol_blind 0 0.5p                              $ blind line, as in the bench loads
Rgood    vdd good_act   bolometer r=290k noisy=0       $ the bench bolometer at 27 C
Rgood_b  vdd good_blind bolometer r=290k noisy=0       $ the blind bolometer, same model
Sgood    good_act   bol_act   good  0 row_switch
Sgood_b  good_blind bol_blind good  0 row_switch
Ropen    vdd open_act   1g
Ropen_b  vdd open_blind 1g
Sopen    open_act   bol_act   open  0 row_switch
Sopen_b  open_blind bol_blind open  0 row_switch
Rshort   vdd short_act   1k
Rshort_b vdd short_blind 1k
Sshort   short_act   bol_act   short 0 row_switch
Sshort_b short_blind bol_blind short 0 row_switch

.control
set wr_singlescale
set wr_vecnames
save vdd bol_act bol_blind
* Steps of at most 20 ns: with 0.5 us the active loop at ss read -6.2 mV
* where finer steps converge on 0.4 mV.
tran 20n 160u 0 20n
let bias_act   = v(vdd) - v(bol_act)
let bias_blind = v(vdd) - v(bol_blind)
wrdata recovery.txt bias_act bias_blind
.endc
.end
