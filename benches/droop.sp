* droop: fast loop, load 1 to 9 mA in 100 ps, the assist's pre-step current held by a bench source
.param varef=0.800 vdref_l=0.7837 vdref_h=0.7891 iload0=1m iload1=9m
.csparam vdd={vdd}
.csparam varef={varef}
.csparam vdref_l={vdref_l}
.csparam vdref_h={vdref_h}
.csparam iload0={iload0}
.csparam iload1={iload1}
* iteration counts that bound the run, the same as in every sizing deck
.options itl1=100 itl2=50 itl4=10 gminsteps=1 srcsteps=1

* The deck holds three circuits, chosen by circuit and rebuilt by reset:
* 1 the bias generator alone, 2 a second quantizer with its drivers for
* the Q search, 3 the fast loop. Only the fast loop is carried through the
* transient, and no circuit holds a cell that is switched off.
.param circuit=1 state=0

vin vin 0 {vdd}
vref ref 0 {varef}

.if (circuit == 1)
* IB_TPM read into a copy of the TPM's VTBN diode. The core has a
* zero-current state, and with the inner nodes of the start-up pull-up
* chain at zero the noise node of one of its long PMOS devices has no
* conductance, which ngspice reports as a singular matrix. The nodeset
* starts both near the running state, which Newton then reaches at every
* sign-off corner and over mismatch without gmin stepping.
xb vin 0 vin amp tpm dbc 0 bias
vamp amp 0 {vdd-0.45}
vdbc dbc 0 0.35
vsense tpm tpm_load 0
xload0 tpm_load tpm_load 0 cmp_n
xload1 tpm_load tpm_load 0 cmp_n
.nodeset v(xb.vbn)=0.24 v(xb.vbp)={vdd-0.4} v(xb.vcn)=0.5 v(xb.vcp)={vdd-0.6}
.nodeset v(xb.pu0)={vdd-0.08} v(xb.pu1)={vdd-0.17} v(xb.pu2)={vdd-0.29}

.elseif (circuit == 2)
* Q for the code state, found as the trips bench does, with the step legs
* set by sources. The fast loop's own legs follow its drivers and latch,
* which a DC search cannot step through.
xsearch vsearch ref vtb vtbn 0 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 ss0 ss1 ss2 ss3 cs0 cs1 cs2 cs3 quantizer
xsearchdrv vin 0 cs0 cs1 cs2 cs3 ds0 ds1 ds2 ds3 gs0 gs1 gs2 gs3 drivers
vsearch vsearch 0 {varef}
isearch 0 vtbn 0
vss0 ss0 0 0
vss1 ss1 0 0
vss2 ss2 0 0
vss3 ss3 0 0
vq0 q0 0 0
vq1 q1 0 0
vq2 q2 0 0
vq3 q3 0 0
vq4 q4 0 0
vq5 q5 0 0
vq6 q6 0 0
vq7 q7 0 0
vq8 q8 0 0
vq9 q9 0 0
vq10 q10 0 0
vq11 q11 0 0
* At ss_cold the off devices of a start from zero leave the driver nodes
* without conductance, and every operating point of the search went through
* gmin stepping. Newton starts from every unit off instead.
.nodeset v(cs0)={vdd} v(cs1)={vdd} v(cs2)={vdd} v(cs3)={vdd}
.nodeset v(xsearchdrv.a0)=0 v(xsearchdrv.a1)=0 v(xsearchdrv.a2)=0 v(xsearchdrv.a3)=0
.nodeset v(xsearchdrv.b0)={vdd} v(xsearchdrv.b1)={vdd} v(xsearchdrv.b2)={vdd} v(xsearchdrv.b3)={vdd}
.nodeset v(ds0)=0 v(ds1)=0 v(ds2)=0 v(ds3)=0
.nodeset v(gs0)={vdd} v(gs1)={vdd} v(gs2)={vdd} v(gs3)={vdd}
.nodeset v(vtb)=0.4 v(vtbn)=0.4

.else
* The reference net is not named varef, which would hide the parameter
xdut vin vout 0 vtb vtbn ref q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 fast_loop
ibias 0 vtbn 0

* load step at 6 ns; the assist stands as a source at its pre-step current
iload vout 0 pwl(0 {iload0} 6n {iload0} 6.1n {iload1})
iassist vin vout {iload0}

* VOUT starts at 0.87 V, above every trip point with its step leg on in
* the code state, and comes down to VAREF, so that every comparator
* arrives on its falling branch. It is released before the step. A larger
* start swings the comparator outputs further, and their pull-downs'
* gate capacitance carries that into VTBN, which takes some ns to settle.
* A comparator 7 mV past its trip point also takes some ns to switch, so
* the step comes 5 ns after VOUT reaches VAREF.
* On one of five extractions at ss_cold the fast loop's operating point
* still needed gmin stepping, with no singular node named and with every
* labelled node started near its solution; a start from VAREF needed it as
* well there. That run gave the same droop as the other extractions.
vforce force 0 pwl(0 0.87 1n {varef})
shold force vout ctl 0 hold
* 0.1 ohm keeps the held current above the node-voltage tolerance
.model hold sw vt=0.5 vh=0.1 ron=0.1 roff=1e12
vctl ctl 0 pwl(0 1 5.5n 1 5.6n 0)

