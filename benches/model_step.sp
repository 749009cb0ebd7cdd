model_step: step network at the stage's operating point, both modes
* ==============================================================================
* model_step.sp: two-port of the step network between base and col
* ==============================================================================
* Run by lnameas.model. OPERATING_POINT stands for the node voltages of the
* gain-stage run, and RUNS for one AC run a mode and driven node.

OPERATING_POINT
.param lg = 0
.param ac_base = 0
.param ac_col = 0

Vdd vdd 0 {vdd}

* lowgain through 1 kohm
Vlowgain lgs 0       {lg * vdd}
Rlowgain lgs lowgain 1k

* base, col and nsink held at the stage's operating point
Vbase  base  0 dc {v_base} ac {ac_base}
Vcol   col   0 dc {v_col} ac {ac_col}
Vnsink nsink 0 {v_nsink}

Xstep base col lowgain nsink vdd 0 lna_step

.control
set wr_singlescale
set wr_vecnames
RUNS
.endc
.end
