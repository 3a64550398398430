PYTHON ?= python3
KIT_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CONFIG := signoff/receiver.toml
RUNS := runs/receiver_runs.toml
CORNERS := tt,ss_cold,ss_hot,ff_hot
RECEIVER_CORNERS := $(CORNERS),ff_lowv
JOBS ?= 2
CROSSINGS := ss_cold_lowrc,ff_lowv,sf_lowv_cold,sf_highv_hot,fs_lowv_cold,fs_highv_hot

.PHONY: all logic layout tables light light-burst test demo signoff clean run-overload run-wake-long run-clock run-powerup run-offset-wake run-acq-phase run-wake-rx run-crossings run-dsc-trip run-pd-glitch run-burst-cid run-burst-top run-burst-settle run-prbs15 run-cosim-compare run-ceilings run-burst-wake run-ocl-window plots

all: logic layout

logic: build/logic/cpr_wake_seq.spice build/logic/cpr_wake_seq_cosim.vvp

build/logic/sc_hd_tt.lib: $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
	mkdir -p build/logic
	cp $< $@

build/logic/cpr_wake_seq.v: logic/cpr_wake_seq.sv logic/synth.ys build/logic/sc_hd_tt.lib
	TMPDIR=/tmp yosys -q -l build/logic/synth.log logic/synth.ys

build/logic/cpr_wake_seq.spice: build/logic/cpr_wake_seq.v logic/netlist_to_spice.py
	$(PYTHON) logic/netlist_to_spice.py $< $(KIT_HD)/spice/sky130_fd_sc_hd.spice $@

# The gate netlist as an Icarus image for ngspice's d_cosim (benches/lib/cpr_top_cosim.sp). The
# flops need a delay of their own, or the synchroniser's second flop races the first.
build/logic/cpr_wake_seq_cosim.vvp: build/logic/cpr_wake_seq.v logic/cpr_wake_seq_cosim.v
	iverilog -g2012 -DFUNCTIONAL '-DUNIT_DELAY=#0.1' -s cpr_wake_seq_cosim -o $@ \
		$(KIT_HD)/verilog/primitives.v $(KIT_HD)/verilog/sky130_fd_sc_hd.v $< logic/cpr_wake_seq_cosim.v

tables:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/inverter_delay.py

# The light stimulus is committed; this target writes it again. Its 24 periods (7.6 us) cover
# the longest deck; a shorter run uses the same file.
light:
	$(PYTHON) tools/prbs.py benches/lib/prbs7_light.sp

# The burst benches' light is committed as well; this target writes it again.
light-burst:
	$(PYTHON) tools/prbs.py benches/lib/burst_light.sp --pattern burst --start-ns 20 --bits 160
	$(PYTHON) tools/prbs.py benches/lib/burst_cid_light.sp --pattern burst --identical 72 --start-ns 20 --bits 240
	$(PYTHON) tools/prbs.py benches/lib/burst_top_light.sp --pattern burst --start-ns 2003 --bits 160
	$(PYTHON) tools/prbs.py benches/lib/burst_light_delayed.sp --pattern burst --start-ns 20 --bits 160 --delayed

# every configuration in signoff/, each to its own verdict; .ci/run counts one verdict for
# each configuration that stands there
CONFIGS := signoff/receiver.toml signoff/tia_core.toml

test: all
	$(PYTHON) -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

demo: all
	signoff sim $(CONFIG) wake --corner tt --at ipp=1e-5

# design runs, recorded in doc/design_runs.rst
run-overload: all
	signoff sim $(RUNS) overload --corner tt --out build/signoff/run-overload

run-wake-long: all
	signoff sim $(RUNS) wake_long --corner tt --at ipp=1e-5,2e-4 --out build/signoff/run-wake-long

run-clock: all
	signoff sim $(RUNS) wake_stress --corner tt --at ipp=1e-5,2e-4 --at tclk=2.5e-8,1.818e-8 --out build/signoff/run-clock

