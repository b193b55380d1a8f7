# sigvtm: benches, tests and sign-off. Every target runs from the repository root.

PYTHON ?= python3
JOBS ?= $(shell nproc)
export SIGVTM_JOBS = $(JOBS)

.PHONY: test unit signoff demo ring-curve ring-segments macro-thresholds levels thresholds lock-bench decode-bench overrange-bench sadff-bench dr2 logic-bench flow clean

# the test command that CI runs
test: unit signoff
	@echo "== signoff/pending"
	@cat signoff/pending

unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff:
	signoff run signoff/sigvtm.toml

# the main job: a DC input and a slow ramp at typical, codes printed and plotted
demo:
	$(PYTHON) benches/demo.py

# block runs behind the design, with their results recorded in doc/
ring-curve:
	$(PYTHON) benches/ring_curve.py

ring-segments:
	$(PYTHON) benches/ring_segments.py

macro-thresholds:
	$(PYTHON) benches/macro_thresholds.py

levels:
	$(PYTHON) cells/place_levels.py range
	$(PYTHON) cells/place_levels.py feedback
	$(PYTHON) cells/place_levels.py predict

thresholds:
	$(PYTHON) cells/place_levels.py thresholds

lock-bench:
	for corner in tt_1v20_27 ss_1v08_m20 ff_1v32_105; do $(PYTHON) benches/lock.py --corner $$corner || exit 1; done

decode-bench:
	$(PYTHON) benches/decode.py

overrange-bench:
	$(PYTHON) benches/overrange.py

sadff-bench:
	$(PYTHON) benches/sadff.py build/sadff

dr2:
	$(PYTHON) benches/dr2.py

# the digital block: its testbench in Icarus, and the stock OpenROAD flow on one thread
logic-bench:
	$(PYTHON) benches/logic.py

flow:
	bash flow/run.sh

clean:
	rm -rf build
