// nipmatchlna_rnm: real-number model of nipmatchlna at 2.45 GHz (gain, noise figure, compression,
// the detector's transfer, power-down and the test modes).
//
// The model composes the blocks' own figures by the equations below; it never takes the chain's S21.
// Its parameters come from one text file named by the plusarg +params=FILE: one `name = value` a line,
// `#` starts a comment. A missing file, a line it cannot parse, a name it does not know, a name given
// twice, a value that is not a finite number, or a name left out ends the run with $fatal (vvp exits 1).
// The model bench (benches/model.py) writes the file from block simulations at one corner, the drawn
// blocks extracted (meas/rnm.py):
//
//   temp_c                 C     the corner's temperature: the board lines' noise, U_T of the detector
//   net_a_re, net_a_im           ABCD of the board network at 2.45 GHz, port 1 to the RFIN pad
//   net_b_re_ohm, net_b_im_ohm   (design/match.py's network_abcd on the committed
//   net_c_re_ms, net_c_im_ms      board/match_values.inc)
//   net_d_re, net_d_im
//   pad_g_ms, pad_b_ms     mS    the RF pad with its ESD devices (rfpad), pad at 0 V DC (both RF pads)
//   cw_rfin_ff, cw_rfout_ff fF   the die top's route estimates on RFIN and RFOUT
//   lna_y11_re_ms ... lna_y22_im_ms    mS  the LNA's Y-parameters (IN, OUT), biased by the bias block
//                                          as the die top wires it, PD low (8 names: y11 y12 y21 y22,
//                                          each _re_ms and _im_ms)
//   lnapd_y11_re_ms ... lnapd_y22_im_ms mS the same under power-down
//   det_g_ms, det_b_ms     mS    the detector's input admittance at RFOUT, off (EN and ZERO low)
//   lna_a1db_mv            mV    the tone's amplitude at IN at which the LNA's gain into its RFOUT load
//                                (pad, route, detector, 50 ohm) has fallen by 1 dB, and the knee of
//   lna_knee_q                   its compression law, both fitted to a tone sweep
//   lna_fmin                     the LNA's two-port noise parameters at its own terminals (IN, OUT),
//   lna_rn_ohm             ohm   biased by the bias block as the die top wires it, PD low: least
//   lna_gopt_ms, lna_bopt_ms mS  noise factor, noise resistance and optimum source admittance,
//                                F(Y_s) = F_min + R_n / G_s |Y_s - Y_opt|^2, referred to T0 = 290 K
//                                (five .noise runs across known source admittances)
//   det_law_scale, det_law_gain  the detector's step against the amplitude A at RFOUT (a tone sweep):
//                                step = det_law_scale U_T ln I0(det_law_gain A / U_T)
//   det_zero_gain                the zero's shift with the tone in DET_ZERO (the same sweep, ZERO high):
//                                shift = det_law_scale U_T ln I0(det_zero_gain A / U_T)
//   det_zero_v             V     TEST in DET_ZERO, no tone (die top, tester's probe)
//   vmon_v                 V     TEST in BIAS (die top, tester's probe)
//   idd_normal_ua          uA    VDD + VDDD + host reference in NORMAL (die top, from a transient)
//   det_on_ua              uA    the rise of that current with the detector on (DET_ZERO)
//   idd_pd_ua              uA    the same under PD, with the controller's gate netlist in the kit's
//                                standard cells as the die has it (its leakage)
`timescale 1ns / 1ps
module nipmatchlna_rnm (
  input  real  rfin_dbm,    // available power of the 2.45 GHz tone at the board network's input (port 1), dBm
  output real  rfout_dbm,   // power delivered into RFOUT's 50 ohm load, dBm, with compression
  input  logic pd,          // PD pin
  input  logic sel_mon, sel_det, det_en, det_zero,   // test_ctrl's outputs
  output real  test_v,      // TEST pad voltage on the tester's probe (1 Mohm to ground): 0 when isolated
  output logic test_on,     // 1 when the test mux drives TEST, 0 when TEST is isolated
  output real  idd_ua,      // supply current, VDD + VDDD + host reference, uA
  output real  det_ua,      // the detector's share of idd_ua: 0 when it is off
  output real  s21_db,      // small-signal S21 at 2.45 GHz, 50 ohm ports, network included
  output real  nf_db,       // noise figure at 2.45 GHz, network included
  output real  ip1db_dbm,   // input 1 dB compression point at port 1
  output real  net_loss_db, // the board network's available loss from port 1's Z0, dB
  output real  die_nf_db,   // the die's noise figure from the network's source impedance at the pad
  output logic sel_error    // 1 when SELM and SELD are high together (no state of the controller):
                            // both pass gates on, VMON tied to VDET
);
  localparam real F = 2.45e9;               // Hz, the tone
  localparam real W = 2.0 * 3.14159265358979 * F;
  localparam real Z0 = 50.0;                // ohm, both ports
  localparam real K_B = 1.380649e-23;       // J/K
  localparam real Q_E = 1.602176634e-19;    // C
  localparam real T0 = 290.0;               // K, the noise figure's reference

  // ---- the parameter file ----
  localparam int N = 45;
  string name_of [0:N-1];
  real   value_of [0:N-1];
  bit    given [0:N-1];
  bit    ready = 0;

  task automatic name_parameters;
    name_of[0] = "temp_c";
    name_of[1] = "net_a_re";         name_of[2] = "net_a_im";
    name_of[3] = "net_b_re_ohm";     name_of[4] = "net_b_im_ohm";
    name_of[5] = "net_c_re_ms";      name_of[6] = "net_c_im_ms";
    name_of[7] = "net_d_re";         name_of[8] = "net_d_im";
    name_of[9] = "pad_g_ms";         name_of[10] = "pad_b_ms";
    name_of[11] = "cw_rfin_ff";      name_of[12] = "cw_rfout_ff";
    name_of[13] = "lna_y11_re_ms";   name_of[14] = "lna_y11_im_ms";
    name_of[15] = "lna_y12_re_ms";   name_of[16] = "lna_y12_im_ms";
    name_of[17] = "lna_y21_re_ms";   name_of[18] = "lna_y21_im_ms";
    name_of[19] = "lna_y22_re_ms";   name_of[20] = "lna_y22_im_ms";
    name_of[21] = "lnapd_y11_re_ms"; name_of[22] = "lnapd_y11_im_ms";
    name_of[23] = "lnapd_y12_re_ms"; name_of[24] = "lnapd_y12_im_ms";
    name_of[25] = "lnapd_y21_re_ms"; name_of[26] = "lnapd_y21_im_ms";
    name_of[27] = "lnapd_y22_re_ms"; name_of[28] = "lnapd_y22_im_ms";
    name_of[29] = "det_g_ms";        name_of[30] = "det_b_ms";
    name_of[31] = "lna_a1db_mv";     name_of[32] = "lna_knee_q";
    name_of[33] = "lna_fmin";        name_of[34] = "lna_rn_ohm";
    name_of[35] = "lna_gopt_ms";     name_of[36] = "lna_bopt_ms";
    name_of[37] = "det_law_scale";   name_of[38] = "det_law_gain";
    name_of[39] = "det_zero_gain";
    name_of[40] = "det_zero_v";      name_of[41] = "vmon_v";
    name_of[42] = "idd_normal_ua";   name_of[43] = "det_on_ua";
    name_of[44] = "idd_pd_ua";
  endtask

  function automatic int index_of(input string name);
    for (int k = 0; k < N; k++) if (name_of[k] == name) return k;
    return -1;
  endfunction

  function automatic real p(input string name);
    int k = index_of(name);
    if (k < 0) $fatal(1, "nipmatchlna_rnm: no parameter named %s", name);
    return value_of[k];
  endfunction

  // y11 y12 y21 y22, each re and im, as the file names them after lna_ or lnapd_
  function automatic string y_name(input int k);
    case (k)
      0: return "y11_re_ms";
      1: return "y11_im_ms";
      2: return "y12_re_ms";
      3: return "y12_im_ms";
      4: return "y21_re_ms";
      5: return "y21_im_ms";
      6: return "y22_re_ms";
      default: return "y22_im_ms";
    endcase
  endfunction

  function automatic bit is_space(input byte c);
    return c == " " || c == "\t" || c == "\n" || c == "\r";
  endfunction

  function automatic string trim(input string s);
    int a = 0, b = s.len() - 1;
    while (a <= b && is_space(s[a])) a++;
    while (b >= a && is_space(s[b])) b--;
    if (a > b) return "";
    return s.substr(a, b);
  endfunction

  function automatic bit is_name(input string s);
    if (s.len() == 0) return 0;
    for (int k = 0; k < s.len(); k++)
      if (!((s[k] >= "a" && s[k] <= "z") || (s[k] >= "0" && s[k] <= "9") || s[k] == "_")) return 0;
    return 1;
  endfunction

  task automatic read_parameters;
    string file, line, text, name, rest;
    int fd, number, eq, k, n;
    real v;
    if (!$value$plusargs("params=%s", file)) $fatal(1, "nipmatchlna_rnm: no +params=FILE given");
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "nipmatchlna_rnm: cannot open the parameter file %s", file);
    for (k = 0; k < N; k++) given[k] = 0;
    number = 0;
    while ($fgets(line, fd)) begin
      number++;
      text = line;
      for (k = 0; k < line.len(); k++) if (line[k] == "#") begin
        if (k == 0) text = "";
        else text = line.substr(0, k - 1);
        break;
      end
      text = trim(text);
      if (text.len() == 0) continue;
      eq = -1;
      for (k = 0; k < text.len(); k++) if (text[k] == "=") begin eq = k; break; end
      if (eq <= 0 || eq == text.len() - 1)
        $fatal(1, "nipmatchlna_rnm: %s:%0d: not 'name = value': %s", file, number, text);
      name = trim(text.substr(0, eq - 1));
      rest = trim(text.substr(eq + 1, text.len() - 1));
      if (!is_name(name)) $fatal(1, "nipmatchlna_rnm: %s:%0d: '%s' is not a name", file, number, name);
      k = index_of(name);
      if (k < 0) $fatal(1, "nipmatchlna_rnm: %s:%0d: unknown parameter %s", file, number, name);
      if (given[k]) $fatal(1, "nipmatchlna_rnm: %s:%0d: %s given twice", file, number, name);
      n = $sscanf(rest, "%f%s", v, text);
      if (n != 1 || v != v || v > 1.0e300 || v < -1.0e300)
        $fatal(1, "nipmatchlna_rnm: %s:%0d: %s = '%s' is not a finite number", file, number, name, rest);
      value_of[k] = v;
      given[k] = 1;
    end
    $fclose(fd);
    for (k = 0; k < N; k++)
      if (!given[k]) $fatal(1, "nipmatchlna_rnm: %s lacks %s", file, name_of[k]);
  endtask

  // ---- complex numbers as (re, im) pairs ----
  task automatic cmul(input real ar, ai, br, bi, output real cr, ci);
    cr = ar * br - ai * bi;
    ci = ar * bi + ai * br;
  endtask
  task automatic cdiv(input real ar, ai, br, bi, output real cr, ci);
    real d = br * br + bi * bi;
    if (d == 0.0) $fatal(1, "nipmatchlna_rnm: division by zero in the chain's equations");
    cr = (ar * br + ai * bi) / d;
    ci = (ai * br - ar * bi) / d;
  endtask
  function automatic real cabs(input real re, im);
    return $sqrt(re * re + im * im);
  endfunction
  function automatic real db20(input real x);
    return 20.0 * $log10(x);
  endfunction

  // ---- the chain at 2.45 GHz ----
  // The LNA as a two-port of admittances y (from IN to OUT), its load at OUT
  //   Y_o = 1/Z0 + Y_pad + jw Cw_rfout + Y_det
  // gives its voltage gain and its input admittance (bilateral: R_F returns the load to the input)
  //   A_v = V_out / V_in = -y21 / (y22 + Y_o),     Y_lna = y11 - y12 y21 / (y22 + Y_o) = y11 + y12 A_v
  // and the admittance at the RFIN pad  Y_L = Y_lna + Y_pad + jw Cw_rfin.
  // The board network seen from the pad, with port 1's generator V_s behind Z0 (ABCD):
  //   V_th / V_s = 1 / (A + Z0 C),     Z_th = (B + Z0 D) / (A + Z0 C)
  // so the network's step-up to the pad is  H_in = V_in / V_s = (V_th / V_s) / (1 + Z_th Y_L),
  // the die's gain from the pad's Thevenin source  H_th = V_out / V_th = A_v / (1 + Z_th Y_L),
  // and  S21 = b2 / a1 = 2 V_out / V_s = 2 A_v H_in.
  // Exact for linear blocks: the route estimates and the pads are the only other loads on RFIN and
  // RFOUT; VDD is an AC ground through the host's 100 nF, as in the transistor benches.
  //
  // With a large tone the LNA's gain is A_v c(A_in) (its compression below), and y12 returns that
  // smaller gain to the input: Y_L(c) = y11 + y12 A_v c + Y_pad + jw Cw_rfin. As the LNA compresses its
  // input conductance ~(1 + A_v c)/R_F falls, the step-up H_in(c) rises, and the chain compresses later
  // than the LNA. Simplification: y11, y12 and the pads stay linear, and the output's harmonics are
  // not followed (the tone sweep holds its fundamental only); doc/model.md holds the result against
  // the transistors' own sweep.
  real ath_re, ath_im;      // V_th / V_s
  real zth_re, zth_im;      // Z_th, ohm
  real y_on [0:7];          // the LNA's y11 y12 y21 y22 (re, im each), S; y_off: under PD
  real y_off [0:7];
  real yo_re, yo_im;        // Y_o, S
  real yx_re, yx_im;        // Y_pad + jw Cw_rfin, S

  task automatic chain(input bit off, input real c, output real s21_re, s21_im, av_re, av_im,
                       hin_re, hin_im, hth_re, hth_im);
    real y [0:7];
    real dr, di, tr, ti, ylr, yli, ur, ui;
    for (int k = 0; k < 8; k++) y[k] = off ? y_off[k] : y_on[k];
    // the LNA's gain: A_v c = -y21 c / (y22 + Y_o)
    dr = y[6] + yo_re;
    di = y[7] + yo_im;
    cdiv(-y[4] * c, -y[5] * c, dr, di, av_re, av_im);
    // Y_L = y11 + y12 A_v c + Y_pad + jw Cw_rfin
    cmul(y[2], y[3], av_re, av_im, tr, ti);
    ylr = y[0] + tr + yx_re;
    yli = y[1] + ti + yx_im;
    // 1 + Z_th Y_L, then H_th = A_v c / (1 + Z_th Y_L), H_in = (V_th / V_s) / (1 + Z_th Y_L)
    cmul(zth_re, zth_im, ylr, yli, ur, ui);
    ur = ur + 1.0;
    cdiv(av_re, av_im, ur, ui, hth_re, hth_im);
    cdiv(ath_re, ath_im, ur, ui, hin_re, hin_im);
    // S21 = 2 A_v c H_in
    cmul(2.0 * av_re, 2.0 * av_im, hin_re, hin_im, s21_re, s21_im);
  endtask

  // ---- figures of the chain, fixed once the parameters are read ----
  real s21_mag, s21pd_mag, knee_k, knee_q, a_peak, u_t;

  // The LNA's compression against the tone's amplitude a at IN (V), from the tone sweep into its
  // RFOUT load with IN driven hard:
  //   |V_out| = |A_v| a c(a),   c(a) = (1 + k a^2)^(-1/(2q)),   k = (10^(q/10) - 1) / A_1dB^2,
  // so that c(A_1dB) = -1 dB. Small tones lose gain as k a^2 / (2q), a third-order term, so two tones
  // beat into products of slope 3; q shapes the knee. With q < 1 the law's output peaks where
  // k a_peak^2 = q / (1 - q), about the sweep's last amplitude, and would fall beyond it; there the
  // output holds its peak.
  function automatic real compression(input real a);
    if (a > a_peak) return $pow(1.0 + knee_k * a_peak * a_peak, -1.0 / (2.0 * knee_q)) * a_peak / a;
    return $pow(1.0 + knee_k * a * a, -1.0 / (2.0 * knee_q));
  endfunction

  // The chain for a tone whose generator EMF has amplitude v_s: the amplitude at IN solves
  //   A_in = |H_in(c(A_in))| v_s,
  // by bisection between 0 (where the right side is larger) and a bound doubled from the
  // small-signal |H_in| v_s until it exceeds the right side; the chain's gain is then S21(c(A_in)).
  task automatic large_signal(input real v_s, output real s21_re, s21_im, a_out);
    real avr, avi, hinr, hini, hthr, hthi, lo, hi, mid;
    chain(0, 1.0, s21_re, s21_im, avr, avi, hinr, hini, hthr, hthi);
    lo = 0.0;
    hi = cabs(hinr, hini) * v_s;
    for (int k = 0; k < 60; k++) begin
      chain(0, compression(hi), s21_re, s21_im, avr, avi, hinr, hini, hthr, hthi);
      if (hi > cabs(hinr, hini) * v_s) break;
      hi = 2.0 * hi;
    end
    for (int k = 0; k < 80; k++) begin
      mid = 0.5 * (lo + hi);
      chain(0, compression(mid), s21_re, s21_im, avr, avi, hinr, hini, hthr, hthi);
      if (mid < cabs(hinr, hini) * v_s) lo = mid;
      else hi = mid;
    end
    chain(0, compression(lo), s21_re, s21_im, avr, avi, hinr, hini, hthr, hthi);
    a_out = cabs(s21_re, s21_im) / 2.0 * v_s;
  endtask

  // Two tones of equal available power at port 1, 20 MHz apart about 2.45 GHz. Nothing in the chain
  // holds memory over their spacing, so its output follows their beat point by point: over one beat
  // period the generator's envelope is e(theta) = 2 V_s cos(theta), the chain's output at RFOUT
  // b(theta) = S21(|e|) e / 2 (complex: the input's step-up turns as the LNA compresses), and b's
  // coefficients at theta and 3 theta are each output tone and the third-order product beside it,
  // delivered into RFOUT's 50 ohm.
  localparam int BEAT_POINTS = 64;
  task automatic two_tone(input real pin_dbm, output real tone_dbm, im3_dbm);
    real v_s, theta, e, s21r, s21i, a_rfout, t1r, t1i, t3r, t3i;
    v_s = $sqrt(8.0 * Z0 * $pow(10.0, (pin_dbm - 30.0) / 10.0));
    t1r = 0.0;
    t1i = 0.0;
    t3r = 0.0;
    t3i = 0.0;
    for (int k = 0; k < BEAT_POINTS; k++) begin
      theta = 2.0 * 3.14159265358979 * (k + 0.5) / BEAT_POINTS;
      e = 2.0 * v_s * $cos(theta);
      large_signal(e < 0.0 ? -e : e, s21r, s21i, a_rfout);
      t1r = t1r + 0.5 * e * (s21r * $cos(theta) + s21i * $sin(theta)) / BEAT_POINTS;
      t1i = t1i + 0.5 * e * (s21i * $cos(theta) - s21r * $sin(theta)) / BEAT_POINTS;
      t3r = t3r + 0.5 * e * (s21r * $cos(3.0 * theta) + s21i * $sin(3.0 * theta)) / BEAT_POINTS;
      t3i = t3i + 0.5 * e * (s21i * $cos(3.0 * theta) - s21r * $sin(3.0 * theta)) / BEAT_POINTS;
    end
    tone_dbm = 10.0 * $log10((t1r * t1r + t1i * t1i) / (2.0 * Z0)) + 30.0;
    im3_dbm = 10.0 * $log10((t3r * t3r + t3i * t3i) / (2.0 * Z0)) + 30.0;
  endtask

  // ln I0(x), I0 the modified Bessel function of the first kind: its series for x < 20, the
  // asymptotic form beyond (relative error below 1e-7 there)
  function automatic real ln_i0(input real x);
    real term, sum;
    if (x < 0.0) x = -x;
    if (x < 20.0) begin
      term = 1.0;
      sum = 1.0;
      for (int k = 1; k < 200 && term > 1e-17 * sum; k++) begin
        term = term * (x / 2.0) * (x / 2.0) / (k * k);
        sum = sum + term;
      end
      return $ln(sum);
    end
    return x - 0.5 * $ln(2.0 * 3.14159265358979 * x) + $ln(1.0 + 1.0 / (8.0 * x) + 9.0 / (128.0 * x * x));
  endfunction

  // The detector: a square-law source follower whose mean current the sink holds, so its source
  // rises by U_T ln I0 of the gate's swing over U_T; the law fitted to the transistors' sweep
  //   step(A) = det_law_scale U_T ln I0(det_law_gain A / U_T),  A the tone's amplitude at RFOUT,
  // det_law_gain the gate's share of A over the slope factor, det_law_scale the departure from weak
  // inversion. In DET_ZERO the shunt on the gate leaves it a share of the tone, so the zero moves with
  // the tone by the same law with its own gain (at most 10% of the step, design review R2):
  //   shift(A) = det_law_scale U_T ln I0(det_zero_gain A / U_T).
  function automatic real det_step(input real a);
    return p("det_law_scale") * u_t * ln_i0(p("det_law_gain") * a / u_t);
  endfunction
  function automatic real det_zero_shift(input real a);
    return p("det_law_scale") * u_t * ln_i0(p("det_zero_gain") * a / u_t);
  endfunction

  initial begin
    real s21r, s21i, avr, avi, hinr, hini, hthr, hthi, dr, di, t_board, l_a, f_net, f_die, ga;
    real ysr, ysi, g_th, s_noise;
    real pr, pi_, qr, ls_re, ls_im, ls_out;
    name_parameters;
    read_parameters;
    // V_th / V_s = 1 / (A + Z0 C),  Z_th = (B + Z0 D) / (A + Z0 C)
    dr = p("net_a_re") + Z0 * p("net_c_re_ms") * 1e-3;
    di = p("net_a_im") + Z0 * p("net_c_im_ms") * 1e-3;
    cdiv(1.0, 0.0, dr, di, ath_re, ath_im);
    pr = p("net_b_re_ohm") + Z0 * p("net_d_re");
    pi_ = p("net_b_im_ohm") + Z0 * p("net_d_im");
    cdiv(pr, pi_, dr, di, zth_re, zth_im);
    if (zth_re <= 0.0) $fatal(1, "nipmatchlna_rnm: the network's source resistance at the pad is not positive");
    // the blocks at RFIN and RFOUT, and the LNA's two-ports, in siemens
    yo_re = 1.0 / Z0 + p("pad_g_ms") * 1e-3 + p("det_g_ms") * 1e-3;
    yo_im = p("pad_b_ms") * 1e-3 + W * p("cw_rfout_ff") * 1e-15 + p("det_b_ms") * 1e-3;
    yx_re = p("pad_g_ms") * 1e-3;
    yx_im = p("pad_b_ms") * 1e-3 + W * p("cw_rfin_ff") * 1e-15;
    foreach (y_on[k]) begin
      y_on[k] = p({"lna_", y_name(k)}) * 1e-3;
      y_off[k] = p({"lnapd_", y_name(k)}) * 1e-3;
    end

    chain(0, 1.0, s21r, s21i, avr, avi, hinr, hini, hthr, hthi);
    s21_mag = cabs(s21r, s21i);
    s21_db = db20(s21_mag);

    // Noise (R. Fujimoto, "Foundation of S-Parameter and Silicon High-Frequency Amplifier", section
    // 3.2). The network's available gain from Z0, G_a = |V_th / V_s|^2 Z0 / Re(Z_th), L_a = 1 / G_a;
    // its noise factor at the board's temperature F_net = 1 + (L_a - 1) T / T0.
    // The die behind the network's source admittance Y_th = 1 / Z_th (at T0), as noise currents at
    // the pad in densities over 4 k, each referred to the LNA's input:
    //   the source               T0 Re(Y_th)
    //   the RFIN pad's loss      T G_pad, at the die's temperature T
    //   the LNA, from its source admittance Y_s = Y_th + Y_pad + jw Cw_rfin, by its noise parameters
    //                            T0 ((F_min - 1) G_s + R_n |Y_s - Y_opt|^2)
    //   the losses at OUT (the RFOUT pad and the detector's input; port 2 noiseless), a current at
    //   OUT referred to IN through the LNA's chain matrix, B = -1 / y21 and D = -y11 / y21:
    //                            T (G_pad + G_det) |(y11 + Y_s) / y21|^2
    // F_die = (their sum) / (T0 Re(Y_th)); Friis: F = F_net + (F_die - 1) L_a.
    t_board = p("temp_c") + 273.15;
    ga = cabs(ath_re, ath_im) * cabs(ath_re, ath_im) * Z0 / zth_re;
    l_a = 1.0 / ga;
    net_loss_db = 10.0 * $log10(l_a);
    f_net = 1.0 + (l_a - 1.0) * t_board / T0;
    cdiv(1.0, 0.0, zth_re, zth_im, ysr, ysi);          // Y_th
    g_th = ysr;
    ysr = ysr + yx_re;                                  // Y_s at the LNA's input
    ysi = ysi + yx_im;
    if (ysr <= 0.0) $fatal(1, "nipmatchlna_rnm: the LNA's source conductance is not positive");
    if (p("lna_fmin") < 1.0 || p("lna_rn_ohm") < 0.0 || p("lna_gopt_ms") < 0.0)
      $fatal(1, "nipmatchlna_rnm: the LNA's noise parameters need F_min >= 1, R_n >= 0 and G_opt >= 0");
    dr = ysr - p("lna_gopt_ms") * 1e-3;
    di = ysi - p("lna_bopt_ms") * 1e-3;
    cdiv(y_on[0] + ysr, y_on[1] + ysi, y_on[4], y_on[5], pr, pi_);   // (y11 + Y_s) / y21
    s_noise = T0 * g_th + t_board * p("pad_g_ms") * 1e-3
            + T0 * ((p("lna_fmin") - 1.0) * ysr + p("lna_rn_ohm") * (dr * dr + di * di))
            + t_board * (p("pad_g_ms") + p("det_g_ms")) * 1e-3 * (pr * pr + pi_ * pi_);
    f_die = s_noise / (T0 * g_th);
    die_nf_db = 10.0 * $log10(f_die);
    nf_db = 10.0 * $log10(f_net + (f_die - 1.0) * l_a);

    // Compression: the generator's EMF V_s at which |S21| has fallen by 1 dB (bisection on log V_s
    // between 1 uV and 10 V), an available power V_s^2 / (8 Z0) at port 1.
    knee_q = p("lna_knee_q");
    if (knee_q <= 0.0 || p("lna_a1db_mv") <= 0.0)
      $fatal(1, "nipmatchlna_rnm: the compression law needs a positive lna_a1db_mv and lna_knee_q");
    knee_k = ($pow(10.0, knee_q / 10.0) - 1.0) / (p("lna_a1db_mv") * 1e-3) / (p("lna_a1db_mv") * 1e-3);
    a_peak = knee_q < 1.0 ? $sqrt(knee_q / (1.0 - knee_q) / knee_k) : 1.0e300;
    pr = -6.0;
    pi_ = 1.0;
    for (int k = 0; k < 60; k++) begin
      qr = 0.5 * (pr + pi_);
      large_signal($pow(10.0, qr), ls_re, ls_im, ls_out);
      if (db20(cabs(ls_re, ls_im)) > s21_db - 1.0) pr = qr;
      else pi_ = qr;
    end
    ip1db_dbm = 10.0 * $log10($pow(10.0, 2.0 * pr) / (8.0 * Z0)) + 30.0;

    // Power-down: the same chain with the LNA's power-down two-port, no compression (far below it).
    chain(1, 1.0, s21r, s21i, avr, avi, hinr, hini, hthr, hthi);
    s21pd_mag = cabs(s21r, s21i);

    u_t = K_B * t_board / Q_E;
    ready = 1;
  end

  // ---- behaviour at the ports ----
  real a_out;     // tone amplitude at RFOUT, V
  always @* begin
    real v_s, s21_re, s21_im;
    if (!ready) begin
      rfout_dbm = -300.0;
      a_out = 0.0;
    end else if (pd !== 1'b0) begin
      // under PD (or PD unknown) the LNA is off: what passes is the off two-port's feedthrough
      rfout_dbm = rfin_dbm + db20(s21pd_mag);
      a_out = 0.0;
    end else begin
      // V_s: the generator's EMF for rfin_dbm available from Z0
      v_s = $sqrt(8.0 * Z0 * $pow(10.0, (rfin_dbm - 30.0) / 10.0));
      large_signal(v_s, s21_re, s21_im, a_out);
      rfout_dbm = rfin_dbm + db20(cabs(s21_re, s21_im));
    end
  end

  // The test mux drives TEST only with PD low and a select high (one-hot in the controller's states);
  // PD opens both gates whatever the selects say. Both selects high is no state of the controller:
  // the model flags it (sel_error), whatever PD, and still reads VMON on TEST.
  assign test_on = ~pd & (sel_mon | sel_det);
  assign sel_error = (sel_mon === 1'b1) && (sel_det === 1'b1);

  always @* begin
    if (!ready || test_on !== 1'b1) test_v = 0.0;
    else if (sel_mon === 1'b1) test_v = p("vmon_v");
    // DET_ZERO: the zero, moved by the tone at RFOUT; DET_RF: the zero and the step for that tone.
    // With sel_det but not det_en (no state of the controller) the sink is off: the model keeps the
    // zero of no tone there.
    else if (det_en !== 1'b1) test_v = p("det_zero_v");
    else if (det_zero === 1'b1) test_v = p("det_zero_v") + det_zero_shift(a_out);
    else test_v = p("det_zero_v") + det_step(a_out);
  end

  always @* begin
    if (!ready) begin
      det_ua = 0.0;
      idd_ua = 0.0;
    end else if (pd !== 1'b0) begin
      det_ua = 0.0;
      idd_ua = p("idd_pd_ua");
    end else begin
      det_ua = det_en === 1'b1 ? p("det_on_ua") : 0.0;
      idd_ua = p("idd_normal_ua") + det_ua;
    end
  end
endmodule
