# tomxp: 256-bit near-threshold 9T SRAM macro on IHP SG13G2.
# make typ | corners | mc | layout | pex | crossings | energy-map | setuphold | model | bist | bistpaths | curves | datasheet | unit | test | netlists | check-generated
# Every simulation goes through signoff (it supplies the kit's models, corners and seeds).

CONFIG   := signoff/tomxp.toml
CORNERS  := tt,ss_cold,ff_hot,sf_cold,fs_hot
MACRO    := func read sbl energy power leak
MISMATCH := snm wm readmc writemc
PYTHON   ?= python3
OUT      := build/signoff/make
comma    := ,
GENERATED := cells/tomxp_array.sp cells/tomxp_wireload.sp $(addprefix benches/,$(addsuffix .sp,$(MACRO))) benches/model.sp benches/writemc.sp benches/ic/*.ic

.PHONY: all typ corners mc unit test netlists check-generated tools layout layout-png pex crossings energy-map setuphold model bist bistpaths curves curves-png datasheet

all: typ

tools:
	@command -v signoff >/dev/null || { echo "error: signoff is not on PATH (the project's sign-off tool)"; exit 1; }
	@command -v ngspice >/dev/null || { echo "error: ngspice is not on PATH"; exit 1; }
	@command -v $(PYTHON) >/dev/null || { echo "error: $(PYTHON) is not on PATH"; exit 1; }
	@test -n "$$PDK_ROOT" || { echo "error: PDK_ROOT is not set (the IHP SG13G2 kit lives in \$$PDK_ROOT/ihp-sg13g2)"; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models" || { echo "error: the kit ihp-sg13g2 is missing under $$PDK_ROOT"; exit 1; }

# The drawn array (never committed): build/layout/tomxp_array.gds, by the klayout.db script.
layout:
	@$(PYTHON) -c "import klayout.db" 2>/dev/null || { echo "error: the klayout Python module is missing ($(PYTHON) -m pip install klayout)"; exit 1; }
	$(PYTHON) layout/tomxp_array.py

# The committed pictures of the cell and of an array corner (doc/array_cell.png, doc/array_corner.png).
layout-png: layout
	$(PYTHON) layout/tomxp_array.py --png

# The extracted array (capacitance), build/extracted/tomxp_array.spice, after its LVS match, and the
# netlist that the macro benches simulate, build/extracted/tomxp_array_reduced.spice (couplings under
# 0.1 fF split to VSS; tools/reduce_extraction.py says why).
pex: layout
	signoff extract signoff/array.toml tomxp_array
	$(PYTHON) tools/reduce_extraction.py

# Crossings of process, supply and temperature outside the five corners (outside CI).
crossings: tools pex
	$(PYTHON) tools/crossings.py -j 6

# The read-energy map (review finding D10): the energy bench at tt on a copy of the periphery in
# build/energy_map/ with every top-level gate on its own supply branch, printed sorted, the gates'
# sum checked against each block's part (within 1 %). About 5 minutes; outside CI.
energy-map: tools pex
	$(PYTHON) tools/energy_map.py

# The write/read pattern at 0.6 V and 27 C on the extracted array: func and read at tt.
typ: tools pex
	signoff sim $(CONFIG) func read --corner tt --out $(OUT)/typ

# The macro benches over the five corners.
corners: tools pex
	signoff sim $(CONFIG) $(MACRO) --corner $(CORNERS) --out $(OUT)/corners

# The mismatch rows (hold SNM, write margin, half-select SNM, column-slice read margins), fixed seeds.
mc: tools
	signoff sim $(CONFIG) $(MISMATCH) --out $(OUT)/mc

# Regenerate the generated netlists, decks and .ic files.
netlists:
	$(PYTHON) tools/gen_netlists.py
	$(PYTHON) benches/gen_decks.py
	$(PYTHON) benches/gen_writemc.py

# The committed generated files must equal what their generators write now.
check-generated:
	@$(PYTHON) tools/gen_netlists.py && $(PYTHON) benches/gen_decks.py && $(PYTHON) benches/gen_writemc.py
	@git diff --exit-code --stat -- $(GENERATED) || { echo "error: generated files differ from their generators' output"; exit 1; }
	@echo "generated files: up to date"

# Known-answer tests of the measurement code (tests/unit; no simulator, under a minute).
unit:
	$(PYTHON) -m unittest discover -s tests/unit -t .

# The README's test command: the unit tests, then the whole sign-off of the macro and of the drawn
# array, then the list of what is not met or not built yet and the sign-off's bench-minutes. The
# array's sign-off (a few minutes of DRC, LVS and extraction) runs beside the macro's, its output kept
# in build/signoff/array.log and printed after; either failing fails the target.
test: unit tools check-generated pex
	@mkdir -p build/signoff
	@signoff run signoff/array.toml > build/signoff/array.log 2>&1 & apid=$$!; \
	signoff run $(CONFIG); mrc=$$?; \
	wait $$apid; arc=$$?; \
	echo "---- signoff run signoff/array.toml ----"; cat build/signoff/array.log; \
	test $$mrc -eq 0 && test $$arc -eq 0
	@echo "---- signoff/pending: not met or not built yet ----"
	@cat signoff/pending
	@echo "---- bench-minutes of this sign-off (tools/bench_minutes.py) ----"
	@$(PYTHON) tools/bench_minutes.py --ratio build/signoff/tomxp/spec

# The setup and hold search (benches/setuphold.py, five corners at -j 2: 80 minutes on a busy machine), into
# build/signoff/make/setuphold; rerun only when the control, the blocks it drives or the search change
# (the stamp records a run that left a result at every corner).
SETUPHOLD := $(OUT)/setuphold
SETUPHOLD_DEPS := cells/tomxp_ctrl.sp cells/tomxp_rowdec.sp cells/tomxp_coldec.sp cells/tomxp_wdrv.sp \
                  benches/setuphold.py benches/setuphold.sp
setuphold: $(SETUPHOLD)/.stamp
$(SETUPHOLD)/.stamp: $(SETUPHOLD_DEPS) | tools
	-signoff sim $(CONFIG) setuphold --corner $(CORNERS) -j 2 --out $(SETUPHOLD)
	@for c in $(subst $(comma), ,$(CORNERS)); do \
	  test -f $(SETUPHOLD)/spec/setuphold/$$c/setuphold.json || { echo "error: the setup and hold search left no result at $$c"; exit 1; }; \
	done
	touch $@

# The model's table (model/tomxp_corners.svh, generated): the model bench (column slice, short macro
# read, the model in Icarus) and the control bench at the five corners, with the setup and hold
# search's figures (make setuphold). CI runs the model and control benches and fails when the committed
# table differs from what they give (rows model_table and ctrl_table).
model: tools pex setuphold
	@command -v iverilog >/dev/null || { echo "error: iverilog (Icarus Verilog) is not on PATH"; exit 1; }
	@# signoff exits 1 when a row misses, as model_table and ctrl_table do once the circuit has moved
	@# from the committed table; the table is then written anew. A run that failed left no figures,
	@# and the collection fails on it.
	-signoff sim $(CONFIG) model ctrl --corner $(CORNERS) -j 2 --out $(OUT)/model
	$(PYTHON) benches/model.py --collect $(OUT)/model $(SETUPHOLD)

# The March C- controller: its Icarus benches on the model at the five model corners, the stock
# OpenROAD flow (build/flow, two threads, about three minutes; it fails when the routed design's
# timing paths differ from flow/bistpath_paths.txt), then its worst paths simulated from the kit's
# transistor netlists at 0.57 V (ss_cold, setup) and 0.66 V (ff_hot, hold), about two minutes each.
bist: tools
	@command -v iverilog >/dev/null || { echo "error: iverilog (Icarus Verilog) is not on PATH"; exit 1; }
	@test -f "$$FLOW_HOME/Makefile" || { echo "error: FLOW_HOME does not name OpenROAD-flow-scripts' flow directory"; exit 1; }
	$(PYTHON) tb/run_bist.py --check
	$(PYTHON) flow/run_flow.py --check
	signoff sim $(CONFIG) bistpath --corner ss_cold,ff_hot --out $(OUT)/bistpath

# Rewrites the committed timing paths (flow/bistpath_paths.txt, generated) from a fresh flow run,
# after a change to the controller, its constraints or the flow's configuration.
bistpaths:
	@test -f "$$FLOW_HOME/Makefile" || { echo "error: FLOW_HOME does not name OpenROAD-flow-scripts' flow directory"; exit 1; }
	$(PYTHON) flow/run_flow.py --write-paths

# The datasheet's curves (outside CI): read access and energy against VDD at 0, 27 and 70 C (tt) and one
# far read's waveforms at ss_cold, on the extracted array; writes doc/curves/*.csv (25 signoff runs, 3 at once).
curves: tools pex
	$(PYTHON) tools/curves.py -j 3

# Draws doc/access_vs_vdd.png, doc/read_energy_vs_vdd.png, doc/read_waveform_ss_cold.png from the
# committed CSVs, with no simulation.
curves-png:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) tools/plot_curves.py

# doc/datasheet.md from its text (doc/datasheet.in.md) and the committed model table, after the curves
# are redrawn from their committed CSVs (make curves reruns the sweeps, make model the table).
datasheet: curves-png
	$(PYTHON) tools/datasheet.py
