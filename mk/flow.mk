# ==============================================================================
# flow.mk    test-mode controller through the stock OpenROAD flow
# ==============================================================================

# routed GDS and figures in build/flow
.PHONY: flow
flow:
	bash flow/run.sh
