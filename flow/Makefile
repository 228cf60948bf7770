# The vastapline logic through the stock OpenROAD flow (ihp-sg13g2).
#   make -C flow flow   run flow/run.sh: prints route_violations and the worst
#                       setup and hold slack at the slow and fast corners (5%
#                       derate), and exits non-zero when the flow or a report fails.
# Needs $FLOW_HOME (OpenROAD-flow-scripts), yosys and openroad; works in build/flow/.
.PHONY: flow
flow:
	bash ./run.sh
