# The test controller's gate netlist as calls of the kit's standard cells in SPICE, for the
# power-down bench (`make gates`: yosys -c flow/gates.tcl, with GATES_OUT the netlist to write).
# Synthesis against the kit's typical Liberty; the cells' pins are then declared in the order of
# the kit's SPICE subcircuits, so that write_spice calls them right, and every cell's VDD and VSS
# are wired to two ports of the controller's own: its subcircuit is
#   test_ctrl sclk sdi csn rstn pd sel_mon sel_det det_en det_zero VDD VSS
set stdcell $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set lib $stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set spice $stdcell/spice/sg13g2_stdcell.spice
set out $::env(GATES_OUT)
set dir [file dirname $out]

yosys read_slang rtl/test_ctrl.sv --top test_ctrl
yosys synth -top test_ctrl -flatten
yosys dfflibmap -liberty $lib
yosys abc -liberty $lib
yosys opt_clean
# constants from tie cells, as a layout would have them
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
# no wire left hanging: a register bit that nothing reads stays as an assignment of x, which
# would float in the simulation; nets split into bits, unused bits go
yosys splitnets
yosys opt_clean -purge
yosys rename -enumerate
yosys stat -liberty $lib
# nothing left but the kit's cells
yosys select -assert-none {test_ctrl/t:$*}

# the kit's cells as black boxes with the SPICE pin order (every subcircuit ends with VDD VSS)
set f [open $spice]
set text [read $f]
close $f
set stubs [file join $dir stdcell_pins.v]
set f [open $stubs w]
set n 0
foreach {line name pins} [regexp -all -inline -line {^\.subckt\s+(\S+)\s+(.*?)\s*$} $text] {
  if { [lrange $pins end-1 end] ne {VDD VSS} } {
    error "gates: $name in the kit's SPICE does not end its pins with VDD VSS"
  }
  puts $f "(* blackbox *) module $name ([join $pins {, }]);"
  foreach pin $pins {
    puts $f "  inout $pin;"
  }
  puts $f "endmodule"
  incr n
}
close $f
if { $n == 0 } {
  error "gates: no subcircuit in $spice"
}
yosys read_verilog -lib -overwrite $stubs

# supplies: two ports of the controller, wired to each cell
set cells_file [file join $dir cells.txt]
yosys tee -q -o $cells_file select -list test_ctrl/t:*
set f [open $cells_file]
set cells [split [string trim [read $f]] "\n"]
close $f
yosys cd test_ctrl
yosys add -inout VDD 1
yosys add -inout VSS 1
foreach cell $cells {
  set name [lindex [split $cell /] end]
  yosys connect -port $name VDD VDD
  yosys connect -port $name VSS VSS
}
yosys cd
# the controller as a subcircuit, not as the top level of a deck
yosys setattr -mod -unset top test_ctrl
yosys write_spice $out
