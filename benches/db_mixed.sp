* db_mixed: DB replicas and the TPM at transistor level, the DB controller in Verilog through d_cosim
.param varef=0.800 vdref_l=0.7837 vdref_h=0.7891 ib_tpm=4.85u q_start=425 period=10n blank=20 horizon=70
.csparam vdd={vdd}
.csparam period={period}
.csparam blank={blank}
.csparam horizon={horizon}
* iteration counts that bound the run, the same as in every sizing deck
.options itl1=100 itl2=50 itl4=10 gminsteps=1 srcsteps=1

* TPM and replicas in code state 0, with EN on T
xq vout ref vtb vtbn 0 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 0 0 0 0 c0 c1 c2 c3 quantizer
xr vin 0 vtb vtbn dref_h dref_l en rh0 rh1 rh2 rh3 rl0 rl1 rl2 rl3 db_replicas
vin vin 0 {vdd}
vref ref 0 {varef}
vout vout 0 {varef}
vdref_h dref_h 0 {vdref_h}
vdref_l dref_l 0 {vdref_l}
ibias 0 vtbn {ib_tpm}

* controller
* d_cosim takes the ports of db_td in their order, each bus MSB first. The
* .vvp lies in the run folder and is named without a path, because ngspice
* lowercases sim_args. The delays replace the 1 ns defaults of the models.
.model dtd d_cosim simulation="ivlng" sim_args=["db_td.vvp"] delay=0.1n
adtd [d_clk d_rst_b d_qi11 d_qi10 d_qi9 d_qi8 d_qi7 d_qi6 d_qi5 d_qi4 d_qi3 d_qi2 d_qi1 d_qi0 d_q_load
+ d_vg3 d_vg2 d_vg1 d_vg0 d_rh3 d_rh2 d_rh1 d_rh0 d_rl3 d_rl2 d_rl1 d_rl0]
+ [d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_ready d_t] dtd

* bridges at VIN levels
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
ain [clk rst_b qi11 qi10 qi9 qi8 qi7 qi6 qi5 qi4 qi3 qi2 qi1 qi0 q_load vg3 vg2 vg1 vg0
+ rh3 rh2 rh1 rh0 rl3 rl2 rl1 rl0]
+ [d_clk d_rst_b d_qi11 d_qi10 d_qi9 d_qi8 d_qi7 d_qi6 d_qi5 d_qi4 d_qi3 d_qi2 d_qi1 d_qi0 d_q_load
+ d_vg3 d_vg2 d_vg1 d_vg0 d_rh3 d_rh2 d_rh1 d_rh0 d_rl3 d_rl2 d_rl1 d_rl0] to_digital
aout [d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_ready d_t]
+ [q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 ready en] to_analog

* Inputs change half a period off the clock edges, and the clock rises at
* every multiple of the period. Reset is released before the third edge,
* and the warm start loads q_start at the fifth. The blanking count that
* follows ends blank edges later, and VG0 then falls for 3 ns, which sets T.
vclk clk 0 pulse(0 {vdd} 0 50p 50p {period/2-50p} {period})
vrst_b rst_b 0 pwl(0 0 {1.8*period} 0 {1.8*period+50p} {vdd})
vq_load q_load 0 pwl(0 0 {3.5*period} 0 {3.5*period+50p} {vdd} {4.5*period} {vdd} {4.5*period+50p} 0)
vvg0 vg0 0 pwl(0 {vdd} {(blank+6.3)*period} {vdd} {(blank+6.3)*period+50p} 0
+ {(blank+6.3)*period+3n} 0 {(blank+6.3)*period+3n+50p} {vdd})
vvg1 vg1 0 {vdd}
vvg2 vg2 0 {vdd}
vvg3 vg3 0 {vdd}

* bits of q_start
vqi0 qi0 0 {vdd*(floor(q_start/1)-2*floor(q_start/2))}
vqi1 qi1 0 {vdd*(floor(q_start/2)-2*floor(q_start/4))}
vqi2 qi2 0 {vdd*(floor(q_start/4)-2*floor(q_start/8))}
vqi3 qi3 0 {vdd*(floor(q_start/8)-2*floor(q_start/16))}
vqi4 qi4 0 {vdd*(floor(q_start/16)-2*floor(q_start/32))}
vqi5 qi5 0 {vdd*(floor(q_start/32)-2*floor(q_start/64))}
vqi6 qi6 0 {vdd*(floor(q_start/64)-2*floor(q_start/128))}
vqi7 qi7 0 {vdd*(floor(q_start/128)-2*floor(q_start/256))}
vqi8 qi8 0 {vdd*(floor(q_start/256)-2*floor(q_start/512))}
vqi9 qi9 0 {vdd*(floor(q_start/512)-2*floor(q_start/1024))}
vqi10 qi10 0 {vdd*(floor(q_start/1024)-2*floor(q_start/2048))}
vqi11 qi11 0 {vdd*(floor(q_start/2048)-2*floor(q_start/4096))}

.control
set num_threads=1
let half_vdd = vdd/2
set half_vdd = "$&half_vdd"
let vg_edge = (blank+6.3)*period
let tstop = vg_edge + horizon*period
let tmax = period/10
* The run takes about 3400 time points and fails at 10000.
stop after 10000
tran 0.1n $&tstop 0 $&tmax

* T from the VG0 pulse, READY at the hold. The clock rises at whole
* periods, so the edges from T to READY, the hold included, are the
* difference of the periods in which the two fall.
meas tran t_on when v(en)=$half_vdd rise=1 td=$&vg_edge
meas tran ready_on when v(ready)=$half_vdd rise=1 td=$&vg_edge
let first = floor(t_on/period)
let hold = floor(ready_on/period)
let cycles = hold - first
echo cycles = $&cycles

* Codes before the pulse and at the hold edge. The replicas are read just
* before that edge, because EN falls with T right after it.
let before = vg_edge - period/2
let edge = hold*period - 10p
let code_start = 0
let code_held = 0
foreach bit 11 10 9 8 7 6 5 4 3 2 1 0
  meas tran level_start find v(q$bit) at=$&before
  meas tran level_held find v(q$bit) at=$&edge
  let code_start = code_start + 2^$bit*(level_start gt half_vdd)
  let code_held = code_held + 2^$bit*(level_held gt half_vdd)
end
meas tran rh0_end find v(rh0) at=$&edge
meas tran rl0_end find v(rl0) at=$&edge
let high = rh0_end gt half_vdd
let low = rl0_end gt half_vdd
echo q_start = $&code_start
echo q_held = $&code_held
echo rh0 = $&high
echo rl0 = $&low
rusage time
.endc
