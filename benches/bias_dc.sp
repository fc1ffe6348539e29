* dc: bias generator currents with every output at its load
* iteration counts that bound the run, the same as in every sizing deck
.options itl1=100 itl2=50 itl4=10 gminsteps=1 srcsteps=1
.param ratio_amp=1 ratio_tpm=0.5 ratio_dbc=0.4
.csparam ratio_amp={ratio_amp}
.csparam ratio_tpm={ratio_tpm}
.csparam ratio_dbc={ratio_dbc}

vin vin 0 {vdd}
ven en 0 {vdd}
xb vin 0 en amp tpm dbc iref bias
vref iref 0 0

* amplifier tail, sunk from a node near its diode load
vamp amp_load 0 {vdd-0.45}
vsense_amp amp_load amp 0

* the TPM's VTBN diode of two cmp_n devices, the DB comparators' diode of four
vsense_tpm tpm tpm_load 0
xtpm_0 tpm_load tpm_load 0 0 sg13_lv_nmos w=1u l=2u ng=1
xtpm_1 tpm_load tpm_load 0 0 sg13_lv_nmos w=1u l=2u ng=1
vsense_dbc dbc dbc_load 0
xdbc_0 dbc_load dbc_load 0 0 sg13_lv_nmos w=1u l=2u ng=1
xdbc_1 dbc_load dbc_load 0 0 sg13_lv_nmos w=1u l=2u ng=1
xdbc_2 dbc_load dbc_load 0 0 sg13_lv_nmos w=1u l=2u ng=1
xdbc_3 dbc_load dbc_load 0 0 sg13_lv_nmos w=1u l=2u ng=1

* The core has a zero-current state, and with the inner nodes of the
* start-up pull-up chain at zero the noise node of one of its long PMOS
* devices has no conductance, which ngspice reports as a singular matrix.
* The nodeset starts both near the running state.
.nodeset v(xb.vbn)=0.24 v(xb.vbp)={vdd-0.4} v(xb.vcn)=0.5 v(xb.vcp)={vdd-0.6}
.nodeset v(xb.pu0)={vdd-0.08} v(xb.pu1)={vdd-0.17} v(xb.pu2)={vdd-0.29}

.control
set num_threads=1
op
let iref_ua = i(vref)*1e6
let ib_amp_ua = i(vsense_amp)*1e6
let ib_tpm_ua = i(vsense_tpm)*1e6
let ib_dbc_ua = i(vsense_dbc)*1e6
let iin_ua = -i(vin)*1e6
let error_amp_pct = (ib_amp_ua/(ratio_amp*iref_ua) - 1)*100
let error_tpm_pct = (ib_tpm_ua/(ratio_tpm*iref_ua) - 1)*100
let error_dbc_pct = (ib_dbc_ua/(ratio_dbc*iref_ua) - 1)*100
let worst = vector(3)
let worst[0] = abs(error_amp_pct)
let worst[1] = abs(error_tpm_pct)
let worst[2] = abs(error_dbc_pct)
let mirror_error_pct = vecmax(worst)
echo iref_ua = $&iref_ua
echo ib_amp_ua = $&ib_amp_ua
echo ib_tpm_ua = $&ib_tpm_ua
echo ib_dbc_ua = $&ib_dbc_ua
echo iin_ua = $&iin_ua
echo error_amp_pct = $&error_amp_pct
echo error_tpm_pct = $&error_tpm_pct
echo error_dbc_pct = $&error_dbc_pct
echo mirror_error_pct = $&mirror_error_pct

* EN low: core, start-up and outputs off
alter ven dc=0
op
let off_iin_ua = -i(vin)*1e6
let off_iref_ua = i(vref)*1e6
let off_amp_ua = i(vsense_amp)*1e6
let off_tpm_ua = i(vsense_tpm)*1e6
echo off_iin_ua = $&off_iin_ua
echo off_iref_ua = $&off_iref_ua
echo off_amp_ua = $&off_amp_ua
echo off_tpm_ua = $&off_tpm_ua
.endc
