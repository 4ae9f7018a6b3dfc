# loiterless-sspll

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/sspll.toml
CROSSINGS := crossings/crossings.toml
LOCK_RUN := build/signoff/sspll.sim.loop/spec/loop/tt
DEPS := build/.deps

.PHONY: all test lock plots signoff crossings decks gmid sync-lock clean

all: test

$(DEPS): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

test: $(DEPS)
	$(PYTHON) -m pytest -q tests

# Closed loop at typical through sign-off's own corner set-up, then the lock plot
lock: $(DEPS)
	$(SIGNOFF) sim $(CONFIG) loop --corner tt
	$(PYTHON) tools/plot_lock.py $(LOCK_RUN)/lock_trace.csv doc/plots/lock_tt.png --corner tt \
		--commit "$$(git rev-parse --short HEAD)" \
		--lock-point "$$(sed -n 's/^lock_point_deg = //p' $(LOCK_RUN)/command.log)" \
		--step-ns "$$(sed -n 's/^step_time_ns = //p' $(LOCK_RUN)/command.log)" \
		--figures "$$(grep -E '^(vco_cycles_last20|phase_wander_deg|helper_pulses_last20|start_phase_deg|step_mismatch_pct) = ' $(LOCK_RUN)/command.log | paste -sd, -)"

# Phase noise by source at typical, from the csv that the noise bench leaves in its run folder
plots: $(DEPS)
	$(PYTHON) tools/plot_phase_noise.py build/signoff/sspll.sim.noise/spec/noise/tt/phase_noise.csv doc/plots/phase_noise_tt.png

# Every configuration of signoff/, as CI runs them
signoff: $(DEPS)
	status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		$(SIGNOFF) run $$config || status=1; done; exit $$status

# Every bench of the crossings file at each of its corners, one run at a time, a log each
crossings: $(DEPS)
	mkdir -p build/crossings
	benches=$$($(PYTHON) -c 'import tomllib; print(*(b["name"] for b in tomllib.load(open("$(CROSSINGS)", "rb"))["bench"]))') \
		&& corners=$$($(PYTHON) -c 'import tomllib; print(*(c["name"] for c in tomllib.load(open("$(CROSSINGS)", "rb"))["corner"]))') \
		&& [ -n "$$benches" ] && [ -n "$$corners" ] || { echo "$(CROSSINGS): no bench or no corner read"; exit 1; }; \
	failed=""; \
	for bench in $$benches; do \
		for corner in $$corners; do \
			echo "$$bench at $$corner"; \
			$(SIGNOFF) sim $(CROSSINGS) $$bench --corner $$corner > build/crossings/$$bench-$$corner.log 2>&1 \
				|| failed="$$failed $$bench-$$corner"; \
		done; \
	done; \
	if [ -n "$$failed" ]; then echo "failed:$$failed (logs in build/crossings)"; exit 1; fi

# The design decks of benches/ at typical, each from a scratch folder with the kit's .spiceinit.
# A deck stops with exit 1 when a measure did not run, and any ngspice error line fails it too.
decks:
	mkdir -p build/decks
	cp "$$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" build/decks/
	failed=""; \
	for deck in benches/*_tb.sp; do \
		name=$$(basename $$deck .sp); echo "$$name"; \
		( cd build/decks && PDK=ihp-sg13g2 ngspice -b ../../$$deck > $$name.log 2>&1 ) \
			&& ! grep -qiE '^(error|fatal)|failed!|measures_failed' build/decks/$$name.log \
			|| failed="$$failed $$name"; \
	done; \
	if [ -n "$$failed" ]; then echo "failed:$$failed (logs in build/decks)"; exit 1; fi

gmid: $(DEPS)
	$(PYTHON) tools/gmid.py --out doc/gmid

# The locked limits come from the shared folder beside the clone
sync-lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
