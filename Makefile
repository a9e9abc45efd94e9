export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists rtl layout kit-rules driver test clean long-window mismatch-driver crossings logic-bench logic-bench-pair flow touchstone model-sweeps model-window model-plots fault-model return-inductance ground-drop ft cap-sensitivity speed-ratio speed-ratio-summary profile op-alternatives pair-corners pair-slope

all: netlists rtl layout

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem -N $*.spice $*.sch >/dev/null
	@test -s $@

rtl: build/rtl/trim_sar.vvp build/rtl/trim_pair.vvp

build/rtl/trim_sar.vvp: rtl/trim_sar.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/rtl/trim_pair.vvp: rtl/trim_pair.sv rtl/trim_sar.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

LOGIC := benches/logic

build/logic/trim_sar_tb.vvp: $(LOGIC)/trim_sar_tb.sv $(LOGIC)/trim_analog.sv rtl/trim_sar.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/logic/trim_sar_reset_tb.vvp: $(LOGIC)/trim_sar_reset_tb.sv rtl/trim_sar.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/logic/trim_pair_tb.vvp: $(LOGIC)/trim_pair_tb.sv $(LOGIC)/trim_analog.sv rtl/trim_pair.sv rtl/trim_sar.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/logic/trim_pair_reset_tb.vvp: $(LOGIC)/trim_pair_reset_tb.sv rtl/trim_pair.sv rtl/trim_sar.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# a bench that stops before its figure line fails, as does any vvp error
logic-bench: build/logic/trim_sar_tb.vvp build/logic/trim_sar_reset_tb.vvp
	vvp -n build/logic/trim_sar_tb.vvp >build/logic/trim_sar_tb.log; status=$$?; cat build/logic/trim_sar_tb.log; test $$status -eq 0
	grep -q '^failures = [0-9][0-9]*$$' build/logic/trim_sar_tb.log
	vvp -n build/logic/trim_sar_reset_tb.vvp >build/logic/trim_sar_reset_tb.log; status=$$?; cat build/logic/trim_sar_reset_tb.log; test $$status -eq 0
	grep -q '^unknown_outputs = [0-9][0-9]*$$' build/logic/trim_sar_reset_tb.log

logic-bench-pair: build/logic/trim_pair_tb.vvp build/logic/trim_pair_reset_tb.vvp
	vvp -n build/logic/trim_pair_tb.vvp >build/logic/trim_pair_tb.log; status=$$?; cat build/logic/trim_pair_tb.log; test $$status -eq 0
	grep -q '^failures = [0-9][0-9]*$$' build/logic/trim_pair_tb.log
	grep -q '^checks = [0-9][0-9]*$$' build/logic/trim_pair_tb.log
	vvp -n build/logic/trim_pair_reset_tb.vvp >build/logic/trim_pair_reset_tb.log; status=$$?; cat build/logic/trim_pair_reset_tb.log; test $$status -eq 0
	grep -q '^unknown_outputs = [0-9][0-9]*$$' build/logic/trim_pair_reset_tb.log

# OpenROAD flow on both logic tops, one after the other, each in its own folder under build/flow
flow:
	$(PYTHON) flow/flow.py --top trim_sar
	$(PYTHON) flow/flow.py --top trim_pair

KIT_KLAYOUT := $(PDK_ROOT)/$(PDK)/libs.tech/klayout
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

# the emitter centroids are read back from the written GDS on every call
layout: build/layout/hbt_core.gds
	$(PYTHON) -m motlane.centroid $<

build/layout/kit_cells.gds: layout/kit_cells.py
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r layout/kit_cells.py -rd out=$(@D)

build/layout/hbt_core.gds build/layout/hbt_cell.gds &: layout/hbt_core.tcl build/layout/kit_cells.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/hbt_core.tcl </dev/null >build/layout/magic.log 2>&1 || (tail -20 build/layout/magic.log; exit 1)
	@test -s build/layout/hbt_core.gds && test -s build/layout/hbt_cell.gds

kit-rules: build/layout/hbt_core.gds
	$(PYTHON) -m motlane.kit_rules $<

build/.deps:
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy scikit-rf pytest matplotlib
	@touch $@

driver: build/.deps all
	signoff sim signoff/motlane.toml driver --corner tt

# pytest runs on one core beside hbt_core's sign-off on the other seven, then motlane's sign-off takes all eight
FIRST_CONFIG := signoff/hbt_core.toml