run-powerup: all
	signoff sim $(RUNS) powerup --corner tt --at ipp=1e-5 --out build/signoff/run-powerup

run-offset-wake: all
	signoff sim $(RUNS) wake_stress --corner tt --at ipp=1e-5 --at vos=10m,-10m --out build/signoff/run-offset-wake

# PD released at four points a quarter of the PRBS7 period apart
run-acq-phase: all
	signoff sim $(RUNS) wake_stress --corner tt --at ipp=1e-5,2e-4 --at trel=50n,130n,210n,290n --out build/signoff/run-acq-phase

# the eye after READY on cpr_rx with the sequencer's timing: the release phases at tt and both
# clock ends, the corners at the worst phase, and ten mismatch samples at 55 MHz
WAKE_RX_PHASE ?= 130n
run-wake-rx: all
	signoff sim $(RUNS) wake_rx --corner tt --at ipp=1e-5 --at tclk=18.182n,25n --at trel=50n,130n,210n,290n \
		--samples 0 -j $(JOBS) --out build/signoff/run-wake-rx-phase
	signoff sim $(RUNS) wake_rx --corner $(RECEIVER_CORNERS) --at ipp=1e-5,2e-4 --at tclk=18.182n,25n \
		--at trel=$(WAKE_RX_PHASE) --samples 0 -j $(JOBS) --out build/signoff/run-wake-rx-corners
	signoff sim $(RUNS) wake_rx --corner tt --at ipp=1e-5 --at tclk=18.182n --at trel=$(WAKE_RX_PHASE) \
		--samples 10 -j $(JOBS) --out build/signoff/run-wake-rx-mismatch

# each block's shortest bench and the eye, once at each crossing of the supply, temperature and
# process ranges; a missed row does not stop the later runs, and the target fails at the end
run-crossings: all
	status=0; \
	signoff sim $(RUNS) start tia_loop cmfb_loop ocl_loop ac noise pd dsc_trip --corner $(CROSSINGS) \
		--samples 0 -j $(JOBS) --out build/signoff/run-crossings || status=1; \
	signoff sim $(RUNS) eye --corner $(CROSSINGS) --at ipp=1e-5,2e-4 --samples 0 -j $(JOBS) \
		--out build/signoff/run-crossings-eye || status=1; \
	signoff sim $(RUNS) pd_glitch --corner $(CROSSINGS) --at phase=3 --at state=1 --samples 0 -j $(JOBS) \
		--out build/signoff/run-crossings-glitch || status=1; \
	exit $$status

run-dsc-trip: all
	signoff sim $(RUNS) dsc_trip --corner $(CORNERS),$(CROSSINGS) --samples 0 -j $(JOBS) --out build/signoff/run-dsc-trip

# PD raised at eight phases of an isolated one and an isolated zero
run-pd-glitch: all
	signoff sim $(RUNS) pd_glitch --corner ss_cold,ff_hot --at phase=0,1,2,3,4,5,6,7 --at state=0,1 --samples 0 -j $(JOBS) \
		--out build/signoff/run-pd-glitch

# cpr_top with its sequencer at both clock ends: a one-clock BURST after the wake-up (at ss_cold
# too), BURST held for 30 clocks, a BURST during the wake-up as well, and PD raised inside the
# fast window
run-burst-top: all
	signoff sim $(RUNS) burst_top --corner tt --at ipp=1e-5 --at tclk=25n,18.182n --at hold=1,30 --samples 0 -j $(JOBS) \
		--out build/signoff/run-burst-top
	signoff sim $(RUNS) burst_top --corner tt --at ipp=1e-5 --at tclk=25n,18.182n --at early=1 --samples 0 -j $(JOBS) \
		--out build/signoff/run-burst-top-early
	signoff sim $(RUNS) burst_top --corner ss_cold --at ipp=1e-5 --at tclk=25n,18.182n --at hold=1 --samples 0 -j $(JOBS) \
		--out build/signoff/run-burst-top-ss-cold
	signoff sim $(RUNS) burst_top_pd --corner tt --at ipp=1e-5 --at tclk=25n --at pdedge=85 --at tend=2.2u --samples 0 \
		--out build/signoff/run-burst-top-pd40
	signoff sim $(RUNS) burst_top_pd --corner tt --at ipp=1e-5 --at tclk=18.182n --at pdedge=115 --at tend=2.2u --samples 0 \
		--out build/signoff/run-burst-top-pd55

