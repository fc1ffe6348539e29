# Straps, buses and row rails of the power stage, the same for all four units.
# rail describes the VIN and VOUT rails of cells/punit_slice.mag (pitch is the
# slice width) and cuts the Via1 cuts of each slice's source and drain.
# The bus length is the equivalent length at the full load for
# the outer rows, whose current passes 2.4 um of bus at twice the unit current
# and 4.8 um at the unit current, from the pin at the middle of the bus.
dict create \
    VIN {layer Metal3 width_um 2.1 length_um 2.0} \
    VOUT {layer Metal3 width_um 2.1 length_um 2.0} \
    rail {layers {Metal2 Metal3} width_um 2.1 pitch_um 1.6} \
    bus {layers {Metal3 Metal4} width_um 6.0 length_um 2.4} \
    cuts {VIN 4 VOUT 2}
