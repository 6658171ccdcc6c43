# ==============================================================================
# Makefile  simulation, tests and sign-off of asapulse
# ==============================================================================

CORNER  ?= typ
CORNERS := typ slow fast
CONFIG  := signoff/asapulse.toml
PYTHON  ?= python3

.PHONY: sim corner core test signoff we_fixture crossings overload open short

# channel bench at one corner
sim: corner core
	signoff sim $(CONFIG) channel --corner $(CORNER)

corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "error: unknown corner '$(CORNER)'; valid corners are: $(CORNERS)" >&2; exit 2;; esac

# core layout, drawn by its gdstk script with the kit's PCells
core:
	$(PYTHON) layout/core.py

# PNG of the core's layout for the docs
doc/core_layout.png: core
	klayout -zz -r layout/render.py -rd gds=build/layout/core.gds -rd out=$@ \
	  -rd width=1000 -rd height=520

# measurement tests
test:
	$(PYTHON) -m pytest -q tests

# every sign-off configuration
signoff: core
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

# ------------------------------------------------------------------------------
# Records outside CI
# ------------------------------------------------------------------------------

RECORD := $(PYTHON) -m asapulse.record

# WE loop on the electrical test fixture, swept down to the pad alone
we_fixture: core
	$(RECORD) we_fixture --title "WE loop on the electrical test fixture" \
	  --intro "Phase margin of the WE loop with a current source into WE and a dummy cell of RSD in series with CWE beside the 2 pF pad, RE tied to CE." \
	  --at cwe=0,10p,33p,100p,220p,470p,1n,2.2n,4.7n,10n --at rsd=1m,1k --at iwe=10n,40n,1u

# shortest bench of each block at the crossings of the ranges
CROSSINGS := ss_3v0_85c,ff_3v0_85c,ff_3v6_0c,ss_fast_passives,ff_slow_passives
crossings: core
	$(RECORD) pstat_loop we_loop core_tb --label crossings --corners $(CROSSINGS) \
	  --title "Crossings of the ranges" \
	  --intro "The shortest bench of each block at slow and fast transistors at 3.0 V and 85 C, fast at 3.6 V and 0 C, and slow and fast transistors with the opposite resistors and MIM. core_tb carries the level shifter as the comparator's load, and every bench carries the bias cell."

# abnormal electrode at 1 uA: applied at 100 us, removed at 200 us
FAULT := $(RECORD) electrode_fault --title
overload: core
	$(FAULT) "Overload of 3 uA into WE" --label overload --at iovl=2u \
	  --intro "The sensor current steps from 1 uA to 3 uA at 100 us and back at 200 us."
open: core
	$(FAULT) "WE open" --label open --at open=1 \
	  --intro "The WE pin is cut from the electrode from 100 us to 200 us."
short: core
	$(FAULT) "WE shorted to CE" --label short --at short=1 \
	  --intro "WE is tied to CE through 10 ohm from 100 us to 200 us."