test: build/.deps all kit-rules
	@echo "== pytest, beside signoff run $(FIRST_CONFIG)"
	@$(PYTHON) -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	  echo "== signoff run $(FIRST_CONFIG)"; signoff run $(FIRST_CONFIG) -j 7; first=$$?; \
	  wait $$tests; status=$$?; echo "== pytest"; cat build/pytest.log; \
	  test $$status -eq 0 || { echo "pytest failed"; exit 1; }; \
	  test $$first -eq 0 || { echo "signoff run $(FIRST_CONFIG) failed"; exit 1; }
	@for config in $(filter-out $(FIRST_CONFIG),$(CONFIGS)); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

# records outside CI, failures too; JOBS bounds the cores of each run
JOBS ?= 2
CROSSINGS := slow_cold_high_bias,fast_hot_low_supply,typical_hot,slow_devices_fast_passives,fast_devices_slow_passives

long-window: build/.deps all
	@mkdir -p runs
	{ echo "Made by make long-window at commit $$(git rev-parse --short HEAD): signoff sim signoff/records/long_window.toml compression_long --corner fast_cold --at long=1 --at longstop=300e-9"; \
	  signoff sim signoff/records/long_window.toml compression_long --corner fast_cold --at long=1 --at longstop=300e-9 -j 1 --out build/records/long 2>&1 \
	  | grep -E '^(compression_long|row)' ; \
	  grep -h '^long\|vce_peak_3db_v' build/records/long/spec/compression_long/*/run.log ; } > runs/long_window_fast_cold.txt

mismatch-driver: build/.deps all
	@mkdir -p runs
	{ echo "Made by make mismatch-driver at commit $$(git rev-parse --short HEAD): signoff sim signoff/records/mismatch_driver.toml driver --corner tt,fast_hot --samples 4"; \
	  signoff sim signoff/records/mismatch_driver.toml driver --corner tt,fast_hot --samples 4 -j $(JOBS) \
	  --out build/records/mismatch 2>&1 | grep -E '^(driver|row)' ; } > runs/mismatch_driver.txt

crossings: build/.deps all
	@mkdir -p runs
	{ echo "Made by make crossings at commit $$(git rev-parse --short HEAD): signoff sim signoff/records/crossings.toml BENCH --corner CROSSINGS, one bench at a time"; \
	  for bench in sparam loops power startup; do \
	    signoff sim signoff/records/crossings.toml $$bench --corner $(CROSSINGS) -j $(JOBS) --out build/records/crossings 2>&1 \
	    | grep -E "^($$bench|row)" ; done; \
	  for bench in dac trim; do \
	    signoff sim signoff/records/crossings.toml $$bench --corner $(CROSSINGS) --samples 2 -j $(JOBS) --out build/records/crossings 2>&1 \
	    | grep -E "^($$bench|row)" ; done; } > runs/crossings.txt

# the pair bench at all five corners, then two tones into both channels at once, failures too
PAIR_CORNERS := tt,slow_cold,slow_hot,fast_cold,fast_hot

pair-corners: build/.deps all
	@mkdir -p runs
	{ echo "Made by make pair-corners at commit $$(git rev-parse --short HEAD): signoff sim signoff/records/pair_corners.toml pair_tones --corner $(PAIR_CORNERS) -j $(JOBS)"; \
	  signoff sim signoff/records/pair_corners.toml pair_tones --corner $(PAIR_CORNERS) -j $(JOBS) \
	    --out build/records/pair_corners 2>&1 | grep -E '^(pair_tones|row)|failed|error' ; } > runs/pair_corners.txt; \
	  cat runs/pair_corners.txt

# the sparam bench at tt, slow_hot and fast_cold without the core's shared return inductance, with
# the value that the RF path places and with twice that
RETURN_CORNERS := tt,slow_hot,fast_cold
LRETURN := $(shell sed -n 's/^\.param lreturn=\([0-9.]*\)p$$/\1/p' spice/rf_path.spice)

return-inductance: build/.deps all
	@test -n "$(LRETURN)" || { echo "no .param lreturn in spice/rf_path.spice"; exit 1; }
	@mkdir -p runs
	{ echo "Made by make return-inductance at commit $$(git rev-parse --short HEAD): signoff sim signoff/motlane.toml sparam --corner $(RETURN_CORNERS) --at lreturn=VALUE, for none (1e-18 H), $(LRETURN) pH and twice that"; \
	  for value in 1e-18 $(LRETURN)e-12 $$(python3 -c "print(2 * $(LRETURN))")e-12; do \
	    signoff sim signoff/motlane.toml sparam --corner $(RETURN_CORNERS) --at lreturn=$$value -j $(JOBS) \
	    --out build/records/lreturn 2>&1 | grep -E '^sparam' ; done; } > runs/return_inductance.txt

# the dc ground difference between array and replica on the drawn Metal5, TopMetal1 and TopMetal2
ground-drop: build/.deps all
	@mkdir -p runs
	{ echo "Made by make ground-drop at commit $$(git rev-parse --short HEAD): python3 -m motlane.ground_drop build/layout/hbt_core.gds"; \
	  OMP_NUM_THREADS=1 $(PYTHON) -m motlane.ground_drop build/layout/hbt_core.gds 2>&1 ; } > runs/ground_drop.txt

# fT of one npn13G2 with Nx = 8 against collector current, kit models at tt
ft:
	@mkdir -p runs build/records/ft
	{ echo "Made by make ft at commit $$(git rev-parse --short HEAD): ngspice -b benches/ft_npn13g2.sp"; \
	  cd build/records/ft && ngspice -b $(CURDIR)/benches/ft_npn13g2.sp >ft.log 2>&1; status=$$?; \
	  grep -E '^[a-z_]+ = |[Ee]rror' ft.log; test $$status -eq 0 && ! grep -q '[Ee]rror' ft.log ; } > runs/ft_npn13g2.txt

# the sparam bench at slow_hot on the schematic core, with a capacitor added from col and from base
# to the core's ground, in a copy of the tree whose RF path carries them
CAP_STEP := 0.5e-12

cap-sensitivity: build/.deps all
	rm -rf build/records/cap_copy && mkdir -p build/records/cap_copy runs
	git archive HEAD | tar -x -C build/records/cap_copy
	cd build/records/cap_copy && sed -i -e 's/^\.param lreturn=.*/&\n.param cadd_col=1e-18\n.param cadd_base=1e-18/' \
	  -e 's/^\.ends rf_path$$/cadd_col col vee {cadd_col}\ncadd_base base vee {cadd_base}\n&/' spice/rf_path.spice \
	  && test $$(grep -c '^cadd_\|^\.param cadd_' spice/rf_path.spice) -eq 4 && $(MAKE) -s all >/dev/null
	{ echo "Made by make cap-sensitivity at commit $$(git rev-parse --short HEAD): signoff sim signoff/motlane.toml sparam --corner slow_hot --schematic --at cadd_col=VALUE (or cadd_base), on a copy of the tree whose RF path adds cadd_col from col and cadd_base from base to vee, none (1e-18 F) or $(CAP_STEP) F"; \
	  cd build/records/cap_copy && for at in cadd_col=1e-18,$(CAP_STEP) cadd_base=$(CAP_STEP); do \
	    signoff sim signoff/motlane.toml sparam --corner slow_hot --schematic --at $$at -j 1 \
	    --out $(CURDIR)/build/records/cap 2>&1 | grep -E '^sparam' ; done; } > runs/cap_sensitivity.txt
	awk -F'gain_db=' '/^sparam/ { split($$1, words, " "); split($$2, gain, ","); name = words[3]; sub(/:$$/, "", name); \
	  if (name == "cadd_col=1e-18") base = gain[1]; else { found[name] = gain[1]; count++ } } \
	  END { if (base == "" || count != 2) { print "gain_db missing from a run"; exit 1 } \
	  for (name in found) { split(name, part, "="); printf "%s_db_per_pf = %.3f\n", part[1], (base - found[name]) / ($(CAP_STEP) * 1e12) } }' \
	  runs/cap_sensitivity.txt > build/records/cap_sensitivity.tail; status=$$?; cat build/records/cap_sensitivity.tail >> runs/cap_sensitivity.txt; \
	  cat build/records/cap_sensitivity.tail; test $$status -eq 0

# gain and phase of channel A at 5.0 GHz against its core current, both channels at codes 12 to 16,
# on the pair without mismatch at every corner. A failed signoff run still leaves its record.
PAIR_SLOPE_CORNERS := tt,slow_cold,slow_hot,fast_cold,fast_hot

pair-slope: build/.deps all
	@mkdir -p runs build/records
	{ echo "Made by make pair-slope at commit $$(git rev-parse --short HEAD): signoff sim signoff/records/pair_slope.toml slope --corner $(PAIR_SLOPE_CORNERS), then python3 -m motlane.pair_slope build/records/pair_slope --corners $(PAIR_SLOPE_CORNERS) on its run logs"; \
	  signoff sim signoff/records/pair_slope.toml slope --corner $(PAIR_SLOPE_CORNERS) -j $(JOBS) \
	  --out build/records/pair_slope >build/records/pair_slope.sim 2>&1; sim=$$?; \
	  grep -E '^(slope|row)' build/records/pair_slope.sim; test $$sim -eq 0 || echo "signoff sim exited with $$sim"; \
	  echo; $(PYTHON) -m motlane.pair_slope build/records/pair_slope --corners $(PAIR_SLOPE_CORNERS) 2>&1; fit=$$?; \
	  test $$sim -eq 0 && test $$fit -eq 0 ; } > build/records/pair_slope.txt; \
	  status=$$?; cp build/records/pair_slope.txt runs/pair_slope.txt; cat runs/pair_slope.txt; test $$status -eq 0

# CPU of the four heaviest benches at tt without mismatch, for a commit before the benches were made
# faster and for this tree, one bench after the other on one core, and the ratio of the sums
SPEED_BASE ?= 87cf0be
SPEED_BENCHES := trim compression driver dac

speed-ratio: build/.deps all
	rm -rf build/records/speed && mkdir -p build/records/speed/base runs
	git archive $(SPEED_BASE) | tar -x -C build/records/speed/base
	$(MAKE) -s -C build/records/speed/base all >/dev/null
	{ echo "Made by make speed-ratio at commit $$(git rev-parse --short HEAD): signoff sim signoff/motlane.toml BENCH --corner tt --samples 0 -j 1 for $(SPEED_BENCHES), in a tree of commit $(SPEED_BASE) and in this one, one after the other, user and system CPU of each"; \
	  for bench in $(SPEED_BENCHES); do for tree in base this; do \
	    folder=$$( [ $$tree = base ] && echo build/records/speed/base || echo . ); \
	    ( cd $$folder && /usr/bin/time -f "cpu_s %U %S" -o $(CURDIR)/build/records/speed/$$tree.$$bench.time \
	      signoff sim signoff/motlane.toml $$bench --corner tt --samples 0 -j 1 --out $(CURDIR)/build/records/speed/$$tree.$$bench \
	      > $(CURDIR)/build/records/speed/$$tree.$$bench.log 2>&1 ) || { echo "$$tree $$bench failed"; exit 1; }; \
	    grep -E "^$$bench tt:" build/records/speed/$$tree.$$bench.log | sed "s/^/$$tree /"; \
	    awk -v tree=$$tree -v bench=$$bench '/^cpu_s/ { printf "%s %s cpu_s = %.1f\n", tree, bench, $$2 + $$3 }' build/records/speed/$$tree.$$bench.time; \
	  done; done; } > build/records/speed/record.txt
	$(MAKE) -s speed-ratio-summary

# the sums and their ratio, from the record of the runs
speed-ratio-summary:
	awk '/ cpu_s = / { sum[$$1] += $$5 } END { if (!sum["base"] || !sum["this"]) exit 1; \
	  printf "base cpu_s = %.1f\nthis cpu_s = %.1f\nratio = %.3f\n", sum["base"], sum["this"], sum["this"] / sum["base"] }' \
	  build/records/speed/record.txt > build/records/speed/sums.txt
	cat build/records/speed/record.txt build/records/speed/sums.txt > runs/speed_ratio.txt
	cat runs/speed_ratio.txt

# one operating point of the driver by each way that ngspice offers, and the dac bench's code sweep
# with whole, half and quarter steps, at every corner
op-alternatives: build/.deps all
	@mkdir -p runs build/records
	{ echo "Made by make op-alternatives at commit $$(git rev-parse --short HEAD): python3 -m motlane.op_alternatives build/records/op_alternatives"; \
	  $(PYTHON) -m motlane.op_alternatives build/records/op_alternatives 2>&1 ; } > build/records/op_alternatives.txt; \
	  status=$$?; cp build/records/op_alternatives.txt runs/op_alternatives.txt; cat runs/op_alternatives.txt; test $$status -eq 0

# ngspice's statistics of every transistor-level bench at tt without mismatch, in a tree of the
# commit before the benches were made faster and in one of HEAD, each patched to print them
PROFILE_BENCHES := power sparam loops startup dac trim compression driver model
PROFILE_JOBS ?= 2

PROFILE_TREES ?= base this

profile: build/.deps
	mkdir -p build/records/profile runs
	for tree in $(PROFILE_TREES); do \
	  rm -rf build/records/profile/$$tree build/records/profile/$$tree.runs build/records/profile/$$tree.ccb; \
	  mkdir -p build/records/profile/$$tree; \
	  commit=$$( [ $$tree = base ] && echo $(SPEED_BASE) || git rev-parse --short HEAD ); \
	  git archive $$commit | tar -x -C build/records/profile/$$tree || exit 1; \
	  $(MAKE) -s -C build/records/profile/$$tree all >/dev/null || exit 1; \
	  { echo "Made by make profile at commit $$(git rev-parse --short HEAD): python3 -m motlane.profile on a tree of commit $$commit, benches $(PROFILE_BENCHES) of signoff/motlane.toml and ccb of signoff/hbt_core.toml, $(PROFILE_JOBS) at once"; \
	    $(PYTHON) -m motlane.profile build/records/profile/$$tree build/records/profile/$$tree.runs $(PROFILE_BENCHES) --jobs $(PROFILE_JOBS) && \
	    $(PYTHON) -m motlane.profile build/records/profile/$$tree build/records/profile/$$tree.ccb ccb --config signoff/hbt_core.toml \
	      > build/records/profile/$$tree.ccb.txt && grep '^ccb' build/records/profile/$$tree.ccb.txt ; } \
	    > build/records/profile/$$tree.txt || { cat build/records/profile/$$tree.txt; exit 1; }; \
	  target=$$( [ $$tree = base ] && echo runs/profile_$(SPEED_BASE).txt || echo runs/profile_head.txt ); \
	  cp build/records/profile/$$tree.txt $$target; cat $$target; \
	done

# s2p of the driver at every corner, with the extracted hbt_core. A missed row still leaves
# whole tables, so the target fails only when a corner's table is missing or garbled.
TOUCHSTONE_CORNERS := tt,slow_cold,slow_hot,fast_cold,fast_hot

touchstone: build/.deps all
	signoff sim signoff/motlane.toml sparam --corner $(TOUCHSTONE_CORNERS) -j $(JOBS) --out build/records/touchstone; \
	  status=$$?; test $$status -eq 0 || echo "signoff sim exited with $$status"
	$(PYTHON) -m motlane.touchstone build/records/touchstone build/touchstone $(TOUCHSTONE_CORNERS)

# two-tone sweeps of the behavioural model, each on the parameters of the model bench at its corner;
# make -j2 model-sweeps runs two corners at once
MODEL_CORNERS := tt slow_cold slow_hot fast_cold fast_hot

model-sweeps: $(MODEL_CORNERS:%=model-sweep-%)

model-sweep-%: build/.deps all
	@mkdir -p runs
	{ echo "Made by make model-sweep-$* at commit $$(git rev-parse --short HEAD): signoff sim signoff/motlane.toml model --corner $* -j 1, then python3 -m motlane.model sweep on its parameters"; \
	  signoff sim signoff/motlane.toml model --corner $* -j 1 --out build/records/model_$* 2>&1 | grep -E '^(model|row)' ; \
	  echo; $(PYTHON) -m motlane.model sweep build/records/model_$*/spec/model/$*/model_parameters.json \
	  build/records/model_$*/spec/model/$*/transistor_points.json 2>&1 ; } > runs/model_sweep_$*.txt

# the one 20 ns window of the model bench's two-tone run against a second one after it
model-window: build/.deps all
	@mkdir -p runs
	{ echo "Made by make model-window at commit $$(git rev-parse --short HEAD): signoff sim signoff/motlane.toml model --corner tt --at windows=2"; \
	  signoff sim signoff/motlane.toml model --corner tt --at windows=2 -j 1 --out build/records/model_window 2>&1 \
	  | grep -E '^(model|row)' ; } > runs/model_window_tt.txt

# the circuit fault that moves the model: the model bench at tt on the committed tree and
# on a copy with the patch applied
MODEL_FAULT := tests/faults/feedback_resistor_length.patch

fault-model: build/.deps all
	rm -rf build/records/fault_copy && mkdir -p build/records/fault_copy runs
	git archive HEAD | tar -x -C build/records/fault_copy
# patch, not git apply, because git apply inside this repository's build folder skips the paths silently
	cd build/records/fault_copy && patch -p1 --quiet --forward <$(CURDIR)/$(MODEL_FAULT) && ! diff -q spice/rf_path.spice $(CURDIR)/spice/rf_path.spice >/dev/null && $(MAKE) -s all >/dev/null
	{ echo "Made by make fault-model at commit $$(git rev-parse --short HEAD): signoff sim signoff/motlane.toml model --corner tt -j 1, on the tree and on a copy with $(MODEL_FAULT) applied"; \
	  echo "without the fault:"; \
	  signoff sim signoff/motlane.toml model --corner tt -j 1 --out build/records/fault_model_clean 2>&1 | grep -E '^(model|row)' ; \
	  echo "with the fault:"; \
	  cd build/records/fault_copy && signoff sim signoff/motlane.toml model --corner tt -j 1 --out $(CURDIR)/build/records/fault_model 2>&1 | grep -E '^(model|row)' ; } > runs/fault_feedback_model.txt

model-plots: build/.deps
	$(PYTHON) -m motlane.plots model runs doc/plots

clean:
	rm -rf build
