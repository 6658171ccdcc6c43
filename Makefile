# ==============================================================================
# Makefile  simulation, tests and sign-off of asapulse
# ==============================================================================

CORNER  ?= typ
CORNERS := typ slow fast
CONFIG  := signoff/asapulse.toml
PYTHON  ?= python3

.PHONY: sim corner core layout top layout_pngs test signoff we_fixture crossings overload open short

# channel bench at one corner: says what it runs and how long it takes,
# ends with a summary, and fails only on a failed simulation or on a missed
# row that is neither a stretch row nor in signoff/pending
sim: corner layout
	$(PYTHON) -m asapulse.sim_run $(CORNER)

corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "error: unknown corner '$(CORNER)'; valid corners are: $(CORNERS)" >&2; exit 2;; esac

# core layout, drawn by its gdstk script with the kit's PCells
core:
	$(PYTHON) layout/core.py

# every drawn block: the core and the blocks beside it, one gdstk script
# each, into build/layout/BLOCK.gds, then the channel's top
BLOCKS := bias pstat_ota we_ota level_shifter up_shifter
layout: core
	@for block in $(BLOCKS); do \
	  echo "$(PYTHON) layout/$$block.py"; $(PYTHON) layout/$$block.py || exit 1; \
	done
	$(PYTHON) layout/top.py

# the channel's top alone, which draws its blocks again inside it
top:
	$(PYTHON) layout/top.py

# PNGs of the layouts for the docs
doc/core_layout.png: core
	klayout -zz -r layout/render.py -rd gds=build/layout/core.gds -rd out=$@ \
	  -rd width=1000 -rd height=520
BLOCK_PNGS := $(BLOCKS:%=doc/%_layout.png)
layout_pngs: $(BLOCK_PNGS) doc/ca_channel_layout.png
doc/ca_channel_layout.png: layout
	klayout -zz -r layout/render.py -rd gds=build/layout/ca_channel.gds -rd out=$@ \
	  -rd width=620 -rd height=800
$(BLOCK_PNGS): doc/%_layout.png: layout
	klayout -zz -r layout/render.py -rd gds=build/layout/$*.gds -rd out=$@ \
	  -rd width=640 -rd height=480

# measurement tests
test:
	$(PYTHON) -m pytest -q tests

# every sign-off configuration
signoff: layout
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

# ------------------------------------------------------------------------------
# Records outside CI
# ------------------------------------------------------------------------------

RECORD := $(PYTHON) -m asapulse.record

# WE loop on the electrical test fixture, swept down to the pad alone
we_fixture: layout
	$(RECORD) we_fixture --title "WE loop on the electrical test fixture" \
	  --intro "Phase margin of the WE loop with a current source into WE and a dummy cell of RSD in series with CWE beside the 2 pF pad, RE tied to CE." \
	  --at cwe=0,10p,33p,100p,220p,470p,1n,2.2n,4.7n,10n --at rsd=1m,1k --at iwe=10n,40n,1u

# shortest bench of each block at the crossings of the ranges
# (slow, ss at 3.0 V and 0 C with wcs passives, is a crossing of the
# dead-time cancellation too, and is run here beside the others)
CROSSINGS := ss_3v0_85c,ff_3v0_85c,ff_3v6_0c,ss_3v0_85c_bcs,ff_3v6_0c_wcs,slow,ss_fast_passives,ff_slow_passives
crossings: layout
	$(RECORD) pstat_loop we_loop core_tb --label crossings --corners $(CROSSINGS) \
	  --title "Crossings of the ranges" \
	  --intro "The shortest bench of each block at slow and fast transistors at 3.0 V and 85 C, fast at 3.6 V and 0 C, slow transistors hot with fast passives and fast transistors cold with slow passives (the crossings of the dead-time cancellation, with slow), and slow and fast transistors with the opposite resistors and MIM at 0 C and 85 C. core_tb carries the level shifter as the comparator's load and runs 10 nA to 1 uA: lin_10n_pct is the stretch row's figure (line from 10 nA to 1 uA, share of each reading), td_40n_ns to td_1u_ns the remaining dead time at each current of the five-point line, and every bench carries the bias cell."

# abnormal electrode at 1 uA: applied at 100 us, removed at 200 us
FAULT := $(RECORD) electrode_fault --title
overload: layout
	$(FAULT) "Overload of 3 uA into WE" --label overload --at iovl=2u \
	  --intro "The sensor current steps from 1 uA to 3 uA at 100 us and back at 200 us."
open: layout
	$(FAULT) "WE open" --label open --at open=1 \
	  --intro "The WE pin is cut from the electrode from 100 us to 200 us."
short: layout
	$(FAULT) "WE shorted to CE" --label short --at short=1 --at tstop=1.5m \
	  --intro "WE is tied to CE through 10 ohm from 100 us to 200 us; the run goes on to 1.5 ms, because the electrode's double layer relaxes slowly after the short."

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------
# Each datasheet record runs one corner a target (NAME_typ, NAME_slow,
# NAME_fast, each writing doc/records/NAME_CORNER.md), so that make without
# -j runs one ngspice at a time. make datasheet only collects the last
# sign-off runs and the records, and reruns nothing.

.PHONY: datasheet power_blocks noise supply loop_curves psrr

datasheet:
	$(PYTHON) -m asapulse.datasheet

power_blocks: $(CORNERS:%=power_blocks_%)
noise:        $(CORNERS:%=noise_%)
supply:       $(CORNERS:%=supply_%)
loop_curves:  $(CORNERS:%=loop_curves_%)
	$(PYTHON) -m asapulse.datasheet_curves
psrr:         $(CORNERS:%=psrr_%)
	$(PYTHON) -m asapulse.datasheet_psrr collect

