SIGNOFF ?= signoff
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: sim sim-pwm sim-light plots model model-plots records-model datasheet light-sweep step-transistor layout layout-plot crossings test deps pytest signoff clean

GDS := build/gds/erramp.gds

# one point in each mode, side by side: pwm mode at 80 mA, and light-load mode at 10 mA, both at 3.6 V and 27 C
sim: deps $(GDS)
	@$(MAKE) --no-print-directory -j 2 --output-sync=target sim-pwm sim-light

sim-pwm:
	$(SIGNOFF) sim signoff/dawnbuck.toml buck --corner $(CORNER) --at vdd=3.6 --at temp=27 -j 1

sim-light:
	$(SIGNOFF) sim signoff/dawnbuck.toml light --corner $(CORNER) --samples 0 -j 1

# a missed row must not stop the plots, which need only the runs
plots:
	-$(MAKE) sim
	$(PYTHON) doc/plots.py

# the model bench at each corner, its parameter files and cases kept in build/model
MODEL_CORNERS := tt ss_cold ff_hot

model: $(GDS)
	@mkdir -p build/model
	@set -e; for corner in $(MODEL_CORNERS); do \
		$(SIGNOFF) sim signoff/dawnbuck.toml model --corner $$corner -j 2 | tee build/model/$$corner.log; \
		cp build/signoff/dawnbuck.sim.model/spec/model/$$corner/model.json build/model/$$corner.json; \
		cp build/signoff/dawnbuck.sim.model/spec/model/$$corner/cases.csv build/model/$$corner.cases.csv; \
		cp build/signoff/dawnbuck.sim.model/spec/model/$$corner/loops.npz build/model/$$corner.loops.npz; \
	done

model-plots:
	$(PYTHON) -m model.plots

