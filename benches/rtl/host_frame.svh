// The host's serial frames, included inside a bench module that declares csn, sdi and sclk.
// frame: CSN low, n bits MSB first at 10 MHz (SDI set 50 ns before SCLK's rising edge), CSN high
// 100 ns after the last rising edge; bits past the 16th repeat the last one; n = 0 is an empty frame.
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

// late_frame: a whole 16-bit frame whose CSN rises at the instant of its 16th SCLK rising edge (no
// lag after the last edge, against the datasheet's frame timing)
task automatic late_frame(input logic [15:0] word);
  integer i;
  csn = 0;
  #50;
  for (i = 0; i < 16; i++) begin
    sdi = word[15 - i];
    #50 sclk = 1;
    if (i == 15) csn = 1;
    #50 sclk = 0;
  end
  #100;
endtask
