# Azorx receiver lane
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIG ?= signoff/azorx.toml
CORNER ?= typ
BENCH ?= lane
DEPS := build/.deps

.PHONY: all lane test pytest signoff sim pending plots clean deps dac offset

all: lane

# python packages the benches and tests import
deps: $(DEPS)
$(DEPS): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# the transistor lane at the typical corner
lane: $(DEPS)
	$(SIGNOFF) sim $(CONFIG) lane --corner typ

# dark trim and offset over the mismatch run
offset: $(DEPS)
	$(SIGNOFF) sim $(CONFIG) offset --corner typ --samples 20

# one bench at one corner, while designing
sim: $(DEPS)
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

pytest: $(DEPS)
	$(PYTHON) -m pytest -q tests

pending:
	@echo "== signoff/pending: figures not met and parts not built"
	@cat signoff/pending

signoff: $(DEPS)
	@set -e; for c in $(CONFIGS); do \
	  case $$c in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$c; \
	done

test: pytest pending signoff

# the eye comes from the last `make lane` run
LANE_RUN := build/signoff/azorx.sim.lane/spec/lane/typ
plots: $(DEPS)
	@test -f $(LANE_RUN)/lane/lane_wave.txt || { echo "no lane waveform: run make lane first" >&2; exit 1; }
	$(PYTHON) scripts/plot_channel.py
	first=$$(awk '/^(start|front)_delay_ps = /{s += $$3} END {print s * 1e-12}' $(LANE_RUN)/command.log); \
	$(PYTHON) scripts/plot_eye.py $(LANE_RUN)/lane/lane_wave.txt --vectors s_lat --run "lane bench, typ, schematic" \
	  --first-bit $$first --start $$first

# the DC-restore DAC's unit array and decoders
dac:
	$(PYTHON) scripts/gen_dcr_dac.py

clean:
	rm -rf build
