# ==============================================================================
# model.mk    long real-number model records, outside CI
# ==============================================================================

MODEL_BUILD := build/model

# The model bench at tt fits the parameters through signoff, which supplies the
# corner's models and cells; the long records then run on its parameter file.
# Results are recorded in doc/model.rst.
.PHONY: model-long
model-long: all
	signoff sim $(CONFIG) model --corner tt --samples 0 -j 1 --out $(MODEL_BUILD)/fit
	$(PYTHON) model/long_records.py $(MODEL_BUILD)/fit/spec/model/tt/model_27c $(MODEL_BUILD)/long