# supply current of each block, oscillating at 1 uA
power_blocks_%: layout
	$(RECORD) power_blocks --label $@ --corners $* \
	  --title "Supply current of each block at 1 uA, $*" \
	  --intro "Mean supply current and power of each block over the steady periods at 1 uA into WE, each block on its own VDDA meter; the level shifter draws from VDDL, and the up-shifter, its latch on VDDA, only gates from it."

# front-end current noise and comparator noise, from .noise
noise_%: layout
	$(RECORD) noise --label $@ --corners $* \
	  --title "Noise estimate from .noise, $*" \
	  --intro "Small-signal noise about a DC point: the current into RAMP, held at 1.0 V with EN high, at 40 nA and 1 uA, and the comparator's input noise 1 mV below its upper trip, with EN low so that the reference stays at V1. Figures in pA, uV and ns; shares in % of the current noise that one period sees."

# period at 1 uA against VDDA, held at three levels and stepped by 100 mV
supply_%: layout
	$(RECORD) supply --label $@ --corners $* \
	  --title "Period against VDDA at 1 uA, $*" \
	  --intro "The period at 1 uA with VDDA held at 3.0, 3.3 and 3.6 V at the corner's process and temperature, and across a 100 mV step of VDDA in 1 us toward 3.3 V."

# WE pin and RAMP currents per volt of VDDA, small signal
psrr_%: layout
	$(RECORD) psrr --label $@ --corners $* \
	  --title "WE pin and RAMP currents against VDDA, $*" \
	  --intro "Small-signal WE pin current and RAMP current (RAMP held at 1.0 V, EN high) per volt of VDDA from 10 Hz to 1 MHz, at 40 nA and 1 uA into 2 nF with both loops closed; peaks over that band, spot values, and RE's movement at 100 kHz in mV a volt."

# loop gain curves of both loops at the points of their rows
loop_curves_%: layout
	$(RECORD) loop_curves_pstat loop_curves_we --label $@ --corners $* \
	  --title "Loop gain curves, $*" \
	  --intro "Phase margin (pm, degrees) and unity crossing (fc, kHz) of each curve, by Cdl and WE current as in the figure's name."

# ------------------------------------------------------------------------------
# Period counter
# ------------------------------------------------------------------------------

.PHONY: counter flow

# testbench and reset test in Icarus
counter:
	SIGNOFF_DIR=build/counter/tb sh tb/counter_tb.sh
	SIGNOFF_DIR=build/counter/reset sh tb/counter_reset.sh

# stock OpenROAD flow, routed and timed at the slow and fast corners
flow:
	SIGNOFF_DIR=build/counter/flow sh flow/counter_flow.sh

# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

.PHONY: model model_sweep model_pvt

MODEL_DIR := build/model

# Verilog-A model compiled by OpenVAF, and its parameters at CORNER from that
# corner's block runs, as a .model card
model: corner layout
	mkdir -p $(MODEL_DIR)
	openvaf model/asapulse_channel.va -o $(MODEL_DIR)/asapulse_channel.osdi
	signoff sim records/model.toml model_condition --corner $(CORNER) \
	  --out $(MODEL_DIR)/$(CORNER)
	cp $(MODEL_DIR)/$(CORNER)/spec/model_condition/$(CORNER)/asapulse_channel.mod \
	  $(MODEL_DIR)/asapulse_channel_$(CORNER).mod

# model from 10 nA to 3 uA, 30 log-spaced points, into doc/records
model_sweep: corner layout
	$(PYTHON) -m asapulse.model_record sweep --corner $(CORNER)

# model bench at 0, 27 and 85 C and VDDA of 3.0, 3.3 and 3.6 V, into doc/records
model_pvt: layout
	$(PYTHON) -m asapulse.model_record pvt --corner typ

# ------------------------------------------------------------------------------
# Abstract view and antenna rules
# ------------------------------------------------------------------------------

.PHONY: lef antenna

KIT_TECH     := $(PDK_ROOT)/ihp-sg13g2/libs.tech
LEF_CELL     ?= ca_channel
ANTENNA_CELL ?= ca_channel
ANTENNA_DIR  := build/antenna/$(ANTENNA_CELL)

# LEF of a drawn cell, written by Magic from its GDS into build/lef
lef:
	@test -f build/layout/$(LEF_CELL).gds || \
	  { echo "error: build/layout/$(LEF_CELL).gds is missing: draw $(LEF_CELL) first" >&2; exit 1; }
	LEF_CELL=$(LEF_CELL) magic -dnull -noconsole \
	  -rcfile $(KIT_TECH)/magic/ihp-sg13g2.magicrc layout/lef.tcl </dev/null

# the kit's antenna deck on a cell's GDS, on one thread with a TMPDIR of its
# own. The kit's runner exits with 1 on violations and on a failed run
# alike, so the report decides: it prints the violations and fails only
# when the run did not finish or left no result database.
antenna:
	@test -f build/layout/$(ANTENNA_CELL).gds || \
	  { echo "error: build/layout/$(ANTENNA_CELL).gds is missing: draw $(ANTENNA_CELL) first" >&2; exit 1; }
	rm -rf $(ANTENNA_DIR)
	mkdir -p $(ANTENNA_DIR)/tmp
	TMPDIR=$(CURDIR)/$(ANTENNA_DIR)/tmp $(PYTHON) $(KIT_TECH)/klayout/tech/drc/run_drc.py \
	  --path=build/layout/$(ANTENNA_CELL).gds --topcell=$(ANTENNA_CELL) \
	  --run_dir=$(ANTENNA_DIR) --antenna_only --mp=1 --density_thr=1 \
	  > $(ANTENNA_DIR)/run.log 2>&1 || true
	$(PYTHON) -m asapulse.antenna $(ANTENNA_DIR)
