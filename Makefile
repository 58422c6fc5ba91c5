PYTHON ?= python3
CORNER ?= tt
CODE ?= 184
RESET ?= 0
RS ?= 1400

PDK_ROOT ?= /opt/pdk
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

conditions = --corner $(CORNER) $(if $(TEMP),--temp $(TEMP)) $(if $(VDDH),--vdd $(VDDH))

.PHONY: sim noise trim test signoff check clean layout extract layout-png crossings

# Whole macro on transistors: power-up and release at codes 0 and 255
sim:
	$(PYTHON) -m cobias.spice benches/function.sp $(conditions) $(if $(VDDL),--vddl $(VDDL))

noise:
	$(PYTHON) -m cobias.noise --code $(CODE) --reset $(RESET) --rs $(RS) $(conditions)

trim:
	$(PYTHON) -m cobias.trim --rs $(RS) $(conditions) $(if $(SEED),--seed $(SEED))

test:
	$(PYTHON) -m pytest -q tests

# The drawn core on its own, then every row of the macro on its extraction
signoff: layout
	@status=0; \
	signoff run signoff/cobias_core.toml || status=1; \
	signoff run signoff/cobias.toml || status=1; \
	exit $$status

check: test signoff

# Drawn core: the op-amp and the pseudo-resistor first, because the core instances both.
# Magic carries on after an error in a script and exits with 0, so each log is searched for
# errors and each GDS must exist.
layout:
	rm -rf build/layout
	mkdir -p build/layout
	@for cell in cobias_opamp cobias_pseudores cobias_core; do \
	  echo "magic layout/$$cell.tcl"; \
	  $(MAGIC) layout/$$cell.tcl </dev/null >build/layout/$$cell.log 2>&1 \
	    || { tail -n 20 build/layout/$$cell.log; echo "layout/$$cell.tcl failed"; exit 1; }; \
	  if grep -E "^Error|error:" build/layout/$$cell.log; then echo "layout/$$cell.tcl failed"; exit 1; fi; \
	  test -s build/layout/$$cell.gds || { echo "layout/$$cell.tcl wrote no build/layout/$$cell.gds"; exit 1; }; \
	done
	@grep -h "^cobias_core:" build/layout/cobias_core.log

# Extracted core, then the noise bench on it
extract: layout
	signoff extract signoff/cobias_core.toml cobias_core
	signoff sim signoff/cobias.toml noise --corner $(CORNER)

# The five crossings, outside CI; writes doc/crossings.md
crossings: layout
	$(PYTHON) crossings/run.py

layout-png: layout
	$(KLAYOUT_PYTHON) layout/plot.py

clean:
	rm -rf build
