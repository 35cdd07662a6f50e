# Calibration logic through the stock OpenROAD flow

.PHONY: flow

# Run the flow in build/flow and print its figures
# The flow's own lvs target is not run. For ihp-sg13g2 as installed it names no LVS deck
# and only writes "LVS not supported on this platform", so the logic's layout has no LVS.
flow:
	bash flow/run_flow.sh
