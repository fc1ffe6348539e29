* overshoot: fast loop, load 9 to 1 mA in 100 ps, the assist held by a bench source until the edge and off after it
.param varef=0.800 vdref_l=0.7837 vdref_h=0.7891 iload0=9m iload1=1m
.csparam vdd={vdd}
.csparam varef={varef}
.csparam vdref_l={vdref_l}
.csparam vdref_h={vdref_h}
.csparam iload0={iload0}
.csparam iload1={iload1}
* iteration counts that bound the run, the same as in every sizing deck
.options itl1=100 itl2=50 itl4=10 gminsteps=1 srcsteps=1

* The reference net is not named varef, which would hide the parameter
xdut vin vout 0 vtb vtbn ref q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 fast_loop
vin vin 0 {vdd}
vref ref 0 {varef}

* The bias generator's IB_TPM output is read into a copy of the TPM's VTBN
* diode and then carried into VTBN by ibias, with the generator disabled
* through EN. Left on, or switched off by its supply, which leaves its
* nodes floating, it stops later operating points at ss_cold from
* converging.
vbias vb 0 {vdd}
ven en 0 {vdd}
xb vb 0 en amp tpm dbc 0 bias
vamp amp 0 {vdd-0.45}
vdbc dbc 0 0.35
vsense tpm tpm_load 0
xload0 tpm_load tpm_load 0 cmp_n
xload1 tpm_load tpm_load 0 cmp_n
ibias 0 vtbn 0

* A second quantizer with its drivers and with its step legs set by
* sources finds Q for the code state, as the trips bench does. The fast
* loop's own legs follow its drivers and latch, which a DC search cannot
* step through. It stays on after the search, since switched off it leaves
* floating nodes that stop the operating points at ss_cold from converging.
xsearch vsearch vrsearch vtbsearch vtbnsearch 0 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 ss0 ss1 ss2 ss3 cs0 cs1 cs2 cs3 quantizer
xsearchdrv vsdrv 0 cs0 cs1 cs2 cs3 ds0 ds1 ds2 ds3 gs0 gs1 gs2 gs3 drivers
vsdrv vsdrv 0 {vdd}
vsearch vsearch 0 {varef}
vrsearch vrsearch 0 {varef}
isearch 0 vtbnsearch 0
vss0 ss0 0 0
vss1 ss1 0 0
vss2 ss2 0 0
vss3 ss3 0 0

* Load step at 6 ns. The assist stands as a source at its pre-step current
* until the edge. The first VG edge would disable it through the transient
* detector, which is not built yet, so the bench turns it off with the load
* edge, without the detector's delay.
iload vout 0 pwl(0 {iload0} 6n {iload0} 6.1n {iload1})
iassist vin vout {iload0}
bassist vin vout i=v(assist_on)*v(assist_level)
vassist_on assist_on 0 pwl(0 1 6n 1 6.1n 0)
vassist_level assist_level 0 0

* VOUT starts at 0.87 V, above every trip point with its step leg on in
* the code state, and comes down to VAREF, so that every comparator
* arrives on its falling branch. It is released before the step. A larger
* start swings the comparator outputs further, and their pull-downs'
* gate capacitance carries that into VTBN, which takes some ns to settle.
* A comparator a few mV past its trip point also takes some ns to switch,
* so VOUT dips 4 mV below VAREF for 3 ns, which turns on the units of the
* code state sooner and leaves the next comparator off, and the step
* comes 1 ns after VOUT is back at VAREF.
vforce force 0 pwl(0 0.87 1n {varef-4m} 4n {varef-4m} 5n {varef})
shold force vout ctl 0 hold
* 0.1 ohm keeps the held current above the node-voltage tolerance
.model hold sw vt=0.5 vh=0.1 ron=0.1 roff=1e12
vctl ctl 0 pwl(0 1 5.5n 1 5.6n 0)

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

.control
set num_threads=1
* vectors made before the first analysis live in the const plot, which every later plot sees
let ib_tpm = 0
let unit = 0
let state = 0
let code = 0
let assist = 0

* The bias generator finds its operating point with the fast loop and the
* second quantizer off, which needs no transient fallback at ss_cold
alter vin dc=0
alter vref dc=0
alter vsearch dc=0
alter vrsearch dc=0
alter vsdrv dc=0
op
alter vin dc=$&vdd
alter vref dc=$&varef
let ib_tpm = i(vsense)
echo ib_tpm = $&ib_tpm
alter ibias dc=$&ib_tpm
alter ven dc=0
alter vsdrv dc=$&vdd
alter vrsearch dc=$&varef
alter isearch dc=$&ib_tpm
alter vsearch dc=$&varef
let centre = (vdref_l + vdref_h)/2
set centre = "$&centre"

* The runs below take up to about 1300 time points each (the step at
* ss_cold) and fail at 6000.
stop after 6000

* one unit's current: at the top code every trip point lies far above
* VAREF, so all four units are on with VOUT held there
foreach bit 11 10 9 8 7 6 5 4 3 2 1 0
  alter vq$bit dc=$&vdd
end
alter @vforce[pwl] = [ 0 $&varef 1n $&varef ]
op
let unit = i(vforce)/4
echo unit_ma = $&unit
let dip = varef - 4m
alter @vforce[pwl] = [ 0 0.87 1n $&dip 4n $&dip 5n $&varef ]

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
alter vsearch dc=$centre
let code = 0
foreach bit 11 10 9 8 7 6 5 4 3 2 1 0
  alter vq$bit dc=0
end
foreach bit 11 10 9 8 7 6 5 4 3 2 1 0
  alter vq$bit dc=$&vdd
  op
  let above = v(gs0)*(state eq 0) + v(gs1)*(state eq 1) + v(gs2)*(state eq 2) + v(gs3)*(state eq 3) - vdd/2
  if above > 0
    let code = code + 2^$bit
  else
    alter vq$bit dc=0
  end
end
echo q = $&code

* the warm start alone gives the assist current that holds VOUT at VAREF
tran 100p 5.4n
let assist = iload0 - i(vforce)[length(i(vforce)) - 1]
alter iassist dc=0
alter vassist_level dc=$&assist
echo assist_ma = $&assist
let held = (iload0 - assist)/unit
echo held_units = $&held

tran 100p 56n
meas tran vpre find v(vout) at=6n
meas tran vmax max v(vout) from=6n to=56n
meas tran tmax max_at v(vout) from=6n to=56n
let overshoot_mv = (vmax - vpre)*1000
let response_ns = (tmax - 6.01n)*1e9
echo overshoot_mv = $&overshoot_mv
echo response_ns = $&response_ns
.endc
