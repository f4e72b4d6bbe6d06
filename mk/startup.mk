# ==============================================================================
# startup.mk    start-up for each order of supply and iref, outside CI
# ==============================================================================

STARTUP_BUILD := build/startup_order

# iref on before the supply (-1 ms), with it (0) and 10 ms after it, three runs
# at a time, then iref absent. Both commands run even if the first fails, and
# the target fails if either did. The results are recorded in
# doc/notes/startup-iref-order.md.
.PHONY: startup-order
startup-order: all
	status=0; \
	signoff sim $(CONFIG) startup_order --corner tt --samples 0 -j 3 --at iref_at=-0.001,0,0.01 --out $(STARTUP_BUILD)/present || status=1; \
	signoff sim $(CONFIG) startup_order --corner tt --samples 0 -j 1 --at iref_on=0 --out $(STARTUP_BUILD)/absent || status=1; \
	exit $$status
