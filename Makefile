MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGIC_RC)

LEAVES := hvn_finger hvp_finger hvn_dummy hvp_dummy ptap_ring ntap_ring cmim_unit
ARRAYS := hvn_finger_2x2 hvp_finger_2x2 hvn_dummy_2x2 hvp_dummy_2x2 cmim_unit_2x2 ptap_ring_loop ntap_ring_loop

.PHONY: all cells characterise size netlist layout-script layout mag gds views layout-png signoff-leaf signoff-amp signoff-full signoff-full-sh sfdr-plot mc predict test clean

all: netlist layout signoff-leaf signoff-amp

# DEVICE TABLES
characterise:
	bin/germid characterise

# AMPLIFIER AND SAMPLE-AND-HOLD
size: characterise
	bin/germid size cmut_amp
	bin/germid size bootstrap_sh

# Fresh views go to build/BLOCK/views, where signoff holds the committed
# ones equal to them; `make views` copies them over the committed ones.
netlist: size
	bin/germid netlist cmut_amp --out build/cmut_amp/views
	bin/germid netlist bootstrap_sh --out build/bootstrap_sh/views

layout-script: size
	bin/germid layout cmut_amp --out build/cmut_amp/views
	bin/germid layout bootstrap_sh --out build/bootstrap_sh/views

layout: layout-script mag

# Magic tiles the leaf cells by the committed scripts
mag: cells
	mkdir -p build/cmut_amp build/bootstrap_sh
	$(MAGIC) layout/cmut_amp.tcl > build/cmut_amp/magic.out
	test -s build/cmut_amp/cmut_amp.mag
	$(MAGIC) layout/bootstrap_sh.tcl > build/bootstrap_sh/magic.out
	test -s build/bootstrap_sh/bootstrap_sh.mag

# LAYOUT PICTURES
layout-png: mag
	for block in cmut_amp bootstrap_sh; do \
		printf '%s\n' 'drc off' 'addpath cells' "load build/$$block/$$block -silent" \
			"gds write build/$$block/$$block.gds" 'quit -noprompt' | $(MAGIC) > build/$$block/gds.out 2>&1 && \
		test -s build/$$block/$$block.gds && \
		$(PYTHON_EXE) doc/layout_png.py build/$$block/$$block.gds doc/$${block}_layout.png || exit 1; \
	done

# GDS OF EVERY LAYOUT
# Magic writes each leaf array and each block for the own layout checks
BLOCKS := cmut_amp bootstrap_sh
GDS_CELLS := $(ARRAYS) $(BLOCKS)

gds: cells mag
	mkdir -p build/gds
	for cell in $(ARRAYS); do \
		printf '%s\n' 'drc off' 'addpath cells' "load cells/$$cell -silent" "gds write build/gds/$$cell.gds" 'quit -noprompt' \
			| $(MAGIC) > build/gds/$$cell.out 2>&1 && test -s build/gds/$$cell.gds || exit 1; \
	done
	for block in $(BLOCKS); do \
		printf '%s\n' 'drc off' 'addpath cells' "load build/$$block/$$block -silent" "gds write build/gds/$$block.gds" 'quit -noprompt' \
			| $(MAGIC) > build/gds/$$block.out 2>&1 && test -s build/gds/$$block.gds || exit 1; \
	done

# RING CONTINUITY
# The transistor arrays are ringed only where the blocks place them
RING_ARRAYS := hvn_finger_2x2 hvp_finger_2x2 hvn_dummy_2x2 hvp_dummy_2x2

.PHONY: ring-check

ring-check: gds
	mkdir -p build/checks
	$(PYTHON_EXE) checks/ring_continuity.py $(patsubst %,build/gds/%.gds,$(filter-out $(RING_ARRAYS),$(GDS_CELLS))) \
		$(RING_ARRAYS:%=--array build/gds/%.gds) > build/checks/ring_continuity.txt; \
		status=$$?; cat build/checks/ring_continuity.txt; exit $$status

