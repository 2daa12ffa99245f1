# Pin shapes of each leaf cell, in its own coordinates
set pins {
    hvn_finger {D {m1 1.155 0.75 1.315 2.71} G {m1 0.515 2.82 0.975 3.08} S {m1 0.175 0.75 0.335 2.71} B {m1 0 0 1.49 0.30}}
    hvp_finger {D {m1 1.055 0.75 1.215 2.71} G {m1 0.515 2.82 0.875 3.08} S {m1 0.175 0.75 0.335 2.71} B {m1 0 0 1.39 0.30}}
    hvn_dummy  {B {m1 0 0 1.49 0.30}}
    hvp_dummy  {B {m1 0 0 1.39 0.30}}
    cmim_unit  {TOP {m6 0.9 0.9 10.9 10.9} BOT {m5 0.3 0.3 0.9 11.5}}
    ptap_ring  {B {m1 0 0 0.68 0.68}}
    ntap_ring  {B {m1 0 0 0.68 0.68}}
}
