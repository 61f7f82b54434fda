# Half-period path of bamtune (design review O5, S2): synthesis with yosys onto sky130_fd_sc_hd at
# ss_100C_1v60 and OpenSTA with a 20 ns fref and a 5 % derate. `make -C flow/sta` prints
# half_period_slack_ns, capture_slack_ns and full_cycle_slack_ns (README.md); a negative
# half-period slack makes the target fail.
# There is no 125 C Liberty in the kit: ss_100C_1v60 stands for the slow, hot corner.
ifndef PDK_ROOT
$(error PDK_ROOT is not set: it names the kit's folder)
endif
LIB      ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
RTL      := $(abspath ../../rtl)
BUILD    := build
NETLIST  := $(BUILD)/sta_top.v
TARGET_PS ?= 8500
FAST_PS  ?= 1000
YOSYS    ?= yosys
STA      ?= sta

export LIB RTL TARGET_PS FAST_PS

.PHONY: all full cal_fit clean
all: $(BUILD)/sta.log
	@grep -E "^(half_period_slack_ns|capture_slack_ns|full_cycle_slack_ns) =" $(BUILD)/sta.log
	@awk '/^half_period_slack_ns =/ { if ($$3 < 0) { print "half-period path misses by " (-$$3) " ns"; exit 1 } }' $(BUILD)/sta.log

$(NETLIST): sta_top.sv synth.tcl abc.constr $(RTL)/phase_detect.sv $(RTL)/loop_filter.sv $(RTL)/code_map.sv $(RTL)/bamtune_defs.svh
	@mkdir -p $(BUILD)
	@test -f $(LIB) || { echo "missing Liberty $(LIB)"; exit 1; }
	TMPDIR=/tmp OUT=$(NETLIST) $(YOSYS) -q -l $(BUILD)/yosys.log -c synth.tcl

$(BUILD)/sta.log: $(NETLIST) sta.tcl half_period.sdc
	NETLIST=$(NETLIST) $(STA) -no_init -exit sta.tcl > $@ 2>&1 || { cat $@; exit 1; }

# the whole logic's budget (design review S1): area <= 250 000 um2, full cycle >= +2 ns
AREA_MAX ?= 250000
SLACK_MIN ?= 2.0
FULL_TARGET_PS ?= 17000
MID_TARGET_PS ?= 12000
full: $(BUILD)/sta_full.log
	@awk '/Chip area for module/ { n = $$5; gsub(/[\\\047:]/, "", n); sub(/\$$.*/, "", n); printf "area_um2 %-12s %10.0f\n", n, $$6 }' $(BUILD)/yosys_full.log
	@awk '/Chip area for top module/ { printf "logic_area_um2 = %.0f\n", $$7 }' $(BUILD)/yosys_full.log
	@grep -E "^(full_cycle|half_period|capture|reset)_slack_ns =" $(BUILD)/sta_full.log
	@awk -v amax=$(AREA_MAX) '/Chip area for top module/ { a = $$7 } END { if (a == "") { print "no area in the synthesis log"; exit 1 } if (a > amax) { print "the logic is over its " amax " um2"; exit 1 } }' $(BUILD)/yosys_full.log
	@awk -v smin=$(SLACK_MIN) '/^full_cycle_slack_ns =/ { s = $$3 } END { if (s == "") { print "no full-cycle slack in the report"; exit 1 } if (s < smin) { print "the full cycle misses its +" smin " ns by " (smin - s) " ns"; exit 1 } }' $(BUILD)/sta_full.log

$(BUILD)/bamtune_logic.v: synth_full.tcl abc.constr $(wildcard $(RTL)/*.sv) $(RTL)/bamtune_defs.svh
	@mkdir -p $(BUILD)
	TMPDIR=/tmp OUT=$@ SLOW_PS=$(FULL_TARGET_PS) MID_PS=$(MID_TARGET_PS) $(YOSYS) -q -l $(BUILD)/yosys_full.log -c synth_full.tcl

$(BUILD)/sta_full.log: $(BUILD)/bamtune_logic.v sta_full.tcl half_period.sdc
	NETLIST=$< $(STA) -no_init -exit sta_full.tcl > $@ 2>&1 || { cat $@; exit 1; }

# the calibration's fit unit alone, its adder as a prefix adder (an early look; not the flow)
cal_fit: $(BUILD)/sta_cal_fit.log
	@awk '/slack \((MET|VIOLATED)\)/ { print "cal_fit_reg_slack_ns = " $$1; found = 1; exit } END { if (!found) { print "no slack in the report"; exit 1 } }' $(BUILD)/sta_cal_fit.log
	@grep -E "Chip area" $(BUILD)/yosys_cal_fit.log | tail -1

$(BUILD)/cal_fit.v: synth_cal_fit.tcl abc.constr $(RTL)/cal_fit.sv
	@mkdir -p $(BUILD)
	TMPDIR=/tmp OUT=$@ TARGET_PS=18000 $(YOSYS) -q -l $(BUILD)/yosys_cal_fit.log -c synth_cal_fit.tcl

$(BUILD)/sta_cal_fit.log: $(BUILD)/cal_fit.v sta_cal_fit.tcl half_period.sdc
	NETLIST=$< $(STA) -no_init -exit sta_cal_fit.tcl > $@ 2>&1 || { cat $@; exit 1; }

clean:
	rm -rf $(BUILD)
