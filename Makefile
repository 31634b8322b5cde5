# nipmatchlna: the flow, in order.
#   make install     install what the project uses (one step; make test and make signoff call it)
#   make network     simulate Y_L at the RFIN pad at every corner, design the board network
#   make rtl         compile the test controller for the whole-circuit decks (Icarus, d_cosim)
#   make gates       the test controller through the kit's OpenROAD flow (flow/orfs.sh, the flow
#                    bench's settings, about a minute), its routed netlist as the kit's standard
#                    cells in SPICE (flow/gates.tcl), for the power-down bench (build/gates/test_ctrl.spice),
#                    and its rail's load from the routed DEF (flow/rail_load.py: decap fillers and
#                    cells, build/gates/ctrl_rail_load.spice) for every deck with the controller's rail
#   make gds         draw the laid-out blocks from their KLayout scripts into build/gds
#   make extract     extract the drawn blocks (build/extracted) and merge their parallel fingers
#                    (build/reduced: the netlists that the benches and the network script simulate)
#   make rules       the project's own LU.b and wide-metal checks on every drawn block
#   make antennas    the kit's antenna rules on every drawn block (the sign-off's DRC leaves them out)
#   make sim BENCH=sparam CORNER=tt    one bench at one corner while designing
#   make look        the look-only device prints on the schematic (outside the sign-off)
#   make crossings   each block's shortest bench at the crossings of the ranges (outside CI)
#   make test        the project's own tests (measurement code, network script, controller, rules)
#   make plots RUN=build/signoff/nipmatchlna    the datasheet's plots from a finished sign-off run's
#                    folder, and the layout pictures (doc/img/*.png, with plots.txt and layout.txt)
#   make pictures    the layout pictures alone (doc/img/layout_BLOCK.png)
#   make signoff     the sign-off run, whole, on every configuration in signoff/ (only a last line
#                    SIGNOFF PASS is signed off)
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/nipmatchlna.toml
BENCH ?= sparam
CORNER ?= tt
COSIM := build/rtl/ctrl_cosim.vvp
GATES := build/gates/test_ctrl.spice
RAIL := build/gates/ctrl_rail_load.spice
# blocks drawn by a script in layout/; testmux and por stay schematic
DRAWN := lna rfpad clamp bias detector
GDS := $(DRAWN:%=build/gds/%.gds)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt slow_cold slow_hot fast_hot
# the sign-off run whose folder the datasheet's plots are made from, and where the PNGs go
RUN ?= build/signoff/nipmatchlna
IMG := doc/img

.PHONY: install network rtl gates gds extract rules antennas sim look crossings test signoff stimulus generated plots pictures clean

install:
	PYTHON_EXE=$(PYTHON_EXE) bash tools/install.sh

network: extract
	$(PYTHON) design/match.py

rtl: $(COSIM)

$(COSIM): rtl/test_ctrl.sv benches/rtl/ctrl_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

gates: $(GATES) $(RAIL)

# the flow's inputs: the RTL, its configuration, constraints and hook scripts
FLOW_INPUTS := rtl/test_ctrl.sv flow/config.mk flow/test_ctrl.sdc flow/orfs.sh flow/fill_activ.py $(wildcard flow/*.json) \
  $(filter-out flow/gates.tcl,$(wildcard flow/*.tcl))
ROUTED := build/gates/orfs/results/ihp-sg13g2/test_ctrl/base/6_final.v

$(ROUTED): $(FLOW_INPUTS)
	PYTHON_EXE=$(PYTHON_EXE) bash flow/orfs.sh build/gates/orfs

$(GATES): $(ROUTED) flow/gates.tcl
	ROUTED_V=$< GATES_OUT=$@ yosys -q -l $(dir $@)yosys.log -c flow/gates.tcl

# the DEF comes from the same run as the routed netlist; it alone lists the fillers
$(RAIL): $(ROUTED) flow/rail_load.py
	$(PYTHON) flow/rail_load.py $(dir $<)6_final.def $@

gds: $(GDS)

# each drawing gets a temporary folder of its own: the kit's PyCell library writes its preprocessed
# modules there under fixed names and deletes them, so two drawings sharing /tmp collide
build/gds/%.gds: layout/%.py
	mkdir -p $(dir $@) build/tmp/$*
	TMPDIR=$(abspath build/tmp/$*) $(PYTHON_EXE) $< $@

# the channel wiring that the bias and detector scripts share
build/gds/bias.gds build/gds/detector.gds: layout/channels.py
# the drawing set-up that the pad ESD and rail clamp scripts share
build/gds/rfpad.gds build/gds/clamp.gds: layout/pads.py

extract: gds
	for b in $(DRAWN); do signoff extract signoff/$$b.toml $$b || exit 1; \
	  $(PYTHON) layout/merge_fingers.py build/extracted/$$b.spice build/reduced/$$b.spice || exit 1; done

rules: gds
	status=0; for g in $(GDS); do $(PYTHON_EXE) layout/rules.py $$g || status=1; done; exit $$status

antennas: gds
	status=0; for g in $(GDS); do $(PYTHON) layout/antennas.py $$g || status=1; done; exit $$status

stimulus:
	$(PYTHON) benches/modes_gen.py

# fresh copies of the generated files, which the sign-off compares with the committed ones
generated: extract
	$(PYTHON) design/match.py --out build/generated/match_values.inc
	$(PYTHON) benches/modes_gen.py --out-dir build/generated

sim: rtl gates extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

look: gates
	for b in devices_op devices_noise startup_devices por_levels; do for c in $(CORNERS); do \
	  signoff sim configs/look.toml $$b --corner $$c --schematic || exit 1; done; done

crossings: rtl gates extract
	bash configs/crossings.sh

test: install rtl
	$(PYTHON) -m pytest -q tests

plots: install pictures
	$(PYTHON) tools/plots.py $(RUN) --out $(IMG)

pictures: gds
	$(PYTHON_EXE) layout/pictures.py $(IMG) $(GDS)

signoff: install rtl gates generated gds
	status=0; for c in $(CONFIGS); do signoff run $$c || status=1; done; exit $$status

clean:
	rm -rf build
