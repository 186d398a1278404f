# seiq build, tests, block runs and sign-off
PYTHON ?= python3
CORNERS := tt ss_hot ff_cold

.PHONY: all install test tables loop loop-behavioural loop-swap loop-step osc-bands pdcp-runs osc-start \
        icp-temp lockdet-sweep qed-ripple sacmp-runs clock-path loop-reset loop-corners signoff plots clean

all: test

install:
	$(PYTHON) -m pip install -q -r requirements.txt

test:
	$(PYTHON) -m pytest -q tests

tables:
	$(PYTHON) -m seiq.tables

# main job: the closed loop on transistors at tt, with its lock plot
loop:
	$(PYTHON) -m benches.loop --corner tt --plot doc/img/lock_tt.png --record

loop-behavioural:
	$(PYTHON) -m benches.loop_behavioural --record

loop-swap:
	$(PYTHON) -m benches.loop_swap --corner tt --record

# a 2% reference frequency step in the closed transistor loop, after lock
loop-step:
	$(PYTHON) -m benches.loop --corner tt --step-cycles 150 --plot doc/img/step_tt.png --record

osc-bands:
	for c in $(CORNERS); do $(PYTHON) -m benches.osc --corner $$c --record || exit 1; done

pdcp-runs:
	for c in $(CORNERS); do $(PYTHON) -m benches.pdcp --corner $$c --record || exit 1; done

loop-corners:
	for c in ss_hot ff_cold; do $(PYTHON) -m benches.loop --corner $$c --record || exit 1; done

icp-temp:
	$(PYTHON) -m benches.icp_temp --record

lockdet-sweep:
	$(PYTHON) -m benches.lockdet_sweep --record

signoff:
	signoff run signoff/seiq.toml

clean:
	rm -rf build
