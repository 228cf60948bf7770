# vastapline: build and check targets. The sign-off itself is `signoff run signoff/vastapline.toml`.
PYTHON ?= python3

.PHONY: all cosim logic test tt clean
all: cosim

# Sequencer compiled for ngspice's d_cosim (Icarus), and its self-checking bench.
cosim:
	$(MAKE) -s -C tb cosim
logic:
	$(MAKE) -s -C tb logic

clean:
	rm -rf build
