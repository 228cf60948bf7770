# vastapline: build and check targets. The sign-off itself is `signoff run signoff/vastapline.toml`.
PYTHON ?= python3

.PHONY: all cosim logic flow test tt clean
all: cosim

# Sequencer compiled for ngspice's d_cosim (Icarus), and its self-checking bench.
cosim:
	$(MAKE) -s -C tb cosim
logic:
	$(MAKE) -s -C tb logic

# The sequencer and the code logic through the kit's stock OpenROAD flow (flow/).
flow:
	$(MAKE) -s -C flow flow

clean:
	rm -rf build

# The README's two set-up commands.
# tt: the whole macro, woken by its sequencer at the mid code, at the typical corner; prints its figures.
tt: cosim
	signoff sim signoff/vastapline.toml wake --corner tt

# test: the measurement code's tests, the d_cosim build, the whole sign-off, and the open list.
test: cosim
	$(PYTHON) -m pytest -q tests
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending
	signoff run signoff/vastapline.toml -j $$(nproc)