# averaged-model records from the model bench's parameter files, one a corner, outside CI
MODEL_PARAMETERS ?= $(wildcard build/model/*.json)
RECORDS := doc/records

records-model:
	@test -n "$(strip $(MODEL_PARAMETERS))" || \
		{ echo "records-model: give MODEL_PARAMETERS=\"FILE ...\", the model parameter file of each corner"; exit 2; }
	@set -e; for file in $(MODEL_PARAMETERS); do \
		echo "== $$file"; \
		OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) -m model.records $$file --out $(RECORDS); \
	done

# datasheet tables from the values of a full CI run (build/signoff/dawnbuck/spec/values.csv), outside CI
VALUES ?=
RUN ?=

datasheet:
	@test -n "$(strip $(VALUES))" || \
		{ echo "datasheet: give VALUES=path/to/values.csv, the spec/values.csv of a full CI run of signoff/dawnbuck.toml"; exit 2; }
	@test -n "$(strip $(RUN))" || \
		{ echo "datasheet: give RUN=\"CI run of commit ...\", the run that wrote VALUES"; exit 2; }
	$(PYTHON) doc/datasheet_tables.py "$(VALUES)" --run "$(RUN)" --out doc

# layout always redraws, so that a patched script reaches the cell; the targets that only read the cell build it once;
# both draw into a file of their own and rename it over the cell, so that a run reading the cell beside it (make sim
# beside make test in CI) never opens a half-written file
DRAW_GDS = $(KLAYOUT_PYTHON) layout/erramp.py build/gds/erramp.$$$$.gds && mv -f build/gds/erramp.$$$$.gds $(GDS)

$(GDS): layout/erramp.py
	$(DRAW_GDS)

layout:
	$(DRAW_GDS)

layout-plot: $(GDS)
	$(KLAYOUT_PYTHON) layout/plot.py $(GDS) doc/erramp_layout.png

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

pytest: deps
	$(PYTHON) -m pytest -q tests

# the configurations run side by side at one priority, the short ones on two cores each; at a lower priority beside the
# converter's runs, the loop configuration's model runs did not end within signoff's 30 minutes; each log is printed
# once all have ended
CONVERTER_CONFIG := signoff/dawnbuck.toml
SHORT_JOBS ?= 2

signoff: layout
	@mkdir -p build/logs
	@pids=""; for config in $(CONFIGS); do \
		jobs="-j $(SHORT_JOBS)"; [ $$config = $(CONVERTER_CONFIG) ] && jobs=""; \
		$(SIGNOFF) run $$config $$jobs > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do echo "== $$config"; cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

test: pytest signoff

# corner crossings, outside CI
CROSSINGS := corners/crossings.toml
CROSSING_CORNERS := ss_cold_4v2 ff_hot_3v0 ff_cold_4v2 ss_cold_rc_low ff_hot_rc_high
# each corner's own supply and temperature, so that no row's at moves a bench off its crossing
AT_ss_cold_4v2 := --at vdd=4.2 --at temp=-20
AT_ff_hot_3v0 := --at vdd=3.0 --at temp=85
AT_ff_cold_4v2 := --at vdd=4.2 --at temp=-20
AT_ss_cold_rc_low := --at vdd=3.0 --at temp=-20
AT_ff_hot_rc_high := --at vdd=4.2 --at temp=85
BLOCK_BENCHES := bias_dc ramp_tr pwmcomp_delay zcd_trip control_seq driver_deadtime powerstage_ron ea_loop supervisor_dc softstart_tr
LIGHT_JOBS ?= 3
# the model sweeps the supply itself, so it runs at every pairing of transistors, temperature and passives
MODEL_CROSSINGS := tt_cold tt_hot ss_cold_rc_low ss_hot_rc_low ss_hot_rc_high ff_cold_4v2 ff_cold_rc_high ff_hot_rc_high
MODEL_JOBS ?= 4

crossings: $(GDS)
	@mkdir -p build/crossings
	@status=0; $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(BLOCK_BENCHES), \
		echo "== $(bench) $(corner)"; \
		$(SIGNOFF) sim $(CROSSINGS) $(bench) --corner $(corner) $(AT_$(corner)) -j 1 \
			> build/crossings/$(bench).$(corner).log 2>&1 || status=1; \
		cat build/crossings/$(bench).$(corner).log;)) \
	exit $$status
	@echo "$(MODEL_CROSSINGS)" | tr ' ' '\n' | xargs -P $(MODEL_JOBS) -I{} sh -c \
		'$(SIGNOFF) sim $(CROSSINGS) model --corner {} -j 1 --out build/crossings/model.{} > build/crossings/model.{}.log 2>&1'; \
	status=$$?; for corner in $(MODEL_CROSSINGS); do echo "== model $$corner"; cat build/crossings/model.$$corner.log; done; \
	exit $$status
	@echo "== light ff_cold_4v2, 10 samples"
	@log=build/crossings/light.ff_cold_4v2.log; \
	$(SIGNOFF) sim $(CROSSINGS) light --corner ff_cold_4v2 --samples 10 $(AT_ff_cold_4v2) --at iload=0.01 --at dvout=0 -j $(LIGHT_JOBS) > $$log 2>&1; \
	status=$$?; cat $$log; exit $$status

# records on transistors, outside CI; the tables and plots under doc/records/ are committed, the runs stay in build/records
RECORD_CONFIG := records/records.toml
RECORD_JOBS ?= 3
SWEEP_LOADS := 0.0001,0.0002,0.0005,0.001,0.002,0.005,0.01,0.015
SWEEP := $(SIGNOFF) sim $(RECORD_CONFIG) sweep --corner tt --at vdd=3.6 --at iload=$(SWEEP_LOADS) -j $(RECORD_JOBS)
STEP := $(SIGNOFF) sim $(RECORD_CONFIG) step --corner tt --at vdd=3.6 -j 1

# a failed point must still reach the table, so the table is written whatever the runs' status
light-sweep: $(GDS)
	@mkdir -p build/records
	-$(SWEEP) --at light=1 --out build/records/sweep_light
	-$(SWEEP) --at light=0 --out build/records/sweep_pwm
	$(PYTHON) -m records.sweep --loads $(SWEEP_LOADS) \
		--mode light build/records/sweep_light "$(SWEEP) --at light=1" \
		--mode pwm build/records/sweep_pwm "$(SWEEP) --at light=0"

step-transistor: $(GDS)
	@mkdir -p build/records
	-$(STEP) --out build/records/step
	$(PYTHON) -m records.step --runs build/records/step --command "$(STEP)"

clean:
	rm -rf build spec
