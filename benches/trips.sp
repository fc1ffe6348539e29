* trips: quantizer trip points in every code state, fed by the bias generator, Q placed by a DC search
* iteration counts that bound the run, the same as in every sizing deck
.options itl1=100 itl2=50 itl4=10 gminsteps=1 srcsteps=1
.param varef=0.800 vdref_l=0.7837 vdref_h=0.7891
.csparam vdd={vdd}
.csparam varef={varef}
.csparam vdref_l={vdref_l}
.csparam vdref_h={vdref_h}

xq vout varef vtb vtbn 0 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 s0 s1 s2 s3 c0 c1 c2 c3 quantizer

* The drivers load C0 to C3 and give the effective trip points, where each
* unit's gate crosses VIN/2. Their step-leg outputs stay open, because the
* bench sets the legs of each code state itself.
xdrv vdrv 0 c0 c1 c2 c3 ds0 ds1 ds2 ds3 vg0 vg1 vg2 vg3 drivers
vdrv vdrv 0 {vdd}
* At ss_cold the off devices of a start from zero leave the driver nodes
* without conductance, and every operating point of the search went through
* gmin stepping. Newton starts from every unit off instead.
.nodeset v(c0)={vdd} v(c1)={vdd} v(c2)={vdd} v(c3)={vdd}
.nodeset v(xdrv.a0)=0 v(xdrv.a1)=0 v(xdrv.a2)=0 v(xdrv.a3)=0
.nodeset v(xdrv.b0)={vdd} v(xdrv.b1)={vdd} v(xdrv.b2)={vdd} v(xdrv.b3)={vdd}
.nodeset v(ds0)=0 v(ds1)=0 v(ds2)=0 v(ds3)=0
.nodeset v(vg0)={vdd} v(vg1)={vdd} v(vg2)={vdd} v(vg3)={vdd}
.nodeset v(vtb)=0.4 v(vtbn)=0.4
vref varef 0 {varef}
vout vout 0 0.8

* The bias generator's IB_TPM output runs into a copy of the TPM's VTBN
* diode, and fbias carries the same current into VTBN for the first
* operating point, after which ibias holds it; with VTBN unbiased there,
* that operating point at ss_cold needed the transient fallback. The
* generator stays on through the run, because switched off by its supply
* it leaves nodes floating. One circuit keeps the devices in the order in
* which a mismatch sample draws them, which a second circuit rebuilt by
* reset would not.
* The core has a zero-current state, and with the inner nodes of the
* start-up pull-up chain at zero the noise node of one of its long PMOS
* devices has no conductance, which ngspice reports as a singular matrix.
* The nodeset starts both near the running state.
vin vin 0 {vdd}
xb vin 0 vin amp tpm dbc 0 bias
vamp amp 0 {vdd-0.45}
vdbc dbc 0 0.35
vsense tpm tpm_load 0
xload0 tpm_load tpm_load 0 cmp_n
xload1 tpm_load tpm_load 0 cmp_n
fbias 0 vtbn vsense 1
ibias 0 vtbn 0
.nodeset v(xb.vbn)=0.24 v(xb.vbp)={vdd-0.4} v(xb.vcn)=0.5 v(xb.vcp)={vdd-0.6}
.nodeset v(xb.pu0)={vdd-0.08} v(xb.pu1)={vdd-0.17} v(xb.pu2)={vdd-0.29}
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
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0
ehalf half 0 vout 0 0.5

.control
set num_threads=1
* vectors made before the first analysis live in the const plot, which every later plot sees
let code = 0
let ib_tpm = 0
op
let ib_tpm = i(vsense)
echo ib_tpm = $&ib_tpm
alter @fbias[gain] = 0
alter ibias dc=$&ib_tpm

let half_vdd = vdd/2
set half_vdd = "$&half_vdd"
let centre = (vdref_l + vdref_h)/2
set centre = "$&centre"

set step_vref = 1
set min_step = 1
foreach k 0 1 2 3 4
  * step legs on above VOUT
  foreach i 0 1 2 3
    if $i < $k
      alter vs$i dc=$&vdd
    else
      alter vs$i dc=0
    end
  end

  * Q search, MSB first: a bit stays while unit k stays off with VOUT at the
  * window centre, so that the effective trip point of CMPk lies below it
  if $k < 4
    alter vout dc=$centre
    foreach bit 11 10 9 8 7 6 5 4 3 2 1 0
      alter vq$bit dc=0
    end
    let code = 0
    foreach bit 11 10 9 8 7 6 5 4 3 2 1 0
      alter vq$bit dc=$&vdd
      op
      let above = v(vg$k) - vdd/2
      if above > 0
        let code = code + 2^$bit
      else
        alter vq$bit dc=0
      end
    end
    echo q{$k} = $&code
  end

  * comparator supply current with VOUT at VAREF
  alter vout dc=$&varef
  op
  let supply = -i(vout)
  echo supply{$k} = $&supply

  * no unit may be on at VAREF before the step
  if $k = 0
    let units_on = 0
    foreach i 0 1 2 3
      if v(vg$i) < vdd/2
        let units_on = units_on + 1
      end
    end
    echo units_on_varef = $&units_on
  end

  dc vout 0.65 0.95 4m
  meas dc trip0 when v(c0)=v(half) cross=1
  meas dc trip1 when v(c1)=v(half) cross=1
  meas dc trip2 when v(c2)=v(half) cross=1
  meas dc trip3 when v(c3)=v(half) cross=1
  meas dc gate0 when v(vg0)=$half_vdd cross=1
  meas dc gate1 when v(vg1)=$half_vdd cross=1
  meas dc gate2 when v(vg2)=$half_vdd cross=1
  meas dc gate3 when v(vg3)=$half_vdd cross=1
  echo gate{$k}0 = $&gate0
  echo gate{$k}1 = $&gate1
  echo gate{$k}2 = $&gate2
  echo gate{$k}3 = $&gate3
  let steps = vector(3)
  let steps[0] = trip0 - trip1
  let steps[1] = trip1 - trip2
  let steps[2] = trip2 - trip3
  echo trip{$k}0 = $&trip0
  echo trip{$k}1 = $&trip1
  echo trip{$k}2 = $&trip2
  echo trip{$k}3 = $&trip3
  let least = vecmin(steps)
  if least < $min_step
    set min_step = "$&least"
  end
  if $k > 0
    if $k < 4
      let wide = steps[$k - 1]
      if wide < $step_vref
        set step_vref = "$&wide"
      end
    end
  end
end

let step_vref_mv = $step_vref*1000
let min_step_mv = $min_step*1000
print step_vref_mv
print min_step_mv
.endc
