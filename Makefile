BUILD := build
CORNER ?= tt
JOBS ?= 2
CROSSINGS := slow_cold,fast_hot_low,slow_bcs,fast_wcs

.PHONY: all rtl test system signoff range-step crossings clean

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

# OUTSIDE CI
range-step:
	cd bench && ../tools/ngrun range_step.sp

crossings: rtl
	signoff sim crossings/pcg_crossings.toml tuning phase drift system gyrator --corner $(CROSSINGS) -j $(JOBS)

clean:
	rm -rf $(BUILD)
