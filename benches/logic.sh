#!/usr/bin/env bash
# The logic bench, run by signoff once (no corner bears on it), in its run folder:
#   - the reset test of the test controller's RTL in Icarus (benches/rtl/tb_reset.sv), which prints
#     unknown_outputs;
#   - the self-checking bench of the controller around the real-number model of the die
#     (benches/rtl/tb_logic.sv), with its one parameter file tests/cases/logic_params.txt, which
#     prints bench_checks and bench_failures.
# It exits non-zero when a run fails to build, stops early or prints no figure.
set -euo pipefail
out="${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"

iverilog -g2012 -Wall -I benches/rtl -o "$out/tb_reset.vvp" rtl/test_ctrl.sv benches/rtl/tb_reset.sv
vvp -n "$out/tb_reset.vvp" > "$out/tb_reset.log"
cat "$out/tb_reset.log"
grep -q '^unknown_outputs = [0-9][0-9]*$' "$out/tb_reset.log"

iverilog -g2012 -Wall -I benches/rtl -o "$out/tb_logic.vvp" rtl/test_ctrl.sv model/nipmatchlna_rnm.sv benches/rtl/tb_logic.sv
vvp -n "$out/tb_logic.vvp" +params=tests/cases/logic_params.txt > "$out/tb_logic.log"
cat "$out/tb_logic.log"
grep -q '^bench_checks = [1-9][0-9]*$' "$out/tb_logic.log"
grep -q '^bench_failures = [0-9][0-9]*$' "$out/tb_logic.log"
