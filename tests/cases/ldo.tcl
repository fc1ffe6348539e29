# LDO specification for capstan
dict create \
    name ldo \
    kit ihp-sg13g2 \
    vin 1.0 vout 0.8 \
    units 4 load_max 9e-3 \
    step_vref 20e-3 step_other 10e-3 \
    varef 0.800 vdref_h 0.7891 vdref_l 0.7837 \
    c_out 200e-12 c_device cap_cmim \
    clock 100e6 \
    mc_runs 30 mc_seed 1 \
    corners {
        tt          {mos mos_tt res res_typ cap cap_typ temp 27  vin 1.00 signoff 1}
        ss_cold     {mos mos_ss res res_wcs cap cap_bcs temp -40 vin 0.95 signoff 1}
        ff_hot      {mos mos_ff res res_bcs cap cap_wcs temp 125 vin 1.05 signoff 1}
        ss_hot      {mos mos_ss res res_wcs cap cap_bcs temp 125 vin 0.95}
        ff_cold     {mos mos_ff res res_bcs cap cap_wcs temp -40 vin 1.05}
        ff_hot_low  {mos mos_ff res res_bcs cap cap_wcs temp 125 vin 0.95}
        sf          {mos mos_sf res res_typ cap cap_typ temp 27  vin 1.00}
        fs          {mos mos_fs res res_typ cap cap_typ temp 27  vin 1.00}
        ss_passive  {mos mos_ss res res_bcs cap cap_wcs temp 27  vin 1.00}
        ff_passive  {mos mos_ff res res_wcs cap cap_bcs temp 27  vin 1.00}
    }
