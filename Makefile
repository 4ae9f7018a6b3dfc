# loiterless-sspll

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/sspll.toml
DEPS := build/.deps

.PHONY: all test lock plots signoff gmid sync-lock clean

all: test

$(DEPS): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

test: $(DEPS)
	$(PYTHON) -m pytest -q tests

# Closed loop at typical through sign-off's own corner set-up, then the lock plot
lock: $(DEPS)
	$(SIGNOFF) sim $(CONFIG) loop --corner tt
	$(PYTHON) tools/plot_lock.py build/signoff/sspll.sim.loop/spec/loop/tt/lock_trace.csv doc/plots/lock_tt.png

# Phase noise by source at typical, from the csv that the model bench leaves in its run folder
plots: $(DEPS)
	$(PYTHON) tools/plot_phase_noise.py build/signoff/sspll.sim.model/spec/model/tt/phase_noise.csv doc/plots/phase_noise_tt.png

signoff: $(DEPS)
	$(SIGNOFF) run $(CONFIG)

gmid: $(DEPS)
	$(PYTHON) tools/gmid.py --out doc/gmid

# The locked limits come from the shared folder beside the clone
sync-lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
