# bamtune: build, simulate and sign off.
#   make        the IP on its models in under a minute (Icarus, no ngspice): the logic calibrates
#               itself at power-up, locks at FCW 10, then FCW 10 -> 11 with the estimate and in
#               fallback; prints both lock times, writes build/demo/demo_lock.png (model run, tt 27 C)
#   make test   unit tests of the project's measurements and logic, the ring's layout, then
#               `signoff run` whole on signoff/ring.toml and signoff/bamtune.toml, the core-minute
#               account (make account), then the pending list; non-zero on SIGNOFF FAIL of either
#               or on a run that printed no core-minutes
#   make layout the drawn ring core: build/layout/ring.gds (klayout.db script); make layout-png
#               redraws its picture, doc/plots/ring_layout.png
#   make loop   sets itself up, runs the transistor loop at tt and prints its figures (20-50 minutes)
#   make logic  builds the logic for d_cosim
#   make lock   compares the project's copy of the locked limits with the lock
#   make o5     synthesis and OpenSTA of the falling-to-rising filter path at ss_100C_1v60
#   make sweeps longer runs whose results are recorded (L1 sweep)
#   make crossings  each analog block's bench at the corners' crossings (outside CI, about an hour,
#               two runs at once); writes doc/crossings.md, every result and failure; non-zero on a miss
#   make phases-100  the phases bench at ss for 100 samples (design review B3; outside CI, about 100
#               core-minutes); writes doc/phases_100.md, every sample and failure; non-zero on a failed run
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/bamtune.toml
RING_CONFIG := signoff/ring.toml
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
# The whole run holds 6 dco runs, 9 model runs, 3 loop runs, 24 phases runs (12 samples at tt and
# ss), 12 counter runs, 6 lvlshift runs, the logic and estimator benches, then the faults' runs; each
# run is one process on one core. No more runs at once than the machine has cores, so that each
# run's wall time follows its own cost (the guards in signoff/bamtune.toml are three times a run on
# a free core); signoff starts them in the order of the rows, the loop's (the longest) first. At
# 620-670 MB a run, eight at once hold about 5 GB.
JOBS ?= $(shell nproc)

.PHONY: all demo setup layout layout-png logic loop test unit signoff account pending lock o5 sweeps crossings phases-100 clean

all: demo

demo:
	@command -v iverilog >/dev/null && command -v vvp >/dev/null \
	  || { echo "missing tool: iverilog and vvp (Icarus Verilog) are needed"; exit 1; }
	@$(PYTHON) -c "import numpy" || { echo "missing Python package numpy (pip install -r requirements.txt)"; exit 1; }
	$(PYTHON) model/demo.py build/demo

setup:
	@command -v ngspice >/dev/null && command -v iverilog >/dev/null && command -v signoff >/dev/null \
	  || { echo "missing tool: ngspice, iverilog and signoff are needed"; exit 1; }
	@$(PYTHON) -c "import numpy" || { echo "missing Python package numpy (pip install -r requirements.txt)"; exit 1; }

layout:
	$(KLAYOUT_PYTHON) layout/ring.py build/layout/ring.gds

layout-png: layout
	$(KLAYOUT_PYTHON) layout/ring_png.py

logic:
	$(MAKE) -C rtl cosim OUT=$(CURDIR)/build/rtl/bamtune_cosim.vvp

loop: setup layout
	signoff sim $(CONFIG) loop --corner tt

test: setup
	@rc=0; start=$$(date +%s); \
	$(MAKE) unit || rc=1; \
	$(MAKE) signoff || rc=1; \
	$(MAKE) account WALL=$$(awk -v s=$$start -v e=$$(date +%s) 'BEGIN { printf "%.1f", (e - s) / 60 }') || rc=1; \
	$(MAKE) pending; \
	exit $$rc

# The core-minute account of the last signoff runs (design review T5): each run's cpu_min, by bench
# and fault, and the whole run's with WALL, its wall minutes; fails on a run that printed none.
account:
	@echo "---- core-minutes: each run's cpu_min, summed by bench (design review T5) ----"; \
	$(PYTHON) model/results_table.py --minutes build/signoff/bamtune build/signoff/ring $(if $(WALL),--wall $(WALL))

unit:
	$(PYTHON) -m pytest -q -n auto -p no:cacheprovider tests

# The ring's configuration first (DRC, LVS, extraction and six short runs: under a minute), then
# the whole loop's; each must end PASS or OPEN.
signoff: layout
	@mkdir -p build; rc=0; \
	signoff run $(RING_CONFIG) -j 6 2>&1 | tee build/signoff_ring.log; \
	tail -n 1 build/signoff_ring.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || rc=1; \
	signoff run $(CONFIG) -j $(JOBS) 2>&1 | tee build/signoff.log; \
	tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || rc=1; \
	exit $$rc

pending:
	@echo "---- signoff/pending: what is not met or not built yet ----"; cat signoff/pending

lock:
	signoff lock

o5:
	$(MAKE) -C flow/sta

sweeps:
	$(PYTHON) model/l1_sweep.py

crossings: setup
	$(PYTHON) model/crossings.py --out build/crossings --record doc/crossings.md

# The distribution of the phase-spacing rows at ss: signoff's fixed seeds 1..PHASES_SAMPLES, a run
# holds 670 MB. signoff sim exits non-zero on any sample over a row's limit, which the record counts,
# so its status is not taken: the record fails on a missing or unfinished run or a failed sample.
PHASES_SAMPLES ?= 100
PHASES_JOBS ?= 8
PHASES_OUT := build/phases_$(PHASES_SAMPLES)
PHASES_RECORD ?= doc/phases_$(PHASES_SAMPLES).md

phases-100: setup layout
	@mkdir -p build; \
	signoff sim $(CONFIG) phases --corner ss --samples $(PHASES_SAMPLES) -j $(PHASES_JOBS) --out $(PHASES_OUT) \
	  2>&1 | tee $(PHASES_OUT).log; \
	$(PYTHON) model/phases_record.py $(PHASES_OUT) --corner ss --samples $(PHASES_SAMPLES) \
	  --log $(PHASES_OUT).log --record $(PHASES_RECORD)

clean:
	rm -rf build
