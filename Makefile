# ormer-bridge: layouts, schematics and sign-off of every configuration.

export PYTHONPATH := $(CURDIR)
# numpy's BLAS would take every core for the small solves of the build; runs go in parallel
# one thread each instead
export OMP_NUM_THREADS := 1
export OPENBLAS_NUM_THREADS := 1
PYTHON = build/venv/bin/python
MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DESIGN_SG13G2 = design/sg13g2/primitives.toml
DESIGN_DRIVER = design/sg13g2/clock_driver.toml
CONFIGS = primitives clock_driver oscillator primitives_sky130 clock_driver_sky130 oscillator_sky130

.PHONY: all venv layout netlists models extract rings extract_load load benches crossings sweep restart_study signoff study test clean

all: layout netlists load benches signoff

# The project runs from its own tree (PYTHONPATH), so the venv holds only the packages
# that pyproject.toml names; a patched copy of the tree then runs its own code.
venv: build/venv/.done

build/venv/.done: pyproject.toml
	python3 -m venv --system-site-packages build/venv
	$(PYTHON) -m pip install --quiet $$(python3 -c 'import tomllib; p = tomllib.load(open("pyproject.toml", "rb"))["project"]; print(" ".join(p["dependencies"] + p["optional-dependencies"]["test"]))')
	touch $@

# Each stage removes its earlier output first, so that a refused design file leaves no
# file of any cell looking current. Magic draws into build/layout.new, which takes the
# place of build/tcl, build/mag and build/gds only when every cell is drawn and marked.
netlists: venv
	rm -rf build/cells build/klayout/*.cdl
	$(PYTHON) -m ormer_bridge.build netlists $(DESIGN_SG13G2) build

layout: venv
	rm -rf build/tcl build/mag build/gds build/layout.new
	$(PYTHON) -m ormer_bridge.build tcl $(DESIGN_SG13G2) build/layout.new
	mkdir -p build/layout.new/mag build/layout.new/gds
	set -e; for cell in $$($(PYTHON) -m ormer_bridge.build cells $(DESIGN_SG13G2)); do \
	  (cd build/layout.new/mag && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../tcl/$$cell.tcl \
	    > $$cell.log 2>&1 < /dev/null) || { tail -20 build/layout.new/mag/$$cell.log; exit 1; }; \
	  test -s build/layout.new/gds/$$cell.gds || { echo "magic wrote no GDS for $$cell"; \
	    tail -20 build/layout.new/mag/$$cell.log; exit 1; }; \
	done
	$(PYTHON) -m ormer_bridge.build marks $(DESIGN_SG13G2) build/layout.new
	mv build/layout.new/tcl build/layout.new/mag build/layout.new/gds build/
	rmdir build/layout.new

rings: layout netlists
	$(PYTHON) -m ormer_bridge.build rings $(DESIGN_SG13G2) build

models: venv
	$(PYTHON) -m ormer_bridge.models.spiral $(DESIGN_SG13G2) build

# The spiral's netlist for sign-off, and the kit's own LVS deck on the spiral, which
# must recognise the inductor2 with the schematic's sizes.
extract: layout netlists models
	$(PYTHON) -m ormer_bridge.extract.compose $(DESIGN_SG13G2) build
	$(PYTHON) -m ormer_bridge.checks.kit_lvs --kit sg13g2 --gds build/gds/spiral.gds --cell spiral \
	  --schematic build/klayout/spiral.cdl --run-dir build/klayout/spiral_lvs

# The sink load as signoff extracts it; the tests damage a copy of it.
extract_load: layout netlists
	signoff extract signoff/primitives.toml sink_load

# The switched capacitance of the sink load at 2 GHz, typical, in both views: signoff's
# extraction, which the driver's benches use, and the schematic. Each fails under 2.0 pF
# and outside 5 % of its own hand estimate.
load: extract_load
	$(PYTHON) -m ormer_bridge.benches.load --view extracted \
	  --netlist build/extracted/sink_load.spice --design $(DESIGN_SG13G2) \
	  --cell sink_load --corner typical --run-dir build/load_cap/sink_load-extracted-typical
	$(PYTHON) -m ormer_bridge.benches.load --view schematic \
	  --netlist build/cells/sink_load.spice --design $(DESIGN_SG13G2) \
	  --cell sink_load --corner typical --run-dir build/load_cap/sink_load-schematic-typical

# The driver's schematics and L_F model (views of the clock_driver cell), its bench decks,
# and the wrappers that run each deck by hand at every corner (build/benches/hand/BENCH-CORNER).
benches: netlists
	$(PYTHON) -m ormer_bridge.build netlists $(DESIGN_DRIVER) build
	$(PYTHON) -m ormer_bridge.benches.decks $(DESIGN_DRIVER) build

# Outside CI: the steady bench and the load measurement once at each crossing of the
# corner ranges that sign-off does not run, judged against the driver's rows; writes
# doc/crossings.rst, and exits non-zero when a case misses a row or gives no result.
crossings: benches extract_load
	$(PYTHON) -m ormer_bridge.studies.crossings --design $(DESIGN_DRIVER) --out build --doc doc --jobs 2

# Outside CI: the gating and restart benches at every stop phase of the allowed window and
# past it, and the restart at several stop lengths, at every corner; writes
# build/sweep/design/sweep.csv, summary.csv and report.txt, and exits non-zero when a run
# gives no result. SWEEP_PATCH runs a patch of the design file over the same cases.
SWEEP_JOBS ?= 2

sweep: benches
	$(PYTHON) -m ormer_bridge.studies.stop_sweep --design $(DESIGN_DRIVER) --out build/sweep \
	  --jobs $(SWEEP_JOBS) $(if $(SWEEP_PATCH),--patch $(SWEEP_PATCH))

# Outside CI: the restart directions of doc/clock_driver.rst (Restart overshoot), each a
# patch of the design file, with the steady bench and make sweep's restart cases at every
# corner; writes doc/clock_driver_restart.rst. About 150 ngspice runs.
RESTART_PATCHES = $(sort $(wildcard design/sg13g2/restart/*.patch))

restart_study: benches
	$(PYTHON) -m ormer_bridge.studies.restart_directions --design $(DESIGN_DRIVER) \
	  --out build/restart_directions --doc doc --jobs $(SWEEP_JOBS) \
	  $(addprefix --patch ,$(RESTART_PATCHES))

# The K and helper study (not run in CI): about 400 ngspice runs, STUDY_JOBS at a time, into
# build/study, with its tables and plot in doc/. The supply sweep then runs at the sizes of
# the design file, which hold the study's chosen point.
STUDY_JOBS ?= 4

study: benches
	rm -rf build/study
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) -m ormer_bridge.studies.k_study \
	  --design $(DESIGN_DRIVER) --out build/study --doc doc --jobs $(STUDY_JOBS)
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) -m ormer_bridge.studies.supply_sweep \
	  --design $(DESIGN_DRIVER) --out build --doc doc --jobs $(STUDY_JOBS)

signoff: extract benches
	set -e; for config in $(CONFIGS); do signoff run signoff/$$config.toml; done

test: rings extract_load
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
