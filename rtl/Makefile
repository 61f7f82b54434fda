# bamtune logic: build the d_cosim wrapper for ngspice (Icarus).
#   make -C rtl cosim PARAMS="-Pbamtune_cosim.FCW=12 -Pbamtune_cosim.PSTEP=6" OUT=/abs/path.vvp
#   make -C rtl lint        (Verilator lint of the logic)
IVERILOG ?= iverilog
VERILATOR ?= verilator
PARAMS ?=
OUT ?= $(CURDIR)/build/bamtune_cosim.vvp

LOGIC_SRC = bamtune_logic.sv regs.sv sequencer.sv calib.sv cal_fit.sv tcpc.sv phase_detect.sv loop_filter.sv \
            code_map.sv lock_detect.sv
HDR = bamtune_defs.svh

.PHONY: cosim lint clean
cosim: $(OUT)

$(OUT): bamtune_cosim.sv $(LOGIC_SRC) $(HDR) FORCE
	@mkdir -p $(dir $(OUT))
	$(IVERILOG) -g2012 -I$(CURDIR) -s bamtune_cosim $(PARAMS) -o $(OUT) bamtune_cosim.sv $(LOGIC_SRC)

lint:
	$(VERILATOR) --lint-only -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL -Wno-WIDTHEXPAND \
	  -Wno-WIDTHTRUNC -I$(CURDIR) --top-module bamtune_logic $(LOGIC_SRC)

clean:
	rm -rf build

FORCE:
