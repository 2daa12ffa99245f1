# Four place lines copied from the bottom M1 and M2 row of layout/cmut_amp.tcl, with the letter O typed for a zero in the third
place hvn_dummy 1.680 81.480
place hvn_finger 3.170 81.480 M1_1_1
place hvn_finger 4.66O 81.480 M2_1_1
place hvn_finger 6.150 81.480 M2_2_1
