# Rail, diffusion, gate and contacts shared by a finger and its dummy

proc nmos_finger {} {
    rect hvpsd 0 0 1.49 0.30
    rect hvpsc 0.09 0.07 1.40 0.23
    rect m1 0 0 1.49 0.30

    rect hvndiff 0.105 0.73 1.385 2.73
    rect poly 0.445 0.55 1.045 3.10
    rect hvndc 0.175 0.80 0.335 2.66
    rect hvndc 1.155 0.80 1.315 2.66
    rect pc 0.665 2.87 0.825 3.03
}

proc pmos_finger {} {
    rect nwell -0.62 -0.62 2.01 3.35
    rect hvnsd 0 0 1.39 0.30
    rect hvnsc 0.09 0.07 1.30 0.23
    rect m1 0 0 1.39 0.30

    rect hvpdiff 0.105 0.73 1.285 2.73
    rect poly 0.445 0.55 0.945 3.10
    rect hvpdc 0.175 0.80 0.335 2.66
    rect hvpdc 1.055 0.80 1.215 2.66
    rect pc 0.615 2.87 0.775 3.03
}
