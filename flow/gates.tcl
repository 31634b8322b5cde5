# The test controller's routed netlist as calls of the kit's standard cells in SPICE, for the
# power-down bench (`make gates`: yosys -c flow/gates.tcl, with ROUTED_V the flow's routed netlist,
# results/.../6_final.v, and GATES_OUT the SPICE netlist to write).
# The routed netlist is the flow's own (clock tree, port buffers, timing repair, hold-fix delays), read
# as it is: no synthesis here. Fillers are left out: sg13g2_fill_* hold no device, and the decap
# fillers on the rail come from the DEF (flow/rail_load.py). The platform places no tap cells (its rows
# are cut, the cells carry their own ties); an antenna diode, if the flow placed one, stays, being a
# device that leaks. Every cell's pins are declared in the order
# of the kit's SPICE subcircuit, every cell's VDD and VSS are wired to two ports of the controller,
# and the ports come in the order the decks use:
#   test_ctrl sclk sdi csn rstn pd sel_mon sel_det det_en det_zero VDD VSS
set stdcell $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set spice $stdcell/spice/sg13g2_stdcell.spice
set lib $stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set routed $::env(ROUTED_V)
set out $::env(GATES_OUT)
set dir [file dirname $out]
set ports {sclk sdi csn rstn pd sel_mon sel_det det_en det_zero}
set inputs {sclk sdi csn rstn pd}

# the pins' directions from the kit's typical Liberty (a pin it does not name, and VDD and VSS, stay
# inout), so that `check` below sees each net's driver
set f [open $lib]
set dirs [dict create]
set cell ""
set pin ""
foreach line [split [read $f] "\n"] {
  if { [regexp {^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)} $line -> name] } {
    set cell $name
    set pin ""
  } elseif { [regexp {^\s*pin\s*\(\s*"?([^")\s]+)"?\s*\)} $line -> name] } {
    set pin $name
  } elseif { $pin ne "" && [regexp {^\s*direction\s*:\s*"?(input|output|inout)"?} $line -> way] } {
    dict set dirs $cell/$pin $way
  }
}
close $f
if { [dict size $dirs] == 0 } {
  error "gates: no pin direction in $lib"
}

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
    set way inout
    if { [dict exists $dirs $name/$pin] && $pin ni {VDD VSS} } {
      set way [dict get $dirs $name/$pin]
    }
    puts $f "  $way $pin;"
  }
  puts $f "endmodule"
  incr n
}
close $f
if { $n == 0 } {
  error "gates: no subcircuit in $spice"
}
yosys read_verilog -lib $stubs

# the routed netlist, renamed, inside a wrapper that gives the ports the decks' order
yosys read_verilog $routed
yosys hierarchy -check -top test_ctrl
yosys rename test_ctrl test_ctrl_routed
set wrapper [file join $dir ports.v]
set f [open $wrapper w]
puts $f "module test_ctrl ([join $ports {, }]);"
foreach p $ports {
  if { [lsearch $inputs $p] >= 0 } { puts $f "  input $p;" } else { puts $f "  output $p;" }
}
set conns {}
foreach p $ports {
  lappend conns ".$p\($p\)"
}
puts $f "  test_ctrl_routed routed ([join $conns {, }]);"
puts $f "endmodule"
close $f
yosys read_verilog $wrapper
yosys hierarchy -check -top test_ctrl
yosys flatten -noscopeinfo
# fillers out; nothing but the kit's cells may remain
yosys delete {test_ctrl/t:sg13g2_fill_*}
yosys delete {test_ctrl/t:sg13g2_decap_*}
yosys select -assert-none {test_ctrl/t:$*}
# every cell stays, read or not: the clock tree's load cells drive nothing, and they leak all the same
yosys setattr -set keep 1 {test_ctrl/t:*}
yosys opt_clean -purge
# every net driven once and read: an input left floating, or a constant not tied through a tie cell,
# would float in the simulation (a dangling output, such as a clock tree's load cell, is no fault)
yosys check -assert
yosys stat

# supplies: two ports of the controller, wired to each cell
set cells_file [file join $dir cells.txt]
yosys tee -q -o $cells_file select -list test_ctrl/t:*
set f [open $cells_file]
set cells [split [string trim [read $f]] "\n"]
close $f
if { [llength $cells] == 0 } {
  error "gates: no cell in $routed"
}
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