* The units of the code state start on and the rest off. The step legs
* latch with the drivers, so each comparator starts on its own branch.
.ic v(xdut.vg0)={vdd*(state < 1)} v(xdut.s0)={vdd*(state > 0)}
.ic v(xdut.vg1)={vdd*(state < 2)} v(xdut.s1)={vdd*(state > 1)}
.ic v(xdut.vg2)={vdd*(state < 3)} v(xdut.s2)={vdd*(state > 2)}
.ic v(xdut.vg3)={vdd*(state < 4)} v(xdut.s3)={vdd*(state > 3)}
* Newton starts from the same state, which spares it gmin stepping
.nodeset v(xdut.c0)={vdd*(state < 1)} v(xdut.xd.a0)={vdd*(state > 0)} v(xdut.xd.b0)={vdd*(state < 1)}
.nodeset v(xdut.c1)={vdd*(state < 2)} v(xdut.xd.a1)={vdd*(state > 1)} v(xdut.xd.b1)={vdd*(state < 2)}
.nodeset v(xdut.c2)={vdd*(state < 3)} v(xdut.xd.a2)={vdd*(state > 2)} v(xdut.xd.b2)={vdd*(state < 3)}
.nodeset v(xdut.c3)={vdd*(state < 4)} v(xdut.xd.a3)={vdd*(state > 3)} v(xdut.xd.b3)={vdd*(state < 4)}
.nodeset v(xdut.vg0)={vdd*(state < 1)} v(xdut.s0)={vdd*(state > 0)} v(xdut.vg1)={vdd*(state < 2)} v(xdut.s1)={vdd*(state > 1)}
.nodeset v(xdut.vg2)={vdd*(state < 3)} v(xdut.s2)={vdd*(state > 2)} v(xdut.vg3)={vdd*(state < 4)} v(xdut.s3)={vdd*(state > 3)}
.nodeset v(vout)={varef} v(vtb)=0.4 v(vtbn)=0.4

vq0 q0 0 0
vq1 q1 0 0
vq2 q2 0 0
vq3 q3 0 0
vq4 q4 0 0
vq5 q5 0 0
vq6 q6 0 0
vq7 q7 0 0
vq8 q8 0 0
vq9 q9 0 0
vq10 q10 0 0
vq11 q11 0 0
.endif

.control
set num_threads=1
* vectors made before the first analysis live in the const plot, which every later plot sees
let ib_tpm = 0
let unit = 0
let state = 0
let code = 0
let assist = 0
let held = 0
let bits = 0*vector(12)

* bias generator
op
let ib_tpm = i(vsense)
echo ib_tpm = $&ib_tpm

* One unit's current in the fast loop itself, whose straps it sees: at
* the top code every trip point lies far above VAREF, so all four units
* are on with VOUT held there
* A TPM leg whose switch is off leaves its inner node on a long PMOS
* alone, which at ss_cold conducts a few fA, and some extractions of the
* fast loop then gave a singular matrix at its first operating point. The
* node has no name of its own, so no nodeset reaches it, and 1e12 ohm to
* ground at every node gives it a path; that moved the droop at ss_cold by
* 0.01 mV. The option is set for the fast loop alone, because in the bias
* circuit it sent Newton at tt off the nodeset's path into gmin stepping.
alterparam circuit=3
alterparam state=4
reset
option rshunt=1e12
alter ibias dc=$&ib_tpm
foreach bit 11 10 9 8 7 6 5 4 3 2 1 0
  alter vq$bit dc=$&vdd
end
alter @vforce[pwl] = [ 0 $&varef 1n $&varef ]
op
let unit = i(vforce)/4
echo unit_ma = $&unit

* search circuit
alterparam circuit=2
reset
alter isearch dc=$&ib_tpm

* code state: the units that the pre-step load holds on, the assist takes the rest
let state = floor(iload0/unit)
echo code_state = $&state
foreach i 0 1 2 3
  if $i < state
    alter vss$i dc=$&vdd
  end
end

* Q search, MSB first: a bit stays while unit k of the second quantizer
* stays off with VOUT at the window centre
let centre = (vdref_l + vdref_h)/2
alter vsearch dc=$&centre
foreach bit 11 10 9 8 7 6 5 4 3 2 1 0
  alter vq$bit dc=$&vdd
  op
  let above = v(gs0)*(state eq 0) + v(gs1)*(state eq 1) + v(gs2)*(state eq 2) + v(gs3)*(state eq 3) - vdd/2
  if above > 0
    let code = code + 2^$bit
    let bits[$bit] = 1
  else
    alter vq$bit dc=0
  end
end
echo q = $&code

* step circuit with Q and the code state
alterparam circuit=3
alterparam state=$&state
reset
option rshunt=1e12
alter ibias dc=$&ib_tpm
foreach bit 11 10 9 8 7 6 5 4 3 2 1 0
  if bits[$bit] > 0
    alter vq$bit dc=$&vdd
  end
end

* The step run takes 287 time points at each sign-off corner, and a run
* that reaches 6000 fails.
stop after 6000

* the warm start alone gives the assist current that holds VOUT at VAREF
tran 100p 5.4n
let assist = iload0 - i(vforce)[length(i(vforce)) - 1]
alter iassist dc=$&assist
echo assist_ma = $&assist

* The extreme lies inside 20 ns after the edge at every corner, so the
* run stops there
tran 100p 26n
meas tran vpre find v(vout) at=6n
meas tran vmin min v(vout) from=6n to=26n
meas tran tmin min_at v(vout) from=6n to=26n
foreach i 0 1 2 3
  meas tran gate$i find v(xdut.vg$i) at=5.9n
  if gate$i < vdd/2
    let held = held + 1
  end
end
echo held_units = $&held
if held ne state
  echo Error: the warm start holds $&held units but the code state has $&state
end
let droop_mv = (vpre - vmin)*1000
let response_ns = (tmin - 6.01n)*1e9
let step_ma = (iload1 - iload0)*1000
echo droop_mv = $&droop_mv
echo response_ns = $&response_ns
echo step_ma = $&step_ma
.endc
