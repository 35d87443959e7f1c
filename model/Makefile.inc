OPENVAF ?= openvaf

MODEL_OSDI := build/model/zifamp.osdi

.PHONY: model
model: $(MODEL_OSDI)

$(MODEL_OSDI): model/zifamp.va model/Makefile.inc
	@mkdir -p $(@D)
	$(OPENVAF) model/zifamp.va -o $@
