# ==============================================================================
# Makefile  simulation, tests and sign-off of asapulse
# ==============================================================================

CORNER  ?= typ
CORNERS := typ slow fast
CONFIG  := signoff/asapulse.toml
PYTHON  ?= python3

.PHONY: sim test signoff

# channel bench at one corner
sim:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "error: unknown corner '$(CORNER)'; valid corners are: $(CORNERS)" >&2; exit 2;; esac
	signoff sim $(CONFIG) channel --corner $(CORNER)

# measurement tests
test:
	$(PYTHON) -m pytest -q tests

# every sign-off configuration
signoff:
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status