# cpr_top with the sequencer on transistors against the co-simulated sequencer, wake bench at tt,
# 10 uA pp, both clock ends, PD released at 50 ns in both (wake_top's own release): every edge
# of ACQ, FAST, SLOW and READY on the same CLK edge, and the eyes after READY within 0.02 UI
COMPARE_POINTS := tt_ipp_1e-05_tclk_2.5e-08_trel_50n tt_ipp_1e-05_tclk_1.8182e-08_trel_50n

run-cosim-compare: all
	signoff sim $(RUNS) wake_top --corner tt --at ipp=1e-5 --at tclk=2.5e-8,1.8182e-8 --at trel=50n --samples 0 -j $(JOBS) \
		--out build/signoff/run-cosim-compare-top
	signoff sim $(RUNS) wake --corner tt --at ipp=1e-5 --at tclk=2.5e-8,1.8182e-8 --at trel=50n --samples 0 -j $(JOBS) \
		--out build/signoff/run-cosim-compare
	status=0; for point in $(COMPARE_POINTS); do \
		$(PYTHON) tools/cosim_compare.py build/signoff/run-cosim-compare-top/spec/wake_top/$$point \
			build/signoff/run-cosim-compare/spec/wake/$$point --threshold 0.9 || status=1; \
	done; exit $$status

# step ceilings of the co-simulated benches: a quarter, half, once and twice the 200 ps ceiling, at tt and ss_cold
run-ceilings: all
	signoff sim $(RUNS) wake --corner tt,ss_cold --at ipp=1e-5 --at ceiling=50p,100p,200p,400p --samples 0 -j $(JOBS) \
		--out build/signoff/run-ceilings-wake
	signoff sim $(RUNS) burst_wake --corner tt,ss_cold --at ceiling=50p,100p,200p,400p --samples 0 -j $(JOBS) \
		--out build/signoff/run-ceilings-burst-wake

# the first burst after a wake-up in the dark at the five corners and both clock ends
run-burst-wake: all
	signoff sim $(RUNS) burst_wake --corner $(RECEIVER_CORNERS) --at ipp=1e-5 --at ipp_prev=0 --at tclk=2.5e-8,1.8182e-8 \
		--samples 0 -j $(JOBS) --out build/signoff/run-burst-wake

# the store's null window: its edges and the pinned level at the window's input, DC sweep
run-ocl-window: all
	signoff sim $(RUNS) ocl_window --corner $(RECEIVER_CORNERS) --samples 0 -j $(JOBS) --out build/signoff/run-ocl-window

# the offset loop's settling in a burst at the five corners, for the four changes of level:
# the uncancelled current and the AGC level when FAST has ended (193.9 ns at 55 MHz)
run-burst-settle: all
	signoff sim $(RUNS) burst_settle --corner $(RECEIVER_CORNERS) --at ipp=1e-5 --at ipp_prev=0,2e-4 --samples 0 -j $(JOBS) \
		--out build/signoff/run-burst-settle-10u
	signoff sim $(RUNS) burst_settle --corner $(RECEIVER_CORNERS) --at ipp=2e-4 --at ipp_prev=0,1e-5 --samples 0 -j $(JOBS) \
		--out build/signoff/run-burst-settle-200u

