BUILD := build
CORNER ?= tt

.PHONY: all rtl test system signoff clean

all: rtl

rtl: $(BUILD)/rtl/pcg_bist.vvp

$(BUILD)/rtl/pcg_bist.vvp: rtl/pcg_bist.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

test: rtl
	bash tests/run

system: rtl
	signoff sim signoff/pcg.toml system --corner $(CORNER)

signoff: rtl
	signoff run signoff/pcg.toml

clean:
	rm -rf $(BUILD)
