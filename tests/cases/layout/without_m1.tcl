# Four place lines copied from the bottom M1 and M2 row of layout/cmut_amp.tcl, none of them an M1 finger
place hvn_dummy 1.680 81.480
place hvn_finger 4.660 81.480 M2_1_1
place hvn_finger 6.150 81.480 M2_2_1
place hvn_dummy 32.970 81.480
