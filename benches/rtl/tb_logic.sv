// The logic bench: the test controller (rtl/test_ctrl.sv) driving the real-number model of the die
// (model/nipmatchlna_rnm.sv) in Icarus, self-checking. The model's parameters come from one file,
// +params=FILE (tests/cases/logic_params.txt): the bench reads no other bench's results, and checks
// only relations that the design promises, never a silicon figure (those stay with the transistor
// rows):
//   every state  the controller's four outputs (sel_mon, sel_det, det_en, det_zero) as the state
//             table of rtl/test_ctrl.sv's header gives them for the state the frames must have
//             left, and never both selects at once (the model's sel_error); the LNA's small-signal
//             gain (S21) and, at the model's own input 1 dB point, S21 less 1 dB
//   NORMAL    TEST isolated (test_on 0, 0 V on the probe), detector off
//   BIAS      VMON on TEST, detector off
//   DET_ZERO  the detector's zero on TEST, no lower with the tone on, and moved by it by at most
//             10% of the step that DET_RF shows for the same tone (design review R2); detector on
//   DET_RF    the zero with the tone off; the zero plus a positive step with the tone on, larger
//             for a stronger tone; detector on
//   PD        TEST isolated and the detector off whatever the state was, the LNA off, the supply
//             current down, frames ignored; NORMAL after PD falls
// Once, the noise figure against the network: above the network's available loss, and equal to
// Friis' composition of the network at the board's temperature and the die behind it (the model's
// net_loss_db and die_nf_db).
// The host's frames: the right key through the three states and back; every single-bit change of
// the key and of the command (16 words) from every state, each leaving NORMAL; a short, a long and
// an empty frame, each from a test state, each leaving NORMAL; a frame whose 16th SCLK edge comes
// as CSN rises (too late for the verdict: NORMAL); RSTN low and PD high in each state, each
// followed by a frame that must be obeyed. The bench keeps its own account of the state that each
// frame must leave, from the architecture's frame rules.
// Prints bench_checks (checks made) and bench_failures (checks failed), each failure with its case.
`timescale 1ns / 1ps
module tb_logic;
  localparam logic [11:0] KEY = 12'hA5C;
  localparam logic [15:0] STEP = {KEY, 4'd1};
  localparam int NORMAL = 0, BIAS = 1, DET_ZERO = 2, DET_RF = 3;

  logic sclk = 0, sdi = 0, csn = 1, rstn = 1, pd = 0;
  logic sel_mon, sel_det, det_en, det_zero;
  real rfin_dbm = -200.0;
  real rfout_dbm, test_v, idd_ua, det_ua, s21_db, nf_db, ip1db_dbm, net_loss_db, die_nf_db;
  logic test_on, sel_error;

  test_ctrl #(.KEY(KEY)) ctrl (.*);
  nipmatchlna_rnm die (.*);

  integer checks = 0, failures = 0;
  int want = NORMAL;          // the state that the frames so far must have left
  real vmon_v;                // VMON, from the parameter file
  real zero_shift = -1.0;     // the zero's shift with a -25 dBm tone in DET_ZERO (V), once seen
  // the state table: {sel_mon, sel_det, det_en, det_zero} in NORMAL, BIAS, DET_ZERO, DET_RF
  function automatic logic [3:0] outputs_of(input int s);
    case (s)
      NORMAL:   return 4'b0000;
      BIAS:     return 4'b1000;
      DET_ZERO: return 4'b0111;
      default:  return 4'b0110;
    endcase
  endfunction

  // one parameter of the file that the model reads
  function automatic real param(input string name);
    string path, line, key;
    integer fd, n;
    real value;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "tb_logic: no +params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "tb_logic: cannot open %s", path);
    while ($fgets(line, fd)) begin
      n = $sscanf(line, "%s = %f", key, value);
      if (n == 2 && key == name) begin
        $fclose(fd);
        return value;
      end
    end
    $fclose(fd);
    $fatal(1, "tb_logic: %s holds no %s", path, name);
  endfunction

  task automatic expect_true(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s (at %0t, state wanted %0d, held %0d)", what, $time, want, ctrl.state);
    end
  endtask

  function automatic bit near(input real a, input real b);
    return (a - b < 1e-9 + 1e-6 * (a < 0 ? -a : a)) && (b - a < 1e-9 + 1e-6 * (a < 0 ? -a : a));
  endfunction

  // the tone at port 1, and time for the model's outputs to follow
  task automatic tone(input real dbm);
    rfin_dbm = dbm;
    #10;
  endtask

  // the four outputs against the state table, and never both selects at once
  task automatic check_outputs(input string why);
    expect_true({sel_mon, sel_det, det_en, det_zero} === outputs_of(want),
                $sformatf("%s: outputs %b%b%b%b, the state table's %b", why, sel_mon, sel_det, det_en,
                          det_zero, outputs_of(want)));
    expect_true(sel_error === 1'b0, {why, ": not both selects at once (the model's sel_error)"});
  endtask

  // every relation of the wanted state, with PD low
  task automatic check_state(input string why);
    real zero, on1, on2, idle_gain, gain_1db;
    check_outputs(why);
    tone(-200.0);
    zero = test_v;
    case (want)
      NORMAL: begin
        expect_true(!test_on && test_v == 0.0, {why, ": TEST isolated in NORMAL"});
        expect_true(det_ua == 0.0, {why, ": detector off in NORMAL"});
      end
      BIAS: begin
        expect_true(test_on && near(test_v, vmon_v), {why, ": VMON on TEST in BIAS"});
        expect_true(det_ua == 0.0, {why, ": detector off in BIAS"});
      end
      DET_ZERO: begin
        tone(-25.0);
        zero_shift = test_v - zero;
        expect_true(test_on && zero > 0.0 && zero_shift >= 0.0,
                    {why, ": the zero on TEST in DET_ZERO, no lower with the tone on"});
        expect_true(det_ua > 0.0, {why, ": detector on in DET_ZERO"});
      end
      DET_RF: begin
        tone(-25.0);
        on1 = test_v;
        tone(-19.0);
        on2 = test_v;
        expect_true(test_on && on1 > zero && on2 > on1,
                    {why, ": the zero plus a step on TEST in DET_RF, larger for a stronger tone"});
        expect_true(zero_shift >= 0.0 && zero_shift <= 0.1 * (on1 - zero),
                    {why, ": the zero's shift in DET_ZERO at most 10% of the step, -25 dBm"});
        expect_true(det_ua > 0.0, {why, ": detector on in DET_RF"});
      end
    endcase
    // the RF path works in every state: small-signal gain as the model states it, at a tone 40 dB
    // below the input 1 dB point, where the compression is about 1e-4 dB (0.01 dB allowed)
    tone(ip1db_dbm - 40.0);
    idle_gain = rfout_dbm - rfin_dbm;
    expect_true(idle_gain - s21_db < 0.01 && s21_db - idle_gain < 0.01 && s21_db > 0.0,
                {why, ": the LNA's small-signal gain"});
    // at the model's own input 1 dB point the gain is S21 less 1 dB
    tone(ip1db_dbm);
    gain_1db = rfout_dbm - rfin_dbm;
    expect_true(gain_1db - (s21_db - 1.0) < 0.01 && (s21_db - 1.0) - gain_1db < 0.01,
                $sformatf("%s: gain %.4f dB at the 1 dB point, S21 %.4f dB", why, gain_1db, s21_db));
    tone(-200.0);
  endtask

  // the noise figure against the network's available loss L_a: above it, and Friis' composition
  //   F = 1 + (L_a - 1) T / T0 + (F_die - 1) L_a,  T the board's temperature
  task automatic check_noise;
    real l_a, f_die, t_board, nf;
    l_a = $pow(10.0, net_loss_db / 10.0);
    f_die = $pow(10.0, die_nf_db / 10.0);
    t_board = param("temp_c") + 273.15;
    nf = 10.0 * $log10(1.0 + (l_a - 1.0) * t_board / 290.0 + (f_die - 1.0) * l_a);
    expect_true(net_loss_db > 0.0 && nf_db > net_loss_db,
                $sformatf("NF %.4f dB above the network's loss %.4f dB", nf_db, net_loss_db));
    expect_true(die_nf_db > 0.0 && near(nf_db, nf),
                $sformatf("NF %.6f dB, Friis' composition of the network and the die %.6f dB", nf_db, nf));
  endtask

  // under PD: everything off whatever the state, frames ignored
  task automatic check_pd(input string why);
    real idd_on;
    pd = 0;
    #10 idd_on = idd_ua;
    pd = 1;
    tone(-25.0);
    want = NORMAL;
    check_outputs({why, ", PD high"});
    expect_true(!test_on && test_v == 0.0, {why, ": TEST isolated under PD"});
    expect_true(det_ua == 0.0, {why, ": detector off under PD"});
    expect_true(idd_ua < idd_on && rfout_dbm < rfin_dbm, {why, ": the LNA and its supply current off under PD"});
    frame(STEP, 16);
    expect_true(!test_on && det_ua == 0.0, {why, ": a frame under PD ignored"});
    check_outputs({why, ", a frame under PD"});
    pd = 0;
    #30 check_state({why, ", PD released"});
  endtask

  `include "host_frame.svh"

  // a right frame, and the state it must leave
  task automatic step_frame(input string why);
    frame(STEP, 16);
    want = (want + 1) % 4;
    check_state(why);
  endtask

  // from NORMAL, right frames up to state s
  task automatic go_to(input int s, input string why);
    while (want != s) step_frame(why);
  endtask

  initial begin
    vmon_v = param("vmon_v");
    // the flops start unknown, as on silicon; the die's reset defines them
    #10 rstn = 0;
    #100 rstn = 1;
    #30 check_state("after reset");
    check_noise;

    // the right key through the three states and back
    step_frame("1st right frame, BIAS");
    step_frame("2nd right frame, DET_ZERO");
    step_frame("3rd right frame, DET_RF");
    step_frame("4th right frame, NORMAL");

    // every single-bit change of the key (bits 15:4) and of the command (bits 3:0), from every state,
    // leaves NORMAL
    for (int s = 0; s < 4; s++)
      for (int b = 0; b < 16; b++) begin
        go_to(s, "to the state before a wrong frame");
        frame(STEP ^ (16'd1 << b), 16);
        want = NORMAL;
        check_state($sformatf("frame with bit %0d (%0s) changed, from state %0d", b,
                              b >= 4 ? "of the key" : "of the command", s));
      end

    // each short, long or empty frame from a test state leaves NORMAL
    go_to(DET_RF, "to DET_RF");
    frame(STEP, 15); want = NORMAL; check_state("15-bit frame from DET_RF");
    go_to(BIAS, "to BIAS");
    frame(STEP, 17); want = NORMAL; check_state("17-bit frame from BIAS");
    go_to(DET_ZERO, "to DET_ZERO");
    frame(STEP, 0); want = NORMAL; check_state("empty frame from DET_ZERO");
    go_to(DET_RF, "to DET_RF");
    late_frame(STEP); want = NORMAL; check_state("frame whose 16th edge comes as CSN rises, from DET_RF");
    step_frame("the next frame obeyed");

    // RSTN low in each state, then the first frame after it obeyed
    for (int s = 0; s < 4; s++) begin
      go_to(s, "to the state before RSTN");
      rstn = 0;
      #20 want = NORMAL;
      check_state($sformatf("RSTN low in state %0d", s));
      rstn = 1;
      #30 step_frame($sformatf("first frame after RSTN in state %0d", s));
      go_to(NORMAL, "back to NORMAL");
    end

    // PD in each state, then the first frame after it obeyed
    for (int s = 0; s < 4; s++) begin
      go_to(s, "to the state before PD");
      check_pd($sformatf("PD in state %0d", s));
      step_frame($sformatf("first frame after PD in state %0d", s));
      go_to(NORMAL, "back to NORMAL");
    end

    $display("bench_checks = %0d", checks);
    $display("bench_failures = %0d", failures);
    $finish;
  end
endmodule
