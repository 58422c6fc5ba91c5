PYTHON ?= python3
CORNER ?= tt
CODE ?= 184
RESET ?= 0
RS ?= 1400

PDK_ROOT ?= /opt/pdk
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

# CORNERS AND CONDITIONS
# CORNER is a sign-off corner (tt, ss_cold, ff_hot) or a bare process (ss, ff, sf, fs at 5 V, 27 C,
# typical passives, VDDL 1.8 V). The bare processes live in crossings/cobias_process.toml, which
# includes signoff/cobias.toml. TEMP, VDDH and VDDL move the corner's conditions; several --at
# options run every combination, and commas make a sweep (TEMP=0,85).
SIM = signoff sim crossings/cobias_process.toml
at = $(if $(TEMP),--at temp=$(TEMP)) $(if $(VDDH),--at vdd=$(VDDH)) $(if $(VDDL),--at vddl=$(VDDL))
jobs = $(if $(JOBS),-j $(JOBS))
trim_args = --corner $(CORNER) --rs $(RS) $(if $(TEMP),--temp $(TEMP)) $(if $(VDDH),--vdd $(VDDH)) \
  $(if $(VDDL),--vddl $(VDDL)) $(if $(SEED),--seed $(SEED))

.PHONY: sim noise trim model block datasheet test signoff check clean layout extract layout-png crossings mimcheck

# Whole macro on transistors: power-up and release at codes 0 and 255
sim:
	$(SIM) function --corner $(CORNER) $(at) $(jobs)

# Noise at a fixed code: RESET=1 reads the held spectrum, RESET=0 the closed loop, of the same run
noise:
	@case "$(CODE)" in ''|*[!0-9]*) echo "CODE is a whole number from 0 to 255"; exit 2;; esac; \
	  [ "$(CODE)" -le 255 ] || { echo "CODE is a whole number from 0 to 255"; exit 2; }; \
	  case "$(RESET)" in 0|1) ;; *) echo "RESET is 0 or 1"; exit 2;; esac
	$(SIM) noise_held --corner $(CORNER) --at fixed=$(CODE) --at rs=$(RS) $(at) $(jobs)
	$(PYTHON) -m cobias.noise build/signoff/cobias_process.sim.noise_held --reset $(RESET)

# ss_cold and ff_hot swap the kit's passives against the transistors, which only the sign-off command
# does, so they run through signoff sim: SEED=7 draws two samples there (seeds 70001 and 70002), and
# no SEED runs the nominal point. Every other corner runs cobias/trim.py on its own, one ngspice with
# the leaf cells' schematics and at most one mismatch sample.
trim:
	@case "$(CORNER)" in \
	  ss_cold|ff_hot) \
	    echo "signoff sim signoff/cobias.toml trim --corner $(CORNER) --at rs=$(RS) $(at) $(if $(SEED),--samples 2 --seed $(SEED),--samples 0)"; \
	    signoff sim signoff/cobias.toml trim --corner $(CORNER) --at rs=$(RS) $(at) \
	      $(if $(SEED),--samples 2 --seed $(SEED),--samples 0) $(jobs) ;; \
	  *) echo "$(PYTHON) -m cobias.trim $(trim_args)"; $(PYTHON) -m cobias.trim $(trim_args) ;; \
	esac

# The model bench at one corner; it writes model.json under build/signoff/cobias.sim.model/spec/model/
model:
	signoff sim signoff/cobias.toml model --corner $(CORNER) $(jobs)

# A block bench of signoff/cobias.toml, for example make block BENCH=dac_transfer CORNER=ss TEMP=85.
# The core's block benches read its schematic devices by name, so they run with --schematic.
block:
	@test -n "$(BENCH)" || { echo "give BENCH, a [[bench]] of signoff/cobias.toml"; exit 2; }
	$(SIM) $(BENCH) --corner $(CORNER) $(at) $(if $(filter core_%,$(BENCH)),--schematic) $(jobs)

# doc/datasheet.md, its plots and the README's results from the last make signoff
datasheet:
	$(PYTHON) -m cobias.datasheet

test:
	$(PYTHON) -m pytest -q tests

# The drawn blocks on their own, then every row of the macro on their extractions. A mismatch run of
# the extracted DAC takes about 3 GB, so at most four of them run at once.
signoff: layout
	@status=0; \
	signoff run signoff/cobias_core.toml || status=1; \
	signoff run signoff/cobias_dac.toml -j 4 || status=1; \
	signoff run signoff/cobias_ls.toml || status=1; \
	signoff run signoff/cobias.toml || status=1; \
	exit $$status

check: test signoff

# Drawn blocks: the op-amp and the pseudo-resistor before the core, which instances both, and
# the top last.
# Magic carries on after an error in a script and exits with 0, so each log is searched for
# errors and each GDS must exist.
layout:
	rm -rf build/layout
	mkdir -p build/layout
	@for cell in cobias_opamp cobias_pseudores cobias_core cobias_dac cobias_ls cobias; do \
	  echo "magic layout/$$cell.tcl"; \
	  $(MAGIC) layout/$$cell.tcl </dev/null >build/layout/$$cell.log 2>&1 \
	    || { tail -n 20 build/layout/$$cell.log; echo "layout/$$cell.tcl failed"; exit 1; }; \
	  if grep -E "^Error|error:" build/layout/$$cell.log; then echo "layout/$$cell.tcl failed"; exit 1; fi; \
	  test -s build/layout/$$cell.gds || { echo "layout/$$cell.tcl wrote no build/layout/$$cell.gds"; exit 1; }; \
	done
	@grep -h "^cobias_core:\|^cobias_dac:\|^cobias_ls:\|^cobias:" build/layout/cobias_core.log \
	  build/layout/cobias_dac.log build/layout/cobias_ls.log build/layout/cobias.log

# Extracted core, then the noise bench on it
extract: layout
	signoff extract signoff/cobias_core.toml cobias_core
	$(SIM) noise --corner $(CORNER) $(at) $(jobs)

# The rows that hang on CAC, outside CI: once on the extraction less the coupling that Magic counts between the
# plates of each MIM capacitor, once on the plain extraction (doc/mimcheck.md)
MIMCHECK = signoff sim mimcheck/cobias_mim.toml noise loop settle codestep model $(jobs)
mimcheck: layout
	signoff extract signoff/cobias_core.toml cobias_core
	@mkdir -p build/mimcheck
	$(MAGIC) mimcheck/mim_unit.tcl </dev/null >build/mimcheck/mim_unit.log 2>&1 \
	  || { tail -n 20 build/mimcheck/mim_unit.log; echo "mimcheck/mim_unit.tcl failed"; exit 1; }
	@if grep -E "^Error|error:" build/mimcheck/mim_unit.log; then echo "mimcheck/mim_unit.tcl failed"; exit 1; fi
	$(PYTHON) mimcheck/strip.py
	$(MIMCHECK) --out build/signoff/cobias_mim.stripped
	$(MIMCHECK) -D netlist=build/extracted/cobias_core.spice --out build/signoff/cobias_mim.plain

# The five crossings, outside CI; writes doc/crossings.md
crossings: layout
	$(PYTHON) crossings/run.py

layout-png: layout
	$(KLAYOUT_PYTHON) layout/plot.py

clean:
	rm -rf build
