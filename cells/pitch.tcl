# Tiling pitch of each leaf cell in microns, x then y
set pitch {
    hvn_finger {1.49 3.26}
    hvn_dummy  {1.49 3.26}
    hvp_finger {1.39 3.26}
    hvp_dummy  {1.39 3.26}
    ptap_ring  {0.68 0.68}
    ntap_ring  {0.68 0.68}
    cmim_unit  {11.8 11.8}
}
