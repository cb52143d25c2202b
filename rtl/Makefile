BUILD ?= ../build/rtl
RTL_SOURCES := $(sort $(wildcard *.sv))

.PHONY: all bench clean

all: $(BUILD)/lane_cosim.vvp $(BUILD)/tb_lane_logic.vvp

$(BUILD)/%.vvp: ../tb/%.sv $(RTL_SOURCES)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $< $(RTL_SOURCES)

bench: $(BUILD)/tb_lane_logic.vvp
	vvp -n $< | tee $(BUILD)/tb_lane_logic.log
	grep -q '^failures = 0$$' $(BUILD)/tb_lane_logic.log

clean:
	rm -rf $(BUILD)
