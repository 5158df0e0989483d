# nikta pixel

CONFIG := signoff/pixel.toml
CORNERS := tt ss ff
SIGNOFF := signoff
PYTHON ?= python3
TRANSISTOR_BENCHES := threshold latency latency_dim ripple noise power function_typical function \
	photoreceptor_step differencer_step startup startup_threshold leak_rate release_step
CROSSING_BENCHES := threshold latency ripple noise power function photoreceptor_step differencer_step \
	startup startup_threshold comparator_trip leak_rate release_step
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PICTURE_PYTHON ?= $(PYTHON_EXE)

export TMPDIR := /tmp

# the model, budget and datasheet run in the project's own Python environment
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv logic test signoff step corners mismatch ripple noise crossings \
	layout extract picture model scurve flow budget datasheet datasheet-inputs datasheet-sweeps check-corner check-light check-signoff

all: logic

venv: $(VENV)/bin/python

$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check pytest numpy scipy matplotlib

# readout logic for the ngspice benches
logic: build/logic/event_readout_cosim.vvp build/logic/event_readout_cosim_clocked.vvp

build/logic/event_readout_cosim.vvp: logic/event_readout.sv logic/event_readout_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s event_readout_cosim logic/event_readout_cosim.sv logic/event_readout.sv

# the same wrapper with its clock inside Icarus, for the start-up benches
build/logic/event_readout_cosim_clocked.vvp: logic/event_readout.sv logic/event_readout_cosim.sv \
		logic/event_readout_cosim_clocked.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s event_readout_cosim_clocked logic/event_readout_cosim_clocked.sv \
	  logic/event_readout_cosim.sv logic/event_readout.sv

test: logic
	$(PYTHON) -m pytest -q tests

signoff: logic layout
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/pixel_layout.toml

# design-time runs, one bench through the sign-off command
check-corner:
	@test -n "$(CORNER)" || { echo "CORNER is not set: give one of $(CORNERS)" >&2; exit 2; }
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "CORNER=$(CORNER) is not a corner of this design: give one of $(CORNERS)" >&2; exit 2;; esac

step: check-corner logic layout
	@test -n "$(IPH0)" || { echo "IPH0 is not set: give the photocurrent before the step, for example IPH0=1n" >&2; exit 2; }
	@test -n "$(IPH1)" || { echo "IPH1 is not set: give the photocurrent after the step, for example IPH1=2n" >&2; exit 2; }
	@mkdir -p build
	@$(SIGNOFF) sim $(CONFIG) latency --corner $(CORNER) --at iph0=$(IPH0) --at iph1=$(IPH1) --at t_judge=1015u \
	  > build/step.log 2>&1; status=$$?; \
	  on=$$(grep -oE 'on_us=[^ ,]+' build/step.log | head -1 | cut -d= -f2); \
	  off=$$(grep -oE 'off_us=[^ ,]+' build/step.log | head -1 | cut -d= -f2); \
	  if [ -n "$$on" ]; then echo "$(CORNER), $(IPH0) to $(IPH1): ON request $$on us after the step (transistors, extracted pixel)"; fi; \
	  if [ -n "$$off" ]; then echo "$(CORNER), $(IPH0) to $(IPH1): OFF request $$off us after the step (transistors, extracted pixel)"; fi; \
	  if [ -z "$$on$$off" ]; then cat build/step.log >&2; echo "make step: no event time was printed" >&2; exit 1; fi

corners: logic layout
	$(SIGNOFF) sim $(CONFIG) $(TRANSISTOR_BENCHES) --corner tt,ss,ff --samples 0

SEED ?=
mismatch: logic layout
	@test -n "$(SEED)" || { echo "SEED is not set: give a seed for the mismatch draw, for example SEED=7" >&2; exit 2; }
	$(SIGNOFF) sim $(CONFIG) threshold --corner tt,ss,ff --samples 30 --seed $(SEED)

ripple: check-corner layout
	$(SIGNOFF) sim $(CONFIG) ripple --corner $(CORNER)

noise: layout
	$(SIGNOFF) sim $(CONFIG) noise --corner tt,ss,ff

# the crossings of the corners, outside CI: fast and hot at low supply, slow and cold at
# high supply, and each process with the opposite resistor and MIM corner. Every run is
# kept in build/crossings; rows bound to tt alone are printed there too but do not apply.
CROSSINGS := ff_1v62 ss_1v98 passives
crossings: logic layout
	@mkdir -p build/crossings
	-$(SIGNOFF) sim $(CONFIG) $(CROSSING_BENCHES) --corner ff --at vdd=1.62 --samples 0 > build/crossings/ff_1v62.log 2>&1
	-$(SIGNOFF) sim $(CONFIG) $(CROSSING_BENCHES) --corner ss --at vdd=1.98 --samples 0 > build/crossings/ss_1v98.log 2>&1
	-$(SIGNOFF) sim signoff/crossings/pixel_passives.toml $(CROSSING_BENCHES) \
	  --corner ss_passives_low,ff_passives_high --samples 0 > build/crossings/passives.log 2>&1
	@for run in $(CROSSINGS); do echo "== $$run"; grep '^row' build/crossings/$$run.log; done
	@! grep -l 'not measured\|SIGNOFF ERROR' $(addprefix build/crossings/,$(addsuffix .log,$(CROSSINGS)))

