# vastapline: build and check targets. The sign-off itself is `signoff run` on each configuration
# in signoff/ (vastapline.toml, and core, cbank and fbank for the drawn blocks).
PYTHON ?= python3

.PHONY: all cosim logic flow layout finesweep table headroom detfire test tt clean
all: cosim

# The logic (sequencer and code row) compiled for ngspice's d_cosim (Icarus), and its self-checking benches.
cosim:
	$(MAKE) -s -C tb cosim
logic:
	$(MAKE) -s -C tb logic

# The sequencer and the code logic through the kit's stock OpenROAD flow (flow/).
flow:
	$(MAKE) -s -C flow flow

# The drawn blocks core, cbank and fbank (the kit's PCells through klayout's Python module):
# build/gds/{core,cbank,fbank}.gds, which signoff/{core,cbank,fbank}.toml read; then Magic's
# extraction of each (signoff extract, on a copy of the block's configuration without its
# extracted key, since that file does not exist yet) with its fingers merged into one device per transistor
# (layout/merge_fingers.py): build/extracted/merged/{cell}.spice, the netlists that every
# configuration simulates (a third of Magic's device count, the same capacitances).
layout:
	$(PYTHON) layout/draw_core.py
	mkdir -p build/extract
	for c in core cbank fbank; do \
	  sed '/^extracted = /d' signoff/$$c.toml > build/extract/$$c.toml && \
	  signoff extract build/extract/$$c.toml $$c && \
	  $(PYTHON) layout/merge_fingers.py build/extracted/$$c.spice build/extracted/merged/$$c.spice || exit 1; \
	done

