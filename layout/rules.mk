# cpf layout: the GDS in make all, from the kit's PCells and standard cells
ALL_PARTS += layout

KLAYOUT ?= klayout

.PHONY: layout

layout: $(BUILD)/gds/cpf.gds

$(BUILD)/gds/cpf.gds: layout/cpf.py layout/cp.py blocks/cpf.spice blocks/rzarray.spice
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/cpf.py