# a burst whose payload opens with 72 ones, at 10 uA pp after dark and after 200 uA pp
run-burst-cid: all
	signoff sim $(RUNS) burst_cid --corner $(RECEIVER_CORNERS) --at ipp=1e-5 --at ipp_prev=0,2e-4 --samples 0 -j $(JOBS) \
		--out build/signoff/run-burst-cid

# the transistors' eye on the first 1400 bits of PRBS15 at the five corners of the receiver configuration
run-prbs15: all
	signoff sim $(RUNS) prbs15_eye --corner $(RECEIVER_CORNERS) --at ipp=1e-5,2e-4 --samples 0 -j $(JOBS) \
		--out build/signoff/run-prbs15

# The plots in doc/ are written by this target (matplotlib), from fresh runs at tt (the Zt
# curves at every corner). The model's plots come last and fail while the model bench is missing.
PLOT_CORNERS := tt,ss_cold,ss_hot,ff_hot,ff_lowv
MODEL_RUN := build/signoff/plots-model/spec/model/tt

plots: all
	$(PYTHON) tools/plot_layout.py build/layout/cpr_tia.gds doc/cpr_tia_layout.png \
		--title "cpr_tia layout (build/layout/cpr_tia.gds)"
	signoff sim $(CONFIG) eye --corner tt --at ipp=1e-5,2e-4 --samples 0 -j 2 --out build/signoff/plots
	$(PYTHON) tools/plot_eye.py build/signoff/plots/spec/eye/tt_ipp_1e-05/dout.txt doc/eye_tt_10u.png \
		--threshold 0.9 --settle-ns 50 --title "eye bench, tt, 10 uA pp, TIA core extracted"
	$(PYTHON) tools/plot_eye.py build/signoff/plots/spec/eye/tt_ipp_0.0002/dout.txt doc/eye_tt_200u.png \
		--threshold 0.9 --settle-ns 50 --title "eye bench, tt, 200 uA pp, TIA core extracted"
	signoff sim $(CONFIG) ac --corner $(PLOT_CORNERS) --samples 0 -j 2 --out build/signoff/plots-ac
	$(PYTHON) tools/plot_zt.py build/signoff/plots-ac/spec/ac doc/zt_corners.png --corners $(PLOT_CORNERS) \
		--title "ac bench, cpr_rx at 5 uA average, TIA core extracted"
	signoff sim $(CONFIG) wake --corner tt --at ipp=1e-5 --samples 0 --out build/signoff/plots-wake
	$(PYTHON) tools/plot_wake.py build/signoff/plots-wake/spec/wake/tt_ipp_1e-05/wake.txt doc/wake_tt_10u.png \
		--threshold 0.9 --title "wake bench, tt, 10 uA pp, TIA core extracted"
	signoff sim $(RUNS) burst_settle --corner tt --at ipp=1e-5 --at ipp_prev=2e-4 --samples 0 --out build/signoff/plots-burst
	$(PYTHON) tools/plot_burst.py build/signoff/plots-burst/spec/burst_settle/tt_ipp_1e-05_ipp_prev_0.0002 \
		doc/burst_tt_200to10u.png --fast-ns 38.5 183.9 --slow-ns 256.7 --payload-ns 340 \
		--title "burst_settle bench, tt, 200 to 10 uA pp, 55 MHz, TIA core extracted"
	signoff sim $(CONFIG) burst_wake --corner ss_cold --at ipp=1e-5 --at ipp_prev=0 --at tclk=2.5e-8 --samples 0 \
		--out build/signoff/plots-burst-wake
	$(PYTHON) tools/plot_burst_wake.py \
		build/signoff/plots-burst-wake/spec/burst_wake/ss_cold_ipp_1e-05_ipp_prev_0.0_tclk_2.5e-08/probe.txt \
		doc/burst_wake_ss_cold.png --title "burst_wake bench, ss_cold, dark to 10 uA pp, 40 MHz, TIA core extracted"
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/signoff/plots-model
	$(PYTHON) tools/plot_eye.py $(MODEL_RUN)/model_eye_10u.txt doc/model_eye_tt_10u.png --threshold 0 \
		--settle-ns 50 --title "model, first 1400 bits of PRBS15, tt, 10 uA pp"
	$(PYTHON) tools/plot_eye.py $(MODEL_RUN)/model_eye_200u.txt doc/model_eye_tt_200u.png --threshold 0 \
		--settle-ns 50 --title "model, first 1400 bits of PRBS15, tt, 200 uA pp"
	$(PYTHON) tools/plot_ber.py $(MODEL_RUN)/ber_oma.txt doc/model_ber_tt.png --title "model, tt, noise from .noise"