# finesweep: outside CI. Every fine code at coarse 127 and at coarse 112 on transistors, at tt and
# slow, four runs side by side (sweeps/finesweep.toml), each in a folder of its own; each run's log
# in build/finesweep/.
finesweep: cosim layout
	mkdir -p build/finesweep
	for c in tt slow; do for b in fine127 fine112; do \
	  signoff sim sweeps/finesweep.toml $$b --corner $$c --out build/finesweep/$$b.$$c > build/finesweep/$$b.$$c.log 2>&1 & \
	done; done; wait
	grep -h "^fine1" build/finesweep/*.log

# table: outside CI. The model's full code table at one corner (sweeps/table.toml, bench modeltable):
# the 128 x 64 table, its fine-step list and DNL histogram and the model's pushing terms as CSV files
# in build/table/$(CORNER)/, and its figures printed (make table CORNER=tt|slow|fast). With SAMPLES=N
# (default 10; 0 for none) also N fixed-seed mismatch samples at that corner (bench modelsamples),
# which sweeps/table_samples.py summarises into the same folder. The runs' own folders are under
# TABLE_RUN (default build/table/$(CORNER)/run, emptied by signoff first); the corner's runs go one
# at a time, the samples J (default 2) side by side.
CORNER ?= tt
SAMPLES ?= 10
J ?= 2
TABLE_RUN ?= build/table/$(CORNER)/run
TABLE_OUT = build/table/$(CORNER)
TABLE_FIGURES = gap_mhz fine_step_max_mhz fine_step_min_mhz dnl_max_abs pushing_lo_mhz_per_v pushing_hi_mhz_per_v cpu_s
table:
	@for c in core cbank fbank; do test -f build/extracted/merged/$$c.spice || \
	  { echo "table: build/extracted/merged/$$c.spice is missing (make layout)" >&2; exit 1; }; done
	mkdir -p $(TABLE_OUT)
	rm -f $(TABLE_OUT)/*.csv $(TABLE_OUT)/*.log
	signoff sim sweeps/table.toml modeltable --corner $(CORNER) --samples 0 -j 1 --out $(TABLE_RUN)/corner \
	  > $(TABLE_OUT)/modeltable.log 2>&1 || { cat $(TABLE_OUT)/modeltable.log; exit 1; }
	cp $(TABLE_RUN)/corner/spec/modeltable/$(CORNER)/*.csv $(TABLE_OUT)/
	cp $(TABLE_RUN)/corner/spec/modeltable/$(CORNER)/command.log $(TABLE_OUT)/modeltable_figures.log
	@for f in $(TABLE_FIGURES); do grep -E "^$$f = " $(TABLE_OUT)/modeltable_figures.log || \
	  { echo "table: the run printed no $$f" >&2; exit 1; }; done
	@if [ "$(SAMPLES)" -gt 0 ]; then \
	  signoff sim sweeps/table.toml modelsamples --corner $(CORNER) --samples $(SAMPLES) -j $(J) --out $(TABLE_RUN)/samples \
	    > $(TABLE_OUT)/modelsamples.log 2>&1 || { cat $(TABLE_OUT)/modelsamples.log; exit 1; }; \
	  $(PYTHON) sweeps/table_samples.py $(TABLE_RUN)/samples/spec/modelsamples $(TABLE_OUT) $(SAMPLES) \
	    > $(TABLE_OUT)/samples_figures.log || exit 1; \
	  cat $(TABLE_OUT)/samples_figures.log; \
	fi

# headroom: outside CI. Revision 2's four headroom conditions on the whole macro at its settled
# oscillation, at the lowest and the highest code (benches/headroom.py, sweeps/headroom.toml), at
# slow, fast and the four crossings of doc/crossings.md, two runs side by side (one ngspice thread
# each). Each corner's run in a folder of its own under HEADROOM_RUN (default build/headroom), its
# log beside it; the margins printed (V, >= 0 holds). A run that fails, misses one of its rows (a
# condition's margin below 0) or prints no margin fails the target.
headroom:
	@for c in core cbank fbank; do test -f build/extracted/merged/$$c.spice || \
	  { echo "headroom: build/extracted/merged/$$c.spice is missing (make layout)" >&2; exit 1; }; done
	@out=$(if $(HEADROOM_RUN),$(HEADROOM_RUN),build/headroom); mkdir -p $$out; st=0; \
	for pair in "slow fast" "ss_hot ff_cold_low" "ss_passives_fast ff_passives_slow"; do \
	  set -- $$pair; \
	  signoff sim sweeps/headroom.toml headroom --corner $$1 --samples 0 -j 1 --out $$out/$$1 > $$out/$$1.log 2>&1 & pa=$$!; \
	  signoff sim sweeps/headroom.toml headroom --corner $$2 --samples 0 -j 1 --out $$out/$$2 > $$out/$$2.log 2>&1 & pb=$$!; \
	  wait $$pa || { echo "headroom: signoff sim at $$1 exited non-zero (a missed row or a failed run), see $$out/$$1.log" >&2; st=1; }; \
	  wait $$pb || { echo "headroom: signoff sim at $$2 exited non-zero (a missed row or a failed run), see $$out/$$2.log" >&2; st=1; }; \
	done; \
	for c in slow fast ss_hot ff_cold_low ss_passives_fast ff_passives_slow; do \
	  for f in pass_margin_v tail_margin_v bank_margin_v supply_margin_v cpu_s; do \
	    line=$$(grep -E "^$$f = " $$out/$$c/spec/headroom/$$c/command.log 2>/dev/null) && echo "$$c: $$line" || \
	      { echo "headroom: the run at $$c printed no $$f" >&2; st=1; }; \
	  done; \
	done; exit $$st

# detfire: outside CI (design review Z14). The tank swing at which det fires against the swing that
# the amplitude loop holds (sweeps/detfire.toml, benches/detfire.py) at tt, slow and fast: at each
# corner one `signoff sim` runs the nominal and 30 fixed-seed mismatch samples, two runs side by
# side (build/detfire/CORNER/spec/detfire/CORNER and CORNER_sample_K), and sweeps/detfire_samples.py
# summarises the samples (build/detfire/CORNER.summary.log, build/detfire/CORNER/samples.csv); then
# the ramp-rate check (the same bench on a ramp four times slower) at tt. Every corner runs even
# when one fails (a sample in which det never fires fails its run, and is listed); the target fails
# after them if any run or summary failed. Results: doc/detector.md.
detfire:
	@for c in core cbank fbank; do test -f build/extracted/merged/$$c.spice || \
	  { echo "detfire: build/extracted/merged/$$c.spice is missing (make layout)" >&2; exit 1; }; done
	@mkdir -p build/detfire; st=0; for c in tt slow fast; do \
	  signoff sim sweeps/detfire.toml detfire --corner $$c --samples 30 -j 2 --out build/detfire/$$c \
	    > build/detfire/$$c.log 2>&1 || st=1; grep -h "^detfire $$c:" build/detfire/$$c.log; \
	  $(PYTHON) sweeps/detfire_samples.py build/detfire/$$c/spec/detfire $$c 30 build/detfire/$$c \
	    > build/detfire/$$c.summary.log || st=1; cat build/detfire/$$c.summary.log; \
	done; \
	signoff sim sweeps/detfire.toml detfire_slowramp --corner tt --samples 0 -j 1 --out build/detfire/slowramp \
	  > build/detfire/slowramp.log 2>&1 || st=1; cat build/detfire/slowramp.log; \
	exit $$st

clean:
	rm -rf build

# The README's two set-up commands.
# tt: the whole macro, woken by its sequencer at the mid code, at the typical corner; prints its figures.
tt: cosim
	signoff sim signoff/vastapline.toml wake --corner tt

# test: the measurement code's tests, the d_cosim build, the drawn blocks, the whole sign-off of
# every configuration in signoff/ (the drawn blocks' first, then the macro's), and the open list.
test: cosim layout
	$(PYTHON) -m pytest -q tests
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending
	signoff run signoff/cbank.toml -j $$(nproc)
	signoff run signoff/fbank.toml -j $$(nproc)
	signoff run signoff/core.toml -j $$(nproc)
	signoff run signoff/vastapline.toml -j $$(nproc)
