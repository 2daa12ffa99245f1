# Typed as two M1 and two M2 fingers of hvn_finger, M2 two row pitches (6.52 um) above M1
place hvn_finger 3.170 81.480 M1_1_1
place hvn_finger 4.660 81.480 M1_2_1
place hvn_finger 3.170 88.000 M2_1_1
place hvn_finger 4.660 88.000 M2_2_1
