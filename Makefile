# Column buffer build and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bias input trimdac cmpp cmpn output
LEAVES := $(CELLS:%=build/xschem/colbuf_%.spice)
FLAT := build/netlist/colbuf_flat.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_FLAGS ?=

# Private HOME for xschem, which keeps its state there
XSCHEM_HOME := $(CURDIR)/build/xschem/home

.PHONY: all netlist test signoff check clean
.DELETE_ON_ERROR:

all: netlist

# Leaf netlists, each a .subckt with the port order of its symbol
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $<
	@test -s $@ || { echo "xschem wrote no $@" >&2; exit 1; }
	@! grep -H 'IS MISSING' $@

# Always reassemble, because other tools also write the flat netlist
netlist: $(LEAVES)
	python3 scripts/assemble_netlist.py --schematics xschem --leaves build/xschem \
	  --top spice/colbuf.spice --out $(FLAT)

test:
	python3 -m pytest -q tests

# Run every configuration, then fail on any FAIL or ERROR verdict
signoff: netlist
	@test -n "$(CONFIGS)" || { echo "no signoff configuration in signoff/" >&2; exit 1; }
	@mkdir -p build/signoff
	@status=0; \
	for config in $(CONFIGS); do \
	  log=build/signoff/$$(basename $$config .toml).log; \
	  echo "signoff run $$config (log in $$log)"; \
	  signoff run $(SIGNOFF_FLAGS) $$config > $$log 2>&1; \
	  code=$$?; \
	  tail -n 15 $$log; \
	  verdict=$$(tail -n 1 $$log); \
	  case "$$verdict" in \
	    "SIGNOFF FAIL"*|"SIGNOFF ERROR"*) status=1 ;; \
	    "SIGNOFF "*) test $$code -eq 0 || status=1 ;; \
	    *) echo "$$config gave no verdict (exit $$code)" >&2; status=1 ;; \
	  esac; \
	done; \
	exit $$status

check:
	$(MAKE) test
	$(MAKE) signoff

clean:
	rm -rf build/xschem $(FLAT)
