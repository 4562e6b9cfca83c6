# =============================================================================
# model.mk: model parameters at the locked corners
# =============================================================================
# Each corner's parameters are the params.json of one model_gain run, copied
# into model/params, where the long-record scripts read them.

MODEL_CONFIG  ?= signoff/column.toml
MODEL_CORNERS := tt ss_cold ff_hot
MODEL_OUT     := build/signoff/$(basename $(notdir $(MODEL_CONFIG))).sim.model_gain

.PHONY: model-params $(MODEL_CORNERS:%=model-params-%)

model-params: $(MODEL_CORNERS:%=model-params-%)

$(MODEL_CORNERS:%=model-params-%): model-params-%: build
	signoff sim $(MODEL_CONFIG) model_gain --corner $* --out $(MODEL_OUT)_$*
	@mkdir -p model/params
	cp $(MODEL_OUT)_$*/spec/model_gain/$*/params.json model/params/$*.json
