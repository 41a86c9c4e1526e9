PYTHON  := .venv/bin/python
SIGNOFF := signoff
CONFIG  := signoff/bogrel.toml
CORNER  ?= tt
export TMPDIR ?= /tmp

.PHONY: all venv lane bench logic bursts drift crossed anchor_check fixture sta unit demux signoff test plots clean

all: test

venv: .venv/.done

.venv/.done: requirements.txt pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	.venv/bin/pip install --quiet --disable-pip-version-check --no-deps -e .
	touch $@

# one bench at one corner, while designing: make bench BENCH=delay CORNER=ss_105c
lane: venv
	$(SIGNOFF) sim $(CONFIG) lane --corner $(CORNER)

bench: venv
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the burst run at the end codes of the line and the deskew, outside CI: make bursts CORNER=ss_105c
bursts: venv
	$(PYTHON) benches/bursts.py --corner $(CORNER)

# the strobe path's drift at the trained codes, outside CI: every corner, or make drift CORNER=tt
drift: venv
	$(PYTHON) benches/drift.py $(if $(filter command line,$(origin CORNER)),--corner $(CORNER))

# every leaf block's shortest bench at the crossed corners, outside CI: make crossed, or make crossed CORNER=ss_m20c
crossed: venv
	$(PYTHON) benches/crossed.py $(if $(filter command line,$(origin CORNER)),--corner $(CORNER))

# the lane's 0101 deck two codes either side of each strobe edge that the logic found on the model,
# outside CI: every corner, or make anchor_check CORNER=tt
anchor_check: venv
	$(PYTHON) benches/anchor_check.py $(if $(filter command line,$(origin CORNER)),--corner $(CORNER))

# the logic bench's fixture curves, from the curves of the last `make bench BENCH=model CORNER=tt`
fixture: venv
	$(PYTHON) tests/cases/fixture_curves.py

# the logic bench alone: cocotb cases, reset test, synthesis
logic: venv
	$(SIGNOFF) sim $(CONFIG) logic

# the logic mapped to ASAP7 at the slow corner and timed with OpenSTA, outside CI
sta: venv
	$(PYTHON) sta/run.py

rtl/sdl_curve_pkg.sv: rtl/gen_sdl_curve.py
	python3 rtl/gen_sdl_curve.py

unit: venv
	$(PYTHON) -m pytest -q tests

demux: venv
	$(PYTHON) benches/demux.py

signoff: venv
	$(SIGNOFF) run $(CONFIG)

test: unit signoff
	@echo "open rows (signoff/pending):"
	@cat signoff/pending

# the eye comes from the last `make lane`, the bathtub and the training trace from the last
# `make bench BENCH=model CORNER=tt`
MODEL_TT := build/signoff/bogrel.sim.model/spec/model/tt
# the titles name the commit checked out when plotting, which must be the one that the runs were made on
REV = $(shell git rev-parse --short HEAD)
plots: venv
	$(PYTHON) plots/channel_loss.py
	$(PYTHON) plots/eye.py build/signoff/bogrel.sim.lane/spec/lane/tt/eye.npz plots/eye_tt.png \
		--title "signoff sim lane, tt, on $(REV): PRBS7 with aggressors, the logic's codes, seed 2027"
	$(PYTHON) plots/bathtub.py $(MODEL_TT)/bathtub.json plots/bathtub_tt.png \
		--title "signoff sim model, tt, on $(REV): bathtub at the logic's codes, estimate (2 ps rms jitter, 3 mV rms noise)"
	$(PYTHON) plots/training_trace.py $(MODEL_TT)/training/training.json plots/training_trace.png \
		--title "signoff sim model, tt, on $(REV): the logic's training on the model"

clean:
	rm -rf build
