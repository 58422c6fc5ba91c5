PYTHON ?= python3
CORNER ?= tt
CODE ?= 184
RESET ?= 0
RS ?= 1400

conditions = --corner $(CORNER) $(if $(TEMP),--temp $(TEMP)) $(if $(VDDH),--vdd $(VDDH))

.PHONY: sim noise trim test signoff check clean

# Whole macro on transistors: power-up and release at codes 0 and 255
sim:
	$(PYTHON) -m cobias.spice benches/function.sp $(conditions) $(if $(VDDL),--vddl $(VDDL))

noise:
	$(PYTHON) -m cobias.noise --code $(CODE) --reset $(RESET) --rs $(RS) $(conditions)

trim:
	$(PYTHON) -m cobias.trim --rs $(RS) $(conditions) $(if $(SEED),--seed $(SEED))

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/cobias.toml

check: test signoff

clean:
	rm -rf build