# WIDE-METAL SPACE
# Stands in for M1.f to M5.f, which the kit's deck does not flag
.PHONY: wide-metal-check
wide-metal-check: gds
	mkdir -p build/checks
	$(PYTHON_EXE) checks/wide_metal.py $(GDS_CELLS:%=build/gds/%.gds) > build/checks/wide_metal.txt; \
	status=$$?; cat build/checks/wide_metal.txt; exit $$status

views: netlist layout-script
	cp build/cmut_amp/views/cmut_amp.spice build/cmut_amp/views/cmut_amp.nodeset build/cmut_amp/views/cmut_amp.ic netlists/
	cp build/cmut_amp/views/cmut_amp.tcl layout/
	cp build/bootstrap_sh/views/bootstrap_sh.spice build/bootstrap_sh/views/bootstrap_sh.nodeset build/bootstrap_sh/views/bootstrap_sh.ic netlists/
	cp build/bootstrap_sh/views/bootstrap_sh.tcl layout/

# LEAF CELLS
cells: $(LEAVES:%=cells/%.mag) $(ARRAYS:%=cells/%.mag)

cells/%.mag: cells/%.tcl cells/paint.tcl cells/fingers.tcl
	cd cells && $(MAGIC) $*.tcl > /dev/null


$(ARRAYS:%=cells/%.mag) &: cells/arrays.tcl cells/paint.tcl cells/pitch.tcl cells/pins.tcl $(LEAVES:%=cells/%.mag)
	cd cells && $(MAGIC) arrays.tcl > /dev/null


signoff-leaf: cells
	signoff run signoff/leaf_cells.toml

signoff-amp: netlist layout
	signoff run signoff/cmut_amp.toml

# FULL GRID
# Outside CI, on every core; the table of each run goes to doc/signoff and
# the datasheet plots to doc (gnuplot).
signoff-full: netlist layout signoff-full-sh
	start=$$(date +%s); signoff run signoff/cmut_amp_full.toml; status=$$?; \
	tclsh doc/signoff/table.tcl cmut_amp_full $$(( $$(date +%s) - start )) $$(nproc) && \
	tclsh doc/cmut_amp_plots.tcl build/signoff/cmut_amp_full && exit $$status

signoff-full-sh: netlist layout
	start=$$(date +%s); signoff run signoff/bootstrap_sh_full.toml; status=$$?; \
	tclsh doc/signoff/table.tcl bootstrap_sh_full $$(( $$(date +%s) - start )) $$(nproc) && exit $$status

# The held-sample spectrum at tt from the last short-form run of bootstrap_sh
sfdr-plot:
	tclsh doc/bootstrap_sh_plots.tcl build/signoff/bootstrap_sh/spec/sfdr/tt/spectrum.txt \
	    "signoff run signoff/bootstrap_sh.toml, commit $$(git rev-parse --short HEAD)"

# MISMATCH
# The offset bench on the extracted layout with more samples than CI's 40.
# build/mc/mc.md holds the table for doc/cmut_amp.md.
MC_SAMPLES := 200
MC_SEED := 1
MC_JOBS := $(shell nproc)
MC_RUN := signoff sim signoff/cmut_amp.toml offset --corner tt --samples $(MC_SAMPLES) --seed $(MC_SEED) -j $(MC_JOBS) --out build/mc

mc: mag
	start=$$(date +%s); $(MC_RUN) && \
	{ bin/germid mc build/mc/spec/values.csv --markdown && \
	printf '| signoff seed | %s | |\n| Commit | %s | |\n| Run | %s, %s s on %s cores | |\n| Command | `%s` | |\n' \
		$(MC_SEED) "$$(git describe --always --dirty)" "$$(date -u -d @$$start '+%Y-%m-%d %H:%M UTC')" \
		$$(( $$(date +%s) - start )) $(MC_JOBS) '$(MC_RUN)'; } > build/mc/mc.md.part
	mv build/mc/mc.md.part build/mc/mc.md
	bin/germid mc build/mc/spec/values.csv

# PREDICTION CHECK
# Reads the sizing and signoff's run of it; runs the sizing cases itself.
predict:
	bin/germid predict cmut_amp

test: characterise
	tclsh tests/all.tcl

clean:
	rm -rf build
