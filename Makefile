# seiq build, tests, block runs and sign-off
PYTHON ?= python3
CORNERS := tt ss_hot ff_cold

.PHONY: all install test tables model model-fit loop loop-whole loop-two-run loop-behavioural loop-swap loop-step layout layout-gds osc-signoff osc-bands osc-bands-whole osc-frontcap osc-first-stage osc-tuning fine-loops fine-step osc-headroom osc-temp pdcp-runs loop-sizing osc-start osc-wake pump-first \
        icp-temp lockdet-sweep lockdet-clear qed-ripple sacmp-runs clock-path loop-corners bias-noise logic logic-synth \
        counter-timing signoff clean

all: test

install:
	$(PYTHON) -m pip install -q -r requirements.txt

test:
	$(PYTHON) -m pytest -q tests

tables:
	$(PYTHON) -m seiq.tables

# the loop model fitted to its block runs, with jitter and cold start, at three corners; model-fit
# also writes the fits that the logic bench and the tests read
model:
	for c in $(CORNERS); do $(PYTHON) -m benches.model --corner $$c --record || exit 1; done

model-fit:
	for c in $(CORNERS); do \
	    $(PYTHON) -m benches.model --corner $$c --record --fit-out tests/cases/fit_$$c.toml || exit 1; done

# main job: the loop bench at tt (the model's fit, then the settling run with a 2% step and ten cycles
# on transistors), with its lock plot
loop:
	$(PYTHON) -m benches.model --loop --corner tt --plot doc/img/lock_tt.png --record

# the whole closed loop on transistors at tt, about an hour
loop-whole:
	$(PYTHON) -m benches.loop --corner tt --plot doc/img/lock_whole_tt.png --record

# the two runs that stand for the whole loop in CI (loop bench), recorded at three corners
loop-two-run:
	for c in $(CORNERS); do $(PYTHON) -m benches.loop_two_run --corner $$c --record || exit 1; done

loop-behavioural:
	$(PYTHON) -m benches.loop_behavioural --record

loop-swap:
	$(PYTHON) -m benches.loop_swap --corner tt --record

# a 2% reference frequency step in the closed transistor loop, started near lock: vctrl at the
# model bench's lock point on band 12 at tt (vctrl_lock_v in doc/runs/model_tt.txt) and the
# reference placed at the static phase error, 25 ps (the record gives the start error this left)
loop-step:
	$(PYTHON) -m benches.loop --corner tt --vctrl 0.892 --phase-ps 25 --settle-cycles 40 \
	    --step-cycles 100 --plot doc/img/step_tt.png --record

# the band table on the loads cut to what moves, each code compared with the whole loads' table
osc-bands:
	for c in $(CORNERS); do $(PYTHON) -m benches.osc --corner $$c --against doc/runs/osc_bands_whole_$$c.txt \
	    --record || exit 1; done

# the same with the whole divider, lock detector and trims, about 50 CPU minutes a corner
osc-bands-whole:
	for c in $(CORNERS); do $(PYTHON) -m benches.osc --corner $$c --whole --record || exit 1; done

# what the whole trim adds beyond the devices of trim_front.spice (the model decks' phase load)
osc-frontcap:
	$(PYTHON) -m benches.osc --front-caps --record

# the drawn oscillator, its ring stage and its ring (build/gds), and the schematic they are matched
# against (cells/osc.spice without its ideal wire estimates)
layout-gds:
	$(PYTHON) layout/osc.py --cell osc
	$(PYTHON) layout/osc.py --cell osc_stage
	$(PYTHON) layout/osc.py --cell osc_ring
	mkdir -p build/layout
	grep -v '^C' cells/osc.spice > build/layout/osc_drawn.spice

# their DRC, LVS and extraction, and the layout plot
layout: layout-gds
	signoff run signoff/stage/osc_stage.toml --only drc,lvs
	signoff extract signoff/stage/osc_stage.toml osc_stage osc_ring osc
	$(PYTHON) layout/plot.py build/gds/osc.gds doc/img/osc_layout.png --title "osc, drawn by layout/osc.py"

# the drawn oscillator's own configuration: DRC, LVS, its bench on the extraction at three corners
# and the layout fault, with signoff's printed output kept in doc/runs/osc_signoff.txt
osc-signoff: layout-gds
	signoff run signoff/stage/osc.toml > doc/runs/osc_signoff.txt; status=$$?; cat doc/runs/osc_signoff.txt; exit $$status

# the drawn stage and ring run in the schematic oscillator at tt against the schematic's ring
osc-first-stage: layout
	$(PYTHON) -m benches.osc_first_stage --corner tt --codes 0,16,31 --jobs 3 --record

