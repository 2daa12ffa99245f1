source paint.tcl
start cmim_unit

rect m5 0.3 0.3 11.5 11.5
rect mimcap 0.9 0.9 10.9 10.9
rect mimcc 0.9 0.9 10.9 10.9

pin TOP m6 0.9 0.9 10.9 10.9
pin BOT m5 0.3 0.3 0.9 11.5
finish cmim_unit cells/cmim_unit.tcl
quit -noprompt
