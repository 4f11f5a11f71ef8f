# Modulator build

PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'
MAGIC := magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc

SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))

.PHONY: all cells logic layout plots test sine sweep agree ramp switches step crossings clean

all: cells logic layout

logic: build/logic/dsm_ctrl.vvp build/logic/dsm_ctrl_cells.spice

cells: $(NETLISTS)

# Netlist one leaf cell
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	$(XSCHEM) -o build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

layout: build/layout/array1.gds build/layout/ota1.gds

# Draw the capacitor array in Magic
build/layout/array1.gds: layout/array1.tcl layout/draw.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) layout/array1.tcl > build/layout/array1.log 2>&1 || { cat build/layout/array1.log; exit 1; }
	@test -s $@ || { cat build/layout/array1.log; echo "no layout in $@"; exit 1; }

# Draw the OTA and add the rhigh layers that Magic leaves out
build/layout/ota1.gds: layout/ota1.tcl layout/draw.tcl layout/fix_rhigh.py
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) layout/ota1.tcl > build/layout/ota1.log 2>&1 || { cat build/layout/ota1.log; exit 1; }
	@test -s $@ || { cat build/layout/ota1.log; echo "no layout in $@"; exit 1; }
	python3 layout/fix_rhigh.py $@

# Redraw the committed picture of the core
plots: doc/integ1_layout.png

doc/integ1_layout.png: build/layout/ota1.gds build/layout/array1.gds layout/plot_layout.py
	python3 layout/plot_layout.py $@ build/layout/ota1.gds build/layout/array1.gds

# Compile the control logic for d_cosim
build/logic/dsm_ctrl.vvp: rtl/dsm_ctrl.sv
	@mkdir -p build/logic
	iverilog -g2012 -s dsm_ctrl -o $@ $<

# Synthesise the control logic to kit cells for the power-down bench
build/logic/dsm_ctrl_cells.spice: rtl/dsm_ctrl.sv scripts/synth_logic.py
	python3 scripts/synth_logic.py

# Run the measurement tests and the logic testbench
test: logic
	python3 -m pytest -q tests
	python3 scripts/logic_bench.py

# Write a configuration of the block list and one long bench: file, bench, post-processing,
# minutes allowed
define long_config
	@mkdir -p build/long
	sed -e '/^# Own rows/,$$d' signoff/dsm.toml > $(1)
	printf '[[bench]]\nname = "$(2)"\ndeck = "benches/$(2).sp"\n' >> $(1)
	$(if $(3),printf 'post = "python3 scripts/$(3)"\n' >> $(1))
	$(if $(4),printf 'minutes = $(4)\n' >> $(1))
endef

# Run the sine bench at one corner, outside CI (about 80 CPU minutes)
CORNER ?= tt
sine: all
	$(call long_config,build/long/dsm_sine_$(CORNER).toml,dsm_sine,dsm_post.py sine,120)
	signoff sim build/long/dsm_sine_$(CORNER).toml dsm_sine --corner $(CORNER) --out build/long/sine_$(CORNER)

# Run a mode of the model bench at every corner, three runs at once: mode, minutes allowed,
# conditions for signoff sim
MODEL_CELLS = ["bias", "ota1", "ota2", "bootstrap", "array1", "array2", "summer", "comparator", "ladder", "clkgen", "dacdrive", "decap"]
define model_corners
	@mkdir -p build/long
	sed -e '/^# Own rows/,$$d' signoff/dsm.toml > build/long/dsm_$(1).toml
	printf '[[bench]]\nname = "$(1)"\ncommand = "python3 scripts/model_bench.py $(1)"\ncell = %s\nminutes = $(2)\n' '$(MODEL_CELLS)' >> build/long/dsm_$(1).toml
	for corner in tt ss_cold ff_hot; do \
	    signoff sim build/long/dsm_$(1).toml $(1) --corner $$corner $(3)--out build/long/$(1)_$$corner \
	        > build/long/$(1)_$$corner.log 2>&1 & \
	done; \
	status=0; for job in $$(jobs -p); do wait $$job || status=1; done; \
	for corner in tt ss_cold ff_hot; do cat build/long/$(1)_$$corner.log; done; exit $$status
endef

# Sweep the model's SNDR against input level at every corner, outside CI
sweep: all
	$(call model_corners,sweep,60,)

# Compare the model with the transistors at level 0.5 at every corner, outside CI (about an hour
# a corner)
agree: all
	$(call model_corners,agree,150,--at level=0.5 )

# Start the modulator from a 100 us supply ramp with PD low, outside CI (about 70 CPU minutes)
ramp: all
	$(call long_config,build/long/dsm_ramp.toml,dsm_ramp,dsm_post.py ramp,120)
	signoff sim build/long/dsm_ramp.toml dsm_ramp --corner $(CORNER) --at level=0.5

# Sweep the on-resistance of every switch type at ss_cold, outside CI
switches: all
	$(call long_config,build/long/dsm_switches.toml,switch_ron,)
	signoff sim build/long/dsm_switches.toml switch_ron --corner ss_cold

# Step the first integrator by 2 LSB at ss_cold, outside CI
step: all
	$(call long_config,build/long/dsm_step.toml,integ1_step,step_post.py,30)
	signoff sim build/long/dsm_step.toml integ1_step --corner ss_cold --at code=0,7 --at lsb=2

# Run each block's shortest bench at the crossings of the ranges, outside CI
crossings: all
	python3 scripts/crossings.py

clean:
	rm -rf build
