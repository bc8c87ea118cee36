* ---------------------------------------------------------------------------
* environment.spice   bench sources, loads and bolometer model
* ---------------------------------------------------------------------------

* bolometer, 290 kOhm at 27 C, -2.3 %/K (tce counts steps of 1.01)
.model bolometer r (tce=-2.311481 tnom=27)

* ---------------------------------------------------------------------------
* supply and references
* ---------------------------------------------------------------------------
.subckt felsa_references vdd vbias vcm ibias
Vsupply supply 0    dc {vdd} pwl(0 0 10u {vdd})
Rsupply supply vdd  1
Vbias   vdd    ref  0.5
Rbias   ref    vbias 10k
Cbias   vbias  0    10p
Vcm     cm     0    0.8
Rcm     cm     vcm  10k
Ccm     vcm    0    10p
Iref    vdd    ibias dc 1u pwl(0 0 10u 1u)
Rref    vdd    ibias 100meg
Cref    vdd    ibias 1p
.ends

* ---------------------------------------------------------------------------
* bolometers, column line and output load
* ---------------------------------------------------------------------------
* The 0 V sources read each bolometer's current as i(v.XNAME.vactive).
* noisy=0 silences both, so that the macro's own noise can be read apart.
.subckt felsa_bolometers vdd bol_act bol_blind ratio=1 noisy=1
Vactive  vdd       top_act   0
Ractive  top_act   bol_act   bolometer r={290k*ratio} noisy={noisy}
Vblind   vdd       top_blind 0
Rblind   top_blind bol_blind bolometer r=290k noisy={noisy}
Cline    bol_act   0         3p
Cblind   bol_blind 0         0.5p
.ends
