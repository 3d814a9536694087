# Arkramp build and test targets

STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

.PHONY: all density long crossings rtl synth gates layout layout-picture logic-test logic-figures logic-test-gates script-test signoff test

# whole modulator at typical, 4 MHz, +1/2 full scale
all: density

# The deck reports every 16 samples; the loop prints those lines while the run goes on.
density: rtl
	@rm -rf build/density
	@signoff sim benches/long.toml density --corner tt --at fs_mhz=4 --at input_fs=0.5 -j 1 \
	    --out build/density > build/density.log 2>&1 & \
	pid=$$!; shown=0; \
	while kill -0 $$pid 2>/dev/null; do \
	    sleep 10; \
	    lines=$$(cat build/density/spec/density/*/run.log 2>/dev/null | grep -c '^progress:'); \
	    if [ "$$lines" -gt "$$shown" ]; then \
	        cat build/density/spec/density/*/run.log | grep '^progress:' | tail -n +$$((shown + 1)); \
	        shown=$$lines; \
	    fi; \
	done; \
	wait $$pid; status=$$?; cat build/density.log; exit $$status

# The density rows that CI does not run to the end, at every corner and rate of their rows.
# Hours, not minutes: see the design notes' timed run.
long: rtl
	signoff sim benches/long.toml density --out build/long/density -j 4

# Each block's shortest bench once at each crossing corner, no mismatch samples; the
# comparator's offset and the common-mode bench, the longest, at 4 MHz only.
# Outside CI: about 40 minutes on 8 cores.
CROSSINGS := ss_hv_cold ff_lv_hot ss_bcs ff_wcs
CROSSING_BENCHES := startup quantizer stability switch_resistance hold transfer noise
CROSSING_BENCHES_4MHZ := offset common_mode
CROSSING_JOBS := 2

crossings: rtl gates
	@mkdir -p build/crossings
	@pids=""; for corner in $(CROSSINGS); do \
	    ( status=0; \
	      signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 \
	        -j $(CROSSING_JOBS) --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1 || status=1; \
	      signoff sim benches/crossings.toml $(CROSSING_BENCHES_4MHZ) --corner $$corner --at fs_mhz=4 \
	        --samples 0 -j $(CROSSING_JOBS) --out build/crossings/$$corner-4mhz >> build/crossings/$$corner.log 2>&1 || status=1; \
	      exit $$status ) & \
	    pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(CROSSINGS); do echo "== $$corner"; grep -E '^row|ERROR' build/crossings/$$corner.log; done; \
	exit $$status

# what CI runs
test: rtl gates layout logic-test script-test signoff

script-test:
	tclsh tests/figures_test.tcl
	tclsh tests/open_loop_test.tcl

# Integrator 1's own run (its transfer row and three faults, six transfer runs) goes
# beside the modulator's, whose last half hour holds only the power and common-mode runs.
# Its output follows the modulator's.
signoff: rtl gates layout
	@signoff run -j 3 signoff/integrator1.toml > build/signoff_integrator1.log 2>&1 & pid=$$!; \
	echo "== signoff run signoff/arkramp.toml"; status=0; \
	signoff run signoff/arkramp.toml || status=1; \
	wait $$pid || status=1; \
	echo "== signoff run signoff/integrator1.toml"; cat build/signoff_integrator1.log; \
	exit $$status

build:
	mkdir -p build

# integrator 1 as drawn

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/integrator1.gds

# Magic goes on past a Tcl error, so the target checks that the GDS was written.
build/layout/integrator1.gds: $(wildcard layout/*.tcl) | build
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/integrator1.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; echo "layout: $@ not written"; exit 1; }

# The drawn cell's picture, committed with this rule (KLayout's layer colours)
layout-picture: build/layout/integrator1.gds
	GDS=$< OUT=doc/integrator1_layout.png klayout -zz -r scripts/layout_picture.py

# phase controller

rtl: build/phase_controller.vvp

build/phase_controller.vvp: rtl/phase_controller.sv | build
	iverilog -g2012 -o $@ $<

synth: build/phase_controller_synth.v

build/phase_controller_synth.v: rtl/phase_controller.sv scripts/synth_phase_controller.tcl scripts/sg13g2_set_flops.v | build
	TMPDIR=/tmp yosys -q -l build/phase_controller_synth.log -c scripts/synth_phase_controller.tcl

gates: build/phase_controller_gates.spice

build/phase_controller_gates.spice: build/phase_controller_synth.v scripts/write_phase_controller_spice.tcl
	tclsh scripts/write_phase_controller_spice.tcl $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

build/phase_controller_tb.vvp: rtl/phase_controller.sv tests/logic/phase_controller_tb.sv | build
	iverilog -g2012 -o $@ $^

build/phase_controller_reset_tb.vvp: rtl/phase_controller.sv tests/logic/phase_controller_reset_tb.sv | build
	iverilog -g2012 -o $@ $^

logic-test: build/phase_controller_tb.vvp build/phase_controller_reset_tb.vvp
	vvp -n build/phase_controller_tb.vvp
	vvp -n build/phase_controller_reset_tb.vvp

# figures for the sign-off's logic rows
logic-figures: build/phase_controller_tb.vvp build/phase_controller_reset_tb.vvp
	@tclsh scripts/logic_bench.tcl

# The same benches on the synthesised netlist. Icarus reports every specify path of the
# cell models that it can't use, so its messages go to a log that is shown on failure.
GATE_MODELS := $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v

build/phase_controller_gates_tb.vvp: build/phase_controller_synth.v tests/logic/phase_controller_tb.sv
	iverilog -g2012 -o $@ $^ $(GATE_MODELS) 2> $@.log || { cat $@.log; exit 1; }

build/phase_controller_gates_reset_tb.vvp: build/phase_controller_synth.v tests/logic/phase_controller_reset_tb.sv
	iverilog -g2012 -o $@ $^ $(GATE_MODELS) 2> $@.log || { cat $@.log; exit 1; }

logic-test-gates: build/phase_controller_gates_tb.vvp build/phase_controller_gates_reset_tb.vvp
	vvp -n build/phase_controller_gates_tb.vvp
	vvp -n build/phase_controller_gates_reset_tb.vvp
