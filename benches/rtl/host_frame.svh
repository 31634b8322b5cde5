// The host's serial frame, included inside a bench module that declares csn, sdi and sclk: CSN low,
// n bits MSB first at 10 MHz (SDI set 50 ns before SCLK's rising edge), CSN high; bits past the 16th
// repeat the last one.
task automatic frame(input logic [15:0] word, input integer n);
  integer i;
  csn = 0;
  #50;
  for (i = 0; i < n; i++) begin
    sdi = word[(i < 16) ? 15 - i : 0];
    #50 sclk = 1;
    #50 sclk = 0;
  end
  #50 csn = 1;
  #100;
endtask
