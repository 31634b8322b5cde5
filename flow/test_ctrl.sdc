# Timing constraints of the test controller (ns, pF), from the frame timing that the host keeps
# (architecture, section Modes): SCLK at most 10 MHz; CSN falls at least 20 ns before the first SCLK
# rising edge and rises at least 20 ns after the last; 16 SCLK periods a frame; SDI set up 50 ns
# before SCLK's rising edge; RSTN released while CSN is high, at least 20 ns before CSN falls.

# SCLK: 10 MHz, rising edges at 0, 100, ... 1500 ns in a frame of 1600 ns
create_clock -name SCLK -period 100 -waveform {0 50} [get_ports sclk]

# CSN as the frame's clock, 16 SCLK periods long: it rises 20 ns after the 16th SCLK edge (1520 ns)
# and falls 20 ns before the next frame's first edge (1580 ns). So the timer checks the three frame
# paths at their least: opened (CSN falling) to the receiver in 20 ns; count, match and seen (SCLK) to the
# state register (CSN rising) in 20 ns; opened to the state register in the 1540 ns that CSN is low.
create_clock -name CSN -period 1600 -waveform {1520 1580} [get_ports csn]

# 5% derate, early and late, on cells and nets, at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the inputs come from the die's digital pads: a small buffer's drive as the pad receiver's
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {sclk csn sdi rstn pd}]

# SDI: set up 50 ns before SCLK's rising edge; the host's hold after the edge taken as zero
set_input_delay -clock SCLK -max 50 [get_ports sdi]
set_input_delay -clock SCLK -min 0 [get_ports sdi]

# RSTN and PD release the asynchronous reset of every flop (rst_n = rstn & ~pd). The host releases
# them while CSN is high (from CSN's rising edge on) and at least 20 ns before CSN falls (by 40 ns
# after the rise). Timed as recovery and removal against the clocks that they release: SCLK's
# flops (the next edge comes 20 ns after CSN falls), the frame marker on CSN's falling edge and the
# state register on CSN's rising edge (a release right at that edge is its removal check).
set_input_delay -clock CSN -max 40 [get_ports {rstn pd}]
set_input_delay -clock CSN -min 0 [get_ports {rstn pd}]

# The outputs drive the test mux's selects (two transmission gates and their inverters, about
# 100 um of route). They change on CSN's rising edge and must have settled before the next frame
# can start, as CSN falls 60 ns later.
set_load 0.03 [get_ports {sel_mon sel_det det_en det_zero}]
set_output_delay -clock CSN -clock_fall -max 0 [get_ports {sel_mon sel_det det_en det_zero}]
set_output_delay -clock CSN -clock_fall -min 0 [get_ports {sel_mon sel_det det_en det_zero}]
