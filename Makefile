# alabq build

PDK_ROOT ?=
PDK      := $(PDK_ROOT)/sky130A
LIBERTY  := $(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELLS    := $(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

YOSYS    ?= yosys
PYTHON   ?= python3
PYTHON_EXE ?= python3

BUILD    := build
SAR      := $(BUILD)/sar
SAR_RTL  := rtl/alabq_sar.sv

.PHONY: help sar clean check-sar layout check-layout extracted

help:
	@echo "Targets:"
	@echo "  channel    the whole channel at tt: calibration search, then a 20 MHz tone"
	@echo "  test       build, unit tests, then signoff run on every configuration"
	@echo "  sim        one bench at one corner (BENCH=response CORNER=ss_cold)"
	@echo "  flow       the logic through the OpenROAD flow (FLOW_HOME), then its route and timing figures"
	@echo "  slow-ramp  the calibration path with a 100 us supply ramp, reset released at 1.4 V"
	@echo "  crossed    short and calibrated benches at the crossed corners, into doc/crossed.md"
	@echo "  source-range  every figure at tt over a grid of mixer source R and C"
	@echo "  blocker-records  1 dB blocker points on transistors at three corners, into doc/blocker-records.md"
	@echo "  plots      datasheet curves from the last sign-off run (needs matplotlib)"
	@echo "  rc-check   extract the core with wiring resistance, solve its nets and compare both netlists"
	@echo "             at tt, ss_cold and ff_hot, into doc/rc-check.md"
	@echo "  model-records  model bench at three corners, then the model's tone sweep and blocker"
	@echo "             compression into doc/model-records.md (needs matplotlib)"
	@echo "  layout     draw alabq_biquad and alabq_ncap into $(BUILD)/layout and doc/core.png"
	@echo "             (PYTHON_EXE must have the klayout module)"
	@echo "  sar        synthesise $(SAR_RTL) to sky130_fd_sc_hd and write"
	@echo "             $(SAR)/alabq_sar.v and its SPICE view $(SAR)/alabq_sar.sp"
	@echo "  clean      remove $(BUILD)"
	@echo "PDK_ROOT must point to the directory that holds sky130A."

# Logic: mapped netlist, then the SPICE view with the kit's cells
sar: $(SAR)/alabq_sar.v | check-sar
	@$(PYTHON) scripts/sar_spice.py $< $(CELLS) $(SAR)/alabq_sar.sp \
	  --bench-cell sky130_fd_sc_hd__inv_2 --bench-cell sky130_fd_sc_hd__buf_2
	@echo "sar: wrote $(SAR)/alabq_sar.sp"

# Abc can hang when TMPDIR is long and no terminal is set, so the synthesis gets a short one.
$(SAR)/alabq_sar.v: $(SAR_RTL) scripts/sar_synth.tcl scripts/sar_muxflops.v | check-sar
	@mkdir -p $(SAR)
	@echo "sar: synthesising $(SAR_RTL), log in $(SAR)/yosys.log"
	@temporary=$$(mktemp -d /tmp/alabq.XXXXXX) && \
	  TMPDIR=$$temporary SAR_LIBERTY=$(LIBERTY) SAR_RTL=$(SAR_RTL) \
	  SAR_FLOPS=scripts/sar_muxflops.v SAR_NETLIST=$@.part \
	  $(YOSYS) -q -l $(SAR)/yosys.log -c scripts/sar_synth.tcl; \
	  status=$$?; rm -rf $$temporary; exit $$status
	@mv $@.part $@

check-sar:
	@command -v $(YOSYS) >/dev/null 2>&1 || \
	  { echo "error: $(YOSYS) not found (Yosys with read_slang is needed)" >&2; exit 1; }
	@command -v $(PYTHON) >/dev/null 2>&1 || \
	  { echo "error: $(PYTHON) not found" >&2; exit 1; }
	@test -n "$(PDK_ROOT)" || \
	  { echo "error: PDK_ROOT is not set" >&2; exit 1; }
	@test -f $(LIBERTY) || \
	  { echo "error: $(LIBERTY) not found, check PDK_ROOT" >&2; exit 1; }
	@test -f $(CELLS) || \
	  { echo "error: $(CELLS) not found, check PDK_ROOT" >&2; exit 1; }

clean:
	rm -rf $(BUILD)

# Core layout: the biquad and the negative capacitance, each with its trim banks
layout: check-layout
	@$(PYTHON_EXE) layout/core.py

check-layout:
	@command -v $(PYTHON_EXE) >/dev/null 2>&1 || \
	  { echo "error: $(PYTHON_EXE) not found; set PYTHON_EXE to a Python with the klayout module" >&2; exit 1; }
	@$(PYTHON_EXE) -c "import klayout.db, klayout.lay" 2>/dev/null || \
	  { echo "error: $(PYTHON_EXE) has no klayout module; set PYTHON_EXE to one that has (pip install klayout)" >&2; exit 1; }

# Extracted core with its fingers merged, which the channel configuration simulates
# Each drawn block's own configuration has no extracted key, so Magic's netlist comes from it.
EXTRACTED := $(BUILD)/extracted

extracted: layout | check-sim
	@for cell in alabq_biquad alabq_ncap; do \
	  $(SIGNOFF) extract signoff/$$cell.toml $$cell || exit 1; \
	  $(PYTHON) scripts/merge_fingers.py $(EXTRACTED)/$$cell.spice $(EXTRACTED)/$$cell.merged.spice || exit 1; \
	done

# Benches and sign-off
CONFIG   ?= signoff/alabq.toml
BENCH    ?= channel
CORNER   ?= tt
SIGNOFF  ?= signoff

.PHONY: test channel sim flow slow-ramp crossed source-range model-records blocker-records plots datasheet check-sim check-run unit signoff-run rc-check

check-sim:
	@command -v ngspice >/dev/null 2>&1 || { echo "error: ngspice not found" >&2; exit 1; }
	@command -v $(SIGNOFF) >/dev/null 2>&1 || \
	  { echo "error: $(SIGNOFF) not found; it is the project's sign-off tool and must be installed" >&2; exit 1; }

# The whole channel at tt: search, then the tones
channel: sar extracted | check-sim
	@$(SIGNOFF) sim $(CONFIG) channel --corner tt

# One bench at one corner
sim: sar extracted | check-sim
	@$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# The logic through the OpenROAD flow, on two cores
flow: sar
	@sh scripts/flow.sh

# The channel with a 100 us supply ramp; slow, so not part of the tests
slow-ramp: sar extracted | check-sim
	@$(SIGNOFF) sim $(CONFIG) ramp --corner tt --samples 0 --out $(BUILD)/ramp

# Crossed corners, outside the sign-off: every short bench and the calibrated ones
CROSSED_CORNERS := ss_hot ff_cold ff_lowv_hot sf fs ss_cold_rc_low ss_hot_rc_low ff_hot_rc_high ff_cold_rc_high ff_lowv_hot_rc_high

crossed: sar extracted | check-sim
	@CORNERS="$(CROSSED_CORNERS)" sh scripts/crossed.sh
	@$(PYTHON) scripts/crossed.py --logs $(BUILD)/crossed --out doc/crossed.md --corners "$(CROSSED_CORNERS)" \
	  --run "make crossed (signoff sim scripts/crossed.toml) of $$(date -u +%Y-%m-%d) at commit $$(git rev-parse --short HEAD)"

# Mixer source range at tt with the calibrated code
source-range: sar extracted | check-sim
	@$(SIGNOFF) sim $(CONFIG) source --corner tt --samples 0 --out $(BUILD)/source
	@{ echo "# Mixer source range"; echo; \
	  echo "Every row's figure at tt with the calibrated code, for each mixer source resistance (across"; \
	  echo "the inputs) and capacitance (each input to ground). Written by \`make source-range\` on"; \
	  echo "$$(date -u +%Y-%m-%d) at commit $$(git rev-parse --short HEAD)."; echo; \
	  cat $(BUILD)/source/spec/source/tt/source_range.md; } > doc/source-range.md
	@echo "source-range: wrote doc/source-range.md"

# Tests of the logic and of the figure code
unit:
	@echo "test: figure code"
	@$(PYTHON) -m pytest -q tests
	@echo "test: logic"
	@sh tests/sar/run.sh
	@echo "test: logic reset with unknown inputs"
	@$(PYTHON) scripts/sar_bench.py reset --strict --out $(SAR)/reset

# Sign-off on every configuration
signoff-run: sar extracted | check-sim
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "test: signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

test: sar unit signoff-run

# Records on the model: fit at each corner, then the long tone sweep and blocker compression
MODEL_CORNERS := tt ss_cold ff_hot

model-records: sar extracted | check-sim
	@command -v iverilog >/dev/null 2>&1 || { echo "error: iverilog not found" >&2; exit 1; }
	@for corner in $(MODEL_CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) model --corner $$corner --samples 0 --out $(BUILD)/model/$$corner || exit 1; \
	done
	@$(PYTHON) scripts/model_records.py --runs $(BUILD)/model --corners "$(MODEL_CORNERS)" --out doc \
	  --run "model bench by signoff sim at each corner, then scripts/model_records.py, $$(date -u +%Y-%m-%d) at commit $$(git rev-parse --short HEAD)"

# Blocker sweep on transistors at three corners, outside the tests: about 30 CPU-minutes a corner
BLOCKER_CORNERS := tt ss_cold ff_hot

blocker-records: sar extracted | check-sim
	@for corner in $(BLOCKER_CORNERS); do \
	  echo "blocker-records: sweep at $$corner"; \
	  $(SIGNOFF) sim scripts/blocker.toml blocker_sweep --corner $$corner --samples 0 \
	    --out $(BUILD)/blocker/$$corner > $(BUILD)/blocker-$$corner.log 2>&1 & \
	done; wait
	@$(PYTHON) scripts/blocker_records.py --runs $(BUILD)/blocker --corners "$(BLOCKER_CORNERS)" --out doc \
	  --run "make blocker-records (signoff sim scripts/blocker.toml) of $$(date -u +%Y-%m-%d) at commit $$(git rev-parse --short HEAD)"

# Wiring resistance of the drawn core, outside the tests: RC extraction, each net's resistor
# network, then both netlists at three corners with each corner's searched code held
rc-check: sar extracted | check-sim
	@$(PYTHON) scripts/rc_check.py \
	  --run "make rc-check (scripts/rc_check.py) of $$(date -u +%Y-%m-%d) at commit $$(git rev-parse --short HEAD)"

# Datasheet curves and the model's records, all from the last sign-off run, which RUN names
RUN_CORNERS := tt ss_cold ff_hot

plots: | check-run
	@$(PYTHON) scripts/plots.py --run "$(RUN)" --response $(BUILD)/signoff/alabq/spec/response/tt \
	  --channel $(BUILD)/signoff/alabq/spec/channel/tt --out doc \
	  $(foreach corner,$(RUN_CORNERS),--corner $(corner)=$(BUILD)/signoff/alabq/spec/response/$(corner)) \
	  --intermod $(BUILD)/signoff/alabq/spec/intermod/tt \
	  $(foreach corner,$(RUN_CORNERS),--model $(corner)=$(BUILD)/signoff/alabq/spec/model/$(corner))
	@$(PYTHON) scripts/model_records.py --runs $(BUILD)/signoff/alabq --pattern "{runs}/spec/model/{corner}" \
	  --corners "$(RUN_CORNERS)" --out doc --run "$(RUN)"

check-run:
	@test -n "$(RUN)" || { echo "error: set RUN to the words that name the sign-off run in build/signoff," \
	  "such as RUN=\"signoff run signoff/alabq.toml of 2026-12-21 at commit abc1234\"" >&2; exit 1; }

# Datasheet table from the last sign-off run, with the curves of make plots from the same run
datasheet: | check-run
	@$(PYTHON) scripts/datasheet.py --runs $(BUILD)/signoff/alabq --layout $(BUILD)/layout \
	  --run "$(RUN)" $(if $(COMMIT),--commit $(COMMIT))
