#!/usr/bin/env bash
# The logic bench's reset test: the test controller's RTL in Icarus (benches/rtl/tb_reset.sv), which
# prints unknown_outputs. Run by signoff once (no corner bears on it), in its run folder.
set -euo pipefail
out="${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
iverilog -g2012 -Wall -I benches/rtl -o "$out/tb_reset.vvp" rtl/test_ctrl.sv benches/rtl/tb_reset.sv
vvp -n "$out/tb_reset.vvp" > "$out/tb_reset.log"
cat "$out/tb_reset.log"
grep -q '^unknown_outputs = [0-9][0-9]*$' "$out/tb_reset.log"
