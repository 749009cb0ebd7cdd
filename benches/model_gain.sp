model_gain: gain stage with its feedback, biased by lna_bias, and C1
* ==============================================================================
* model_gain.sp: operating point and three-port of the gain stage
* ==============================================================================
* Run by lnameas.model. RUNS stands for one AC run a current injection (rfb,
* base, col). C1 is the served core's ladder capacitor, measured on its own
* source in every run.

.include $ROOT/benches/fixture.spice

.param inj_rfb = 0
.param inj_base = 0
.param inj_col = 0

* enabled
Ven en 0 {vdd}

* bias cell into the gain stage's bias pin through a current probe
Xbias  iref en biasc nsink vdd 0 lna_bias
Vprobe biasc bias 0
Xgain  rfb base col bias vdd 0 lna_gain

* rfb sits behind Cb only
Rrfb rfb 0 1g

* injections
Irfb  0 rfb  dc 0 ac {inj_rfb}
Ibase 0 base dc 0 ac {inj_base}
Icol  0 col  dc 0 ac {inj_col}

* ladder capacitor
C1_LINE
Vc1 c1top 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames

op
let idd_gain_a = -i(vdd)
let rb_current_a = i(vprobe)
let v_bias = v(bias)
let v_base = v(base)
let v_col = v(col)
let v_nsink = v(nsink)
let iref_v = v(iref)
let iref_a = i(viref)
echo "idd_gain_a = $&idd_gain_a"
echo "rb_current_a = $&rb_current_a"
echo "v_bias = $&v_bias"
echo "v_base = $&v_base"
echo "v_col = $&v_col"
echo "v_nsink = $&v_nsink"
echo "iref_v = $&iref_v"
echo "iref_a = $&iref_a"

RUNS
.endc
.end
