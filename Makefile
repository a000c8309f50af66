# vastdeskew

PYTHON ?= python3
CONFIG := signoff/vastdeskew.toml
CORNER ?= tt_0p70v_25c

.PHONY: test unit logic synth signoff pending loop model plots clean

test: unit logic synth signoff pending

unit:
	$(PYTHON) -m pytest -q tests

logic:
	bash tests/logic/run.sh

synth:
	mkdir -p build/synth
	TMPDIR=/tmp yosys -q -p "read_slang rtl/dll_ctrl.sv; synth -top dll_ctrl; stat" -l build/synth/yosys.log
	@grep -E "Number of cells|cells$$" build/synth/yosys.log | tail -1

signoff:
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

model:
	signoff sim $(CONFIG) model --corner $(CORNER)

plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
