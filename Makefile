MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGIC_RC)

LEAVES := hvn_finger hvp_finger hvn_dummy hvp_dummy ptap_ring ntap_ring cmim_unit
ARRAYS := hvn_finger_2x2 hvp_finger_2x2 hvn_dummy_2x2 hvp_dummy_2x2 cmim_unit_2x2 ptap_ring_loop ntap_ring_loop

.PHONY: all cells characterise size netlist signoff-leaf signoff-amp predict test clean

all: netlist signoff-leaf signoff-amp

# DEVICE TABLES
characterise:
	bin/germid characterise

# AMPLIFIER
size: characterise
	bin/germid size cmut_amp

netlist: size
	bin/germid netlist cmut_amp

# LEAF CELLS
cells: $(LEAVES:%=cells/%.mag) $(ARRAYS:%=cells/%.mag)

cells/%.mag: cells/%.tcl cells/paint.tcl cells/fingers.tcl
	cd cells && $(MAGIC) $*.tcl > /dev/null


$(ARRAYS:%=cells/%.mag) &: cells/arrays.tcl cells/paint.tcl cells/pitch.tcl $(LEAVES:%=cells/%.mag)
	cd cells && $(MAGIC) arrays.tcl > /dev/null


signoff-leaf: cells
	signoff run signoff/leaf_cells.toml

signoff-amp: netlist
	signoff run signoff/cmut_amp.toml

# PREDICTION CHECK
# Reads the sizing and signoff's run of it; runs the sizing cases itself.
predict:
	bin/germid predict cmut_amp

test: characterise
	tclsh tests/all.tcl

clean:
	rm -rf build
