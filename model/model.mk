# ==============================================================================
# model.mk : Verilog-A loop models compiled by OpenVAF
# ==============================================================================

OPENVAF   ?= openvaf
MODEL_DIR  := build/model
MODEL_VA   := $(wildcard model/*.va)
MODEL_OSDI := $(patsubst model/%.va,$(MODEL_DIR)/%.osdi,$(MODEL_VA))

.PHONY: models

models: $(MODEL_OSDI)

# generic code, because OpenVAF tunes for the host CPU by default
$(MODEL_DIR)/%.osdi: model/%.va
	@mkdir -p $(MODEL_DIR)
	$(OPENVAF) --target_cpu generic $< -o $@
