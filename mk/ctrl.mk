# ==============================================================================
# ctrl.mk    test-mode controller mapped to sg13g2_stdcell
# ==============================================================================

CTRL_BUILD      := build/ctrl
CTRL_STDCELL    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CTRL_LIBERTY    := $(CTRL_STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CTRL_KIT_SPICE  := $(CTRL_STDCELL)/spice/sg13g2_stdcell.spice
CTRL_PORTS      := rst_n strobe en_n2 en_vin en_nbp en_irep

# Yosys mapping
# opt runs between dfflibmap and abc so that the clock inverters which dfflibmap
# adds for the falling-edge flops merge into one. clkbufmap then puts one buffer
# on strobe ahead of every flop and that inverter, so the flops see sharp edges
# whatever the edge rate of the tester strobe.
CTRL_YOSYS = \
	read_slang rtl/hoonel_ctrl.sv --top hoonel_ctrl; \
	hierarchy -check -top hoonel_ctrl; \
	synth -top hoonel_ctrl -flatten; \
	dfflibmap -liberty $(CTRL_LIBERTY); \
	opt; \
	abc -liberty $(CTRL_LIBERTY); \
	opt_clean -purge; \
	read_liberty -lib $(CTRL_LIBERTY); \
	setattr -set clkbuf_sink 1 =sg13g2_df*/w:CLK; \
	clkbufmap -buf sg13g2_buf_2 X:A w:strobe; \
	opt_clean -purge; \
	rename -enumerate; \
	check -assert -noinit; \
	tee -o $(CTRL_BUILD)/hoonel_ctrl.stat stat -liberty $(CTRL_LIBERTY); \
	write_verilog -noattr -noexpr $(CTRL_BUILD)/hoonel_ctrl.v; \
	write_json $(CTRL_BUILD)/hoonel_ctrl.json

.PHONY: ctrl
ctrl: $(CTRL_BUILD)/hoonel_ctrl.v $(CTRL_BUILD)/hoonel_ctrl.spice

$(CTRL_BUILD)/hoonel_ctrl.v: rtl/hoonel_ctrl.sv mk/ctrl.mk
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p $(CTRL_BUILD)
	TMPDIR=/tmp yosys -q -l $(CTRL_BUILD)/yosys.log -p '$(CTRL_YOSYS)'

$(CTRL_BUILD)/hoonel_ctrl.spice: $(CTRL_BUILD)/hoonel_ctrl.v rtl/scripts/spice_netlist.py
	python3 rtl/scripts/spice_netlist.py $(CTRL_BUILD)/hoonel_ctrl.json $(CTRL_KIT_SPICE) $@ \
		--top hoonel_ctrl --ports $(CTRL_PORTS)
