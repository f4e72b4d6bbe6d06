# ==============================================================================
# layout.mk    drawn core from Magic scripts, own rule check
# ==============================================================================

LAYOUT_BUILD   := build/layout
LAYOUT_CELLS   := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
LAYOUT_GDS     := $(LAYOUT_CELLS:%=$(LAYOUT_BUILD)/%.gds)
LAYOUT_MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout rules
layout: $(LAYOUT_GDS)

# Magic writes the GDS into its working folder, so it runs inside build/layout.
# A .mag left there would be loaded under the new drawing, so it is removed first.
$(LAYOUT_BUILD)/%.gds: layout/%.tcl mk/layout.mk
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p $(LAYOUT_BUILD)
	rm -f $@ $(LAYOUT_BUILD)/$*.mag
	cd $(LAYOUT_BUILD) && magic -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) \
		$(CURDIR)/$< </dev/null >$*.log 2>&1 || { cat $*.log >&2; exit 1; }
	@test -s $@ || { echo "$@ was not written, see $(LAYOUT_BUILD)/$*.log" >&2; exit 1; }

# LU.b and wide-metal spacing on every built layout
rules: layout
	$(PYTHON) scripts/layout_rules.py $(LAYOUT_GDS)
