# ==============================================================================
# noise.mk    output noise by device and cause
# ==============================================================================

NOISE_BUILD   := build/noise
NOISE_CORNERS ?= tt fast_hot

# The noise bench at each corner, with every device's share of the folded 50 Hz
# estimate kept; the shares are printed from the bench log and each device's
# figures are left in noise_devices.csv of the corner's folder.
.PHONY: noise-breakdown
noise-breakdown: all
	mkdir -p $(NOISE_BUILD)
	for corner in $(NOISE_CORNERS); do \
		HOONEL_NOISE_DEVICES=1 signoff sim $(CONFIG) noise --corner $$corner --samples 0 -j 1 \
			--out $(NOISE_BUILD)/$$corner > $(NOISE_BUILD)/$$corner.log 2>&1 \
			|| { cat $(NOISE_BUILD)/$$corner.log >&2; exit 1; }; \
		echo "noise breakdown at $$corner"; \
		grep -h "^breakdown:\|^noise_50_uv" $(NOISE_BUILD)/$$corner/spec/noise/$$corner/command.log \
			|| { echo "no breakdown at $$corner, see $(NOISE_BUILD)/$$corner.log" >&2; exit 1; }; \
	done
