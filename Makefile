# Column buffer build and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bias input trimdac cmpp cmpn output
LEAVES := $(CELLS:%=build/xschem/colbuf_%.spice)
FLAT := build/netlist/colbuf_flat.spice
LAYOUT_NETLIST ?= $(FLAT)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
GDS := build/layout/colbuf.gds
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_FLAGS ?=
DATASHEET_FLAGS ?=
RECORDS_FLAGS ?=
TRIM_DIR ?= build/signoff/colbuf/spec/trim

# Private HOME for xschem, which keeps its state there
XSCHEM_HOME := $(CURDIR)/build/xschem/home

OSDI := build/model/colbuf.osdi

.PHONY: all netlist layout layout-png model test signoff crossings hold-crossings datasheet linearity yield check clean
.DELETE_ON_ERROR:

all: netlist model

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

# Compile the behaviour model
model: $(OSDI)

$(OSDI): model/colbuf.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# Draw the buffer with the sizes of LAYOUT_NETLIST, which make netlist writes
# Magic goes on after a script error, so the GDS is removed first and must be there again at the end.
layout:
	@test -s $(LAYOUT_NETLIST) || { echo "no netlist at $(LAYOUT_NETLIST): run make netlist first" >&2; exit 1; }
	@mkdir -p build/layout
	@rm -f $(GDS)
	COLBUF_NETLIST=$(LAYOUT_NETLIST) magic -dnull -noconsole -rcfile $(MAGICRC) layout/colbuf.tcl < /dev/null
	@test -s $(GDS) || { echo "magic wrote no $(GDS)" >&2; exit 1; }

# Draw a picture of the buffer for the documents
layout-png:
	@test -s $(GDS) || { echo "no layout at $(GDS): run make layout first" >&2; exit 1; }
	klayout -zz -r layout/png.py -rd gds=$(GDS) -rd png=doc/layout.png

test:
	python3 -m pytest -q tests

# Run every configuration, then fail unless each ends on PASS or OPEN with exit 0
signoff: netlist layout model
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
	    "SIGNOFF PASS"|"SIGNOFF PASS "*|"SIGNOFF OPEN"|"SIGNOFF OPEN "*) \
	      test $$code -eq 0 || { echo "$$config ended on '$$verdict' with exit $$code" >&2; status=1; } ;; \
	    "SIGNOFF "*) echo "$$config was not signed off: $$verdict" >&2; status=1 ;; \
	    *) echo "$$config gave no verdict (exit $$code)" >&2; status=1 ;; \
	  esac; \
	done; \
	exit $$status

# Run the short benches at the crossings of the corners, outside CI
crossings: netlist
	python3 scripts/crossings.py

# Run the hold at the ten crossings of supply, temperature and process, outside CI
hold-crossings: netlist
	python3 scripts/crossings.py --config crossings/colbuf_hold_crossings.toml --out build/crossings/hold

# Write the datasheet's table and plots from the last sign-off run
datasheet:
	python3 scripts/datasheet.py $(DATASHEET_FLAGS)

# Long records of the behaviour model, outside CI
# The fits at each corner simulate the drawn cell, so the netlist and the layout come first.
linearity: netlist layout model
	python3 scripts/records.py linearity $(RECORDS_FLAGS)

yield: netlist layout model
	python3 scripts/records.py yield --trim-dir $(TRIM_DIR) $(RECORDS_FLAGS)

check:
	$(MAKE) test
	$(MAKE) signoff

clean:
	rm -rf build/xschem build/layout $(FLAT)