# doc/datasheet_tables.rst from a whole sign-off run, for example the one that make test leaves
# in build/signoff: make datasheet RUN_NAME="the sign-off run of commit abc1234"
.PHONY: datasheet
SIGNOFF_RUN ?= build/signoff

datasheet:
	@test -n "$(RUN_NAME)" || { echo "make datasheet: RUN_NAME must name the run" >&2; exit 1; }
	$(PYTHON) tools/datasheet_tables.py --receiver-run $(SIGNOFF_RUN)/receiver --core-run $(SIGNOFF_RUN)/tia_core \
		--run "$(RUN_NAME)" -o doc/datasheet_tables.rst

clean:
	rm -rf build

# TIA core layout: the kit's Magic generators write the devices, layout/cpr_tia.py places and wires them
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/cpr_tia.gds

build/layout/devices.txt: design/cpr_tia.sp layout/cpr_tia.py
	$(PYTHON) layout/cpr_tia.py --list

build/layout/cells.stamp: build/layout/devices.txt layout/devices.tcl
	rm -rf build/layout/magic build/layout/cells
	mkdir -p build/layout/magic build/layout/cells
	cd build/layout/magic && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/devices.tcl > ../magic.log 2>&1
	! grep -i "error\|fail" build/layout/magic.log
	touch $@

build/layout/cpr_tia.gds: build/layout/cells.stamp layout/cpr_tia.py design/cpr_tia.sp
	$(PYTHON) layout/cpr_tia.py

# sequencer testbench and stock OpenROAD flow, the same scripts that the logic and flow benches run
.PHONY: logic-bench flow
logic-bench: logic
	logic/run_bench.sh

flow:
	logic/flow.sh

# Verilog-A model of the receiver, compiled for ngspice
OPENVAF ?= openvaf

.PHONY: model
all: model
model: build/model/cpr_rx.osdi

build/model/cpr_rx.osdi: model/cpr_rx.va
	mkdir -p build/model
	$(OPENVAF) $< -o $@

# The model's eye against the transistors' on the first 1400 bits of PRBS15 at tt, both light
# levels; recorded in doc/design_runs.rst. The light file is committed; light15 writes it again.
.PHONY: run-model-prbs15 light15
light15:
	$(PYTHON) tools/prbs.py benches/lib/prbs15_light.sp --pattern prbs15 --bits 1400

run-model-prbs15: all
	signoff sim $(RUNS) prbs15_eye --corner tt --at ipp=1e-5,2e-4 --samples 0 -j $(JOBS) --out build/signoff/run-model-prbs15
	signoff sim $(RUNS) model --corner tt --out build/signoff/run-model-prbs15-model

# The model's burst settling against the transistors' at tt, at 10 uA pp after dark and after
# 200 uA pp; recorded in doc/design_runs.rst. burst_settle is the burst bench with the
# correction current probed.
.PHONY: run-model-burst
run-model-burst: all
	signoff sim $(RUNS) burst_settle --corner tt --at ipp=1e-5 --at ipp_prev=0,2e-4 --samples 0 -j $(JOBS) \
		--out build/signoff/run-model-burst
	signoff sim $(RUNS) model --corner tt --out build/signoff/run-model-burst-model