# the band nearest 600 MHz and its two neighbours at each corner (doc/runs/osc_tuning_<corner>.txt)
osc-tuning:
	$(PYTHON) -m benches.osc_tuning --corner tt --codes 11,12,13 --jobs 3 --record --plot doc/img/tuning_tt.png
	$(PYTHON) -m benches.osc_tuning --corner ss_hot --codes 16,17,18 --jobs 3 --record
	$(PYTHON) -m benches.osc_tuning --corner ff_cold --codes 1,2,3 --jobs 3 --record

# loop gain and phase margin of the fine port's two amplifier loops, codes 0, 16 and 31 at 0.45 V,
# vmid and 1.35 V, at three corners, with the ring's current per volt from a dc sweep
fine-loops:
	$(PYTHON) -m benches.fine_loops --record doc/runs/fine_loops.txt

# the ring's period after two 0.15 V steps of vctrl, codes 0 and 31 at three corners
fine-step:
	$(PYTHON) -m benches.fine_step --record doc/runs/fine_step.txt

# every ring node's capacitance raised to model an extraction ratio of 0.6
osc-headroom:
	$(PYTHON) -m benches.osc --corner ss_hot --extraction 0.6 --record
	$(PYTHON) -m benches.loop_sizing --corner ss_hot --tuning doc/runs/osc_headroom_ss_hot.txt \
	    --name headroom_ss_hot --record

# the band nearest 600 MHz held from -40 to 125 C at ss, tt and ff at 1.71 and 1.89 V, and on the
# headroom deck
osc-temp:
	$(PYTHON) -m benches.osc_temp --record

osc-start:
	$(PYTHON) -m benches.osc_start --record

# the ring on the band nearest 600 MHz at vmid put in standby from lock and woken, and woken from a
# settled standby: vbias's step, the frequency 100 ns after en, every period after en and the
# supply currents per block, at three corners
osc-wake:
	$(PYTHON) -m benches.osc_wake --jobs 2 --record --plot doc/img/osc_wake.png

# the pump's first pulses after idling, and after its reference wakes with the ring, at three corners
pump-first:
	$(PYTHON) -m benches.pump_first --record

pdcp-runs:
	for c in $(CORNERS); do $(PYTHON) -m benches.pdcp --corner $$c --record || exit 1; done

# Icp, R, C1 and C2 at each corner with the Kv of its tuning record, and the fn and zeta they give
# (doc/runs/loop_sizing_<corner>.txt); run after osc-tuning
loop-sizing:
	for c in $(CORNERS); do $(PYTHON) -m benches.loop_sizing --corner $$c --record || exit 1; done

loop-corners:
	for c in ss_hot ff_cold; do $(PYTHON) -m benches.loop --corner $$c --record || exit 1; done

clock-path:
	$(PYTHON) -m benches.clock_path --block div8 --record
	$(PYTHON) -m benches.clock_path --block trim --record
	$(PYTHON) -m benches.clock_path --block obuf --record

qed-ripple:
	$(PYTHON) -m benches.qed_ripple --part qed --corner tt

sacmp-runs:
	$(PYTHON) -m benches.qed_ripple --part sacmp

icp-temp:
	$(PYTHON) -m benches.icp_temp --record

lockdet-sweep:
	$(PYTHON) -m benches.lockdet_sweep --record

# the clear handshake: a skewed reference cycle in each place of a logic cycle, read once
lockdet-clear:
	$(PYTHON) -m benches.lockdet_clear --record

# .noise of the bias chain at a ring stage, three corners, with the first cut for comparison
bias-noise:
	$(PYTHON) -m benches.bias_noise --record

# the logic bench: cocotb cases in Icarus around the loop model, and the reset test
logic:
	$(PYTHON) -m benches.logic

# the logic through Yosys: no latch, no initial block, no delay
logic-synth:
	yosys -q -p "read_slang rtl/*.sv; synth -top seiq_logic; check -assert; select -assert-none t:\$$_DLATCH*"
	! grep -nE '^\s*initial\b|#\s*[0-9]' rtl/*.sv

# the band counter alone through Yosys and OpenSTA, register to register at cnt_clk's top rate at the
# slow and fast Liberty corners, beside the 8-bit-carry counter it replaced (doc/runs/counter_timing.txt)
counter-timing:
	$(PYTHON) -m benches.counter_timing --record

# the cal bench through signoff: 8 mismatch samples at each corner, recorded in doc/runs/cal_<corner>.txt
.PHONY: cal
cal:
	mkdir -p build/signoff
	status=0; for c in $(CORNERS); do \
	    signoff sim signoff/seiq.toml cal --corner $$c --samples 8 -j 2 --out build/signoff/cal_$$c \
	        > build/signoff/cal_$$c.out 2>&1; cat build/signoff/cal_$$c.out; \
	    $(PYTHON) -m benches.cal --corner $$c --record-from build/signoff/cal_$$c \
	        --verdict build/signoff/cal_$$c.out \
	        --command "signoff sim signoff/seiq.toml cal --corner $$c --samples 8 -j 2" || status=1; \
	done; exit $$status

signoff:
	signoff run signoff/seiq.toml

clean:
	rm -rf build
