BUILD ?= ../build/rtl
CASE ?= ../tests/cases/training_synthetic.hex
RTL_SOURCES := $(sort $(wildcard *.sv))
BENCHES := lane_cosim tb_interpolator_decode tb_lane_logic tb_prbs_count tb_reset tb_training

.PHONY: all bench logic synth clean

all: $(BENCHES:%=$(BUILD)/%.vvp)

$(BUILD)/%.vvp: ../tb/%.sv $(RTL_SOURCES)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $< $(RTL_SOURCES)

$(BUILD)/tb_training.vvp: ../tb/tb_training.sv ../tb/training_channel.sv $(RTL_SOURCES)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

bench: $(BUILD)/tb_lane_logic.vvp
	vvp -n $< | tee $(BUILD)/tb_lane_logic.log
	grep -q '^failures = 0$$' $(BUILD)/tb_lane_logic.log

logic:
	cd .. && python3 benches/logic_bench.py --case $(abspath $(CASE)) --out $(abspath $(BUILD))/logic

synth:
	mkdir -p $(BUILD)
	yosys -q -l $(BUILD)/synth.log -p "read_slang $(RTL_SOURCES); synth -top lane_logic; stat"

clean:
	rm -rf $(BUILD)