# layout
layout: build/layout/pixel.gds

build/layout/pixel.gds: layout/*.tcl
	@mkdir -p $(@D)
	$(MAGIC) layout/pixel.tcl > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log >&2; exit 1; }
	@test -s $@ || { echo "make layout: Magic wrote no GDS, see build/layout/magic.log" >&2; exit 1; }

extract: layout
	$(SIGNOFF) extract signoff/pixel_layout.toml pixel

picture: layout
	$(PICTURE_PYTHON) layout/picture.py build/layout/pixel.gds doc/pixel_layout.png

# behavioural model: block runs, parameters and agreement at one corner, then its S-curve
CORNER ?= tt
MODEL_RUN = build/signoff/pixel.sim.model/spec/model/$(CORNER)
SIGNOFF_MODEL_RUN = build/signoff/pixel/spec/model/$(CORNER)
model: check-corner venv layout
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)
	@echo "parameters: $(MODEL_RUN)/parameters.json (block runs of the schematics)"

# the S-curve takes the parameters of make model, else those of the last whole sign-off
IPH ?=
check-light:
	@test -n "$(IPH)" || { echo "IPH is not set: give the photocurrent, for example IPH=100p" >&2; exit 2; }

scurve: check-corner check-light venv
	@for run in $(MODEL_RUN) $(SIGNOFF_MODEL_RUN); do \
	  if [ -f $$run/parameters.json ]; then \
	    echo "parameters: $$run/parameters.json"; \
	    exec python3 model/scurve.py $$run/parameters.json --current $(IPH) --plot build/model/scurve_$(CORNER)_$(IPH).png; \
	  fi; \
	done; \
	echo "make scurve: no model parameters at $(CORNER), run make model CORNER=$(CORNER) first" >&2; exit 1

# readout logic through the stock OpenROAD flow, in build/flow
flow:
	$(PYTHON) flow/run.py

# untrimmed threshold error budget: block runs and .noise at every corner, set beside the
# threshold sigma of the last whole sign-off; the mismatch run takes over an hour on two cores
BUDGET_SAMPLES := 30
BUDGET_SIGNOFF := build/signoff/pixel
check-signoff:
	@test -f $(BUDGET_SIGNOFF)/spec/values.csv || \
	  { echo "make budget: no $(BUDGET_SIGNOFF)/spec/values.csv, run make signoff first" >&2; exit 1; }

budget: check-signoff venv layout
	$(SIGNOFF) sim budget/budget.toml noise reset_noise --corner tt,ss,ff --samples 0 -j 2 --out build/budget/noise
	$(SIGNOFF) sim $(CONFIG) comparator_trip --corner tt,ss,ff --samples $(BUDGET_SAMPLES) -j 2 --out build/budget/trip
	python3 budget/budget.py --samples $(BUDGET_SAMPLES) --signoff $(BUDGET_SIGNOFF)

# datasheet: sweeps of the extracted pixel and of the model into build/datasheet, then the
# generator, which reads them with the last whole sign-off, the error budget and the model's
# parameters. A sweep reruns when its deck, the cells, the drawn pixel or the model change,
# and the sweeps run one at a time, two ngspice runs at most.
DATASHEET_RUNS := build/datasheet
DATASHEET_SWEEPS := $(addprefix $(DATASHEET_RUNS)/,threshold.json latency.json ripple.json model.json)
DATASHEET_PIXEL := cells/*.sp benches/fixture.sp build/layout/pixel.gds datasheet/sweeps.py datasheet/runs.py
MODEL_PARAMETERS := $(wildcard build/signoff/pixel/spec/model/*/parameters.json \
	build/signoff/pixel.sim.model/spec/model/*/parameters.json)

datasheet-inputs: venv
	python3 datasheet/datasheet.py --inputs

.NOTPARALLEL: datasheet-sweeps
datasheet-sweeps: venv $(DATASHEET_SWEEPS)

$(DATASHEET_RUNS)/threshold.json: benches/threshold.sp $(DATASHEET_PIXEL)
	python3 datasheet/sweeps.py threshold

$(DATASHEET_RUNS)/latency.json: benches/latency.sp $(DATASHEET_PIXEL)
	python3 datasheet/sweeps.py latency

$(DATASHEET_RUNS)/ripple.json: benches/ripple.sp $(DATASHEET_PIXEL)
	python3 datasheet/sweeps.py ripple

$(DATASHEET_RUNS)/model.json: model/*.py datasheet/sweeps.py datasheet/runs.py $(MODEL_PARAMETERS)
	python3 datasheet/sweeps.py model

datasheet: venv datasheet-inputs datasheet-sweeps
	python3 datasheet/datasheet.py
