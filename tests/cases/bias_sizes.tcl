# Counts picked by the bias sizing step on tests/cases/ldo.tcl with a 4 uA pull-down
dict create \
    bias_pair 2 bias_ratio 8 bias_mirror 10 bias_rs 13 bias_rc 36 \
    bias_amp 2 bias_tpm 4 bias_dbc 4 bias_pull 4
