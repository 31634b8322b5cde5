# nipmatchlna: the flow, in order.
#   make network     simulate Y_L at the RFIN pad at every corner, design the board network
#   make rtl         compile the test controller for the whole-circuit decks (Icarus, d_cosim)
#   make sim BENCH=sparam CORNER=tt    one bench at one corner while designing
#   make test        the project's own tests (measurement code, network script, controller)
#   make signoff     the sign-off run, whole (only a last line SIGNOFF PASS is signed off)
PYTHON ?= python3
CONFIG := signoff/nipmatchlna.toml
BENCH ?= sparam
CORNER ?= tt
COSIM := build/rtl/ctrl_cosim.vvp

.PHONY: network rtl sim test signoff stimulus generated clean

network:
	$(PYTHON) design/match.py

rtl: $(COSIM)

$(COSIM): rtl/test_ctrl.sv benches/rtl/ctrl_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

stimulus:
	$(PYTHON) benches/modes_gen.py

# fresh copies of the generated files, which the sign-off compares with the committed ones
generated:
	$(PYTHON) design/match.py --out build/generated/match_values.inc
	$(PYTHON) benches/modes_gen.py --out-dir build/generated

sim: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl generated
	signoff run $(CONFIG)

clean:
	rm -rf build
