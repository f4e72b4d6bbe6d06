# ==============================================================================
# plots.mk    datasheet plots and results tables from a sign-off run
# ==============================================================================

PLOTS_RUN  ?= build/signoff/hoonel
PLOTS_NAME ?=
PLOTS_OUT  := doc/plots

.PHONY: plots results

# titles name the run as PLOTS_NAME (r14, for example) or else by its folder
plots: layout
	$(PYTHON) scripts/plots.py $(PLOTS_RUN) --layout $(LAYOUT_BUILD) --out $(PLOTS_OUT) \
		$(if $(PLOTS_NAME),--name $(PLOTS_NAME))

# rewrites only the marked tables of the datasheet and the README
results:
	@test -n "$(PLOTS_NAME)" || { echo "make results needs PLOTS_NAME, the run's name (r14, for example)" >&2; exit 1; }
	$(PYTHON) scripts/results_table.py $(PLOTS_RUN) --name $(PLOTS_NAME) --update doc/datasheet.rst README.md
