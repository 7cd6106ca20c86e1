# Azorx receiver lane
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIG ?= signoff/azorx.toml
CORNER ?= typ
BENCH ?= lane
DEPS := build/.deps
GDS := build/gds/tia.gds

.PHONY: all lane test pytest signoff sim pending plots plots-model clean deps dac synth timing reset rtl-unit rtl-smoke logic plots-training offset layout plots-layout net-caps

all: lane

# python packages the benches and tests import
deps: $(DEPS)
$(DEPS): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# the transistor lane at the typical corner
lane: $(DEPS) $(GDS)
	$(SIGNOFF) sim $(CONFIG) lane --corner typ

# dark trim and offset over the mismatch run
offset: $(DEPS) $(GDS)
	$(SIGNOFF) sim $(CONFIG) offset --corner typ --samples 20

# one bench at one corner, while designing
sim: $(DEPS) $(GDS)
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

pytest: $(DEPS)
	$(PYTHON) -m pytest -q tests

pending:
	@echo "== signoff/pending: figures not met and parts not built"
	@cat signoff/pending

signoff: $(DEPS) $(GDS)
	@set -e; for c in $(CONFIGS); do \
	  case $$c in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$c; \
	done

test: pytest timing pending signoff

# the eye comes from the last `make lane` run
LANE_RUN := build/signoff/azorx.sim.lane/spec/lane/typ
plots: $(DEPS)
	@test -f $(LANE_RUN)/lane/lane_wave.txt || { echo "no lane waveform: run make lane first" >&2; exit 1; }
	$(PYTHON) scripts/plot_channel.py
	first=$$(awk '/^(start|front)_delay_ps = /{s += $$3} END {print s * 1e-12}' $(LANE_RUN)/command.log); \
	$(PYTHON) scripts/plot_eye.py $(LANE_RUN)/lane/lane_wave.txt --vectors s_lat --run "lane bench, typ, schematic" \
	  --first-bit $$first --start $$first

# the model's jitter tolerance and bathtub, from a model run's params.json or the typed-in typical case
MODEL_PARAMS ?= tests/cases/lane_typ_model.json
plots-model: $(DEPS)
	$(PYTHON) scripts/plot_jtol.py $(MODEL_PARAMS)
	$(PYTHON) scripts/plot_bathtub.py $(MODEL_PARAMS)

# the DC-restore DAC's unit array and decoders
dac:
	$(PYTHON) scripts/gen_dcr_dac.py

# the TIA's layout from the kit's PCells; every bench with the TIA simulates its extraction
layout: $(GDS)
$(GDS): scripts/layout_tia.py
	PYTHONPYCACHEPREFIX=build/pycache $(PYTHON_EXE) scripts/layout_tia.py

# the TIA's layout picture, from the GDS that make layout writes
plots-layout: $(GDS)
	$(PYTHON_EXE) scripts/plot_layout.py $(GDS) --out doc/img/tia_layout.png

# wiring capacitance on the TIA's loop nets, from the netlist that `signoff extract signoff/tia.toml tia` writes
net-caps: $(GDS)
	$(SIGNOFF) extract signoff/tia.toml tia
	$(PYTHON) scripts/net_caps.py --netlist build/extracted/tia.spice INP x1p n1p OUTP fbp

# the logic: generic synthesis as a lint, the reset test, unit tests and a training smoke test
synth:
	$(PYTHON) scripts/synth_check.py build/synth

# the logic mapped onto the kit's cells and timed at its slow and fast libraries, a first look before the flow
timing:
	$(PYTHON) scripts/timing.py build/timing

reset:
	$(PYTHON) scripts/reset_test.py build/reset

rtl-unit:
	$(PYTHON) -m pytest -q tests/rtl

rtl-smoke:
	mkdir -p build/rtl_smoke
	iverilog -g2012 -s train_tb -o build/rtl_smoke/train_tb.vvp $(addprefix rtl/,$(shell cat rtl/files.f)) tests/rtl/train_tb.sv
	cd build/rtl_smoke && vvp -n train_tb.vvp | tee train_tb.log
	grep -q '^[0-9]* passed, 0 failed$$' build/rtl_smoke/train_tb.log

# the logic bench: every case around the plant, and the reset test
logic: $(DEPS)
	$(SIGNOFF) sim $(CONFIG) logic

# the training trace from the logic bench's 50 uApp case
plots-training: $(DEPS)
	$(PYTHON) scripts/plot_training.py

clean:
	rm -rf build
