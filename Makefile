# vastapline: build and check targets. The sign-off itself is `signoff run` on each configuration
# in signoff/ (vastapline.toml, and core, cbank and fbank for the drawn blocks).
PYTHON ?= python3

.PHONY: all cosim logic flow layout finesweep test tt clean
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
