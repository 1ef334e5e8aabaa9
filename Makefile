BUILD := build
CORNER ?= tt
JOBS ?= 2
CROSSINGS := slow_cold,fast_hot_low,slow_bcs,fast_wcs

PYTHON_EXE ?= python3
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all rtl model test system logic flow signoff layout extract picture plots range-step fixture bound class-b class-b3 class-b6 class-b8 crossings tuning-curve clean

all: rtl layout extract model

rtl: $(BUILD)/rtl/pcg_bist.vvp

$(BUILD)/rtl/pcg_bist.vvp: rtl/pcg_bist.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

model: $(BUILD)/model/pcg_gen.osdi

$(BUILD)/model/pcg_gen.osdi: model/pcg_gen.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

test: rtl
	bash tests/run

system: all
	signoff sim signoff/pcg.toml system --corner $(CORNER)

logic: all
	signoff sim signoff/pcg.toml logic --corner tt

flow: all
	signoff sim signoff/pcg.toml flow --corner tt

signoff: all
	signoff run signoff/pcg.toml

layout: $(BUILD)/layout/pcg_core.gds

$(BUILD)/layout/pcg_core.gds: layout/pcg_core.py cir/pcg_core.sp cir/pcg_pair.sp cir/pcg_gyrator.sp cir/pcg_detect.sp cir/pcg_range.sp
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/pcg_core.py $@

# The extracted core for simulation: Magic's netlist through signoff, with parallel fingers merged.
extract: $(BUILD)/extracted/pcg_core_merged.spice

$(BUILD)/extracted/pcg_core_merged.spice: $(BUILD)/layout/pcg_core.gds tools/merge_fingers.py
	signoff extract signoff/pcg_core.toml pcg_core
	python3 tools/merge_fingers.py $(BUILD)/extracted/pcg_core.spice $@

picture: doc/pcg_core_layout.png

doc/pcg_core_layout.png: $(BUILD)/layout/pcg_core.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

# OUTSIDE CI
# The range step on the schematic core, whose switch terminals it probes by name
range-step:
	signoff sim steps/pcg_steps.toml range_step --corner tt,slow_hot -j $(JOBS) --out $(BUILD)/range_step

# The core on the lumped fixture at the four corners
fixture:
	signoff sim fixture/pcg_fixture.toml lumped --corner tt,slow_hot,slow_cold,fast_cold -j $(JOBS) --out $(BUILD)/fixture

# An M1 on VSS with an ideal quadrature drive, and the class-B candidate with its ramp drive, on the same fixture
bound:
	signoff sim fixture/pcg_fixture.toml bound --corner tt,slow_hot,slow_cold,fast_cold --at gain=2.0m,2.5m,3.0m -j $(JOBS) --out $(BUILD)/bound

class-b:
	signoff sim fixture/pcg_fixture.toml class_b --corner tt,slow_hot,slow_cold,fast_cold --at ibias=20u,70u,85u --at feed=0,1 -j $(JOBS) --out $(BUILD)/class_b

# The fifth class-B candidate: the level-regulated pull-up and the ranged DAC
class-b3:
	signoff sim fixture/pcg_fixture.toml class_b3 --corner tt,slow_hot,slow_cold,fast_cold --at code=0,3,15 --at range_bit=0,1 -j $(JOBS) --out $(BUILD)/class_b3

# The eighth: supply compensation and a code low-pass in the DAC, a level reference that rises when hot
class-b6:
	signoff sim fixture/pcg_fixture.toml class_b6 --corner tt,slow_hot,slow_cold,fast_cold --at code=0,3,15 --at range_bit=0,1 -j $(JOBS) --out $(BUILD)/class_b6

# The tenth: supply compensation taken from IREF, the slow code node and KICK reset on EN, X precharged until ENG
class-b8:
	signoff sim fixture/pcg_fixture.toml class_b8 --corner tt,slow_hot,slow_cold,fast_cold --at code=0,3,15 --at range_bit=0,1 -j $(JOBS) --out $(BUILD)/class_b8

# The model bench at tt at three temperatures, drawn with its transistor points.
tuning-curve: rtl layout extract model
	signoff sim signoff/pcg.toml model --corner tt --at temp=-40,27,125 -j 1 --out $(BUILD)/tuning_curve
	python3 tools/tuning_curve.py $(BUILD)/tuning_curve doc/tuning_curve.png

crossings: rtl layout extract
	signoff sim crossings/pcg_crossings.toml tuning phase drift system gyrator startup --corner $(CROSSINGS) -j $(JOBS) --out $(BUILD)/crossings/corners
	signoff sim crossings/pcg_crossings.toml startup --corner slow_cold --samples 10 -j $(JOBS) --out $(BUILD)/crossings/samples

# The datasheet's waveforms, power against code and their pictures, at tt on the extracted core
plots: rtl layout extract
	signoff sim plots/pcg_plots.toml waveforms power_code --corner tt -j $(JOBS) --out $(BUILD)/plots
	python3 plots/draw.py $(BUILD)/plots/spec doc

clean:
	rm -rf $(BUILD)
