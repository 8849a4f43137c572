# Verilog-A model through OpenVAF

MODEL_OSDI := build/model/ticquad.osdi

.PHONY: model

all: model

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/ticquad.va mk/model.mk
	@mkdir -p $(@D)
	@rm -f $@
	openvaf $< -o $@
	@test -s $@ || { echo "openvaf: no $@" >&2; exit 1; }
