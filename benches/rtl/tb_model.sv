// The model bench's testbench: the real-number model (model/nipmatchlna_rnm.sv) with the parameter
// file of one corner (+params=FILE), printing its figures as `name = number` for benches/model.py.
//   s21_db, nf_db, ip1db_dbm    the model's small-signal S21, noise figure and input 1 dB point
//   net_loss_db, die_nf_db      the network's available loss, and the die's noise figure behind it
//   gain_small_db               rfout_dbm - rfin_dbm at -60 dBm (equals s21_db)
//   compression_at_ip1db_db     s21_db - (rfout_dbm - rfin_dbm) at rfin_dbm = ip1db_dbm (1 dB)
//   two_tone_mN_tone_dbm, two_tone_mN_im3_dbm   each output tone and third-order product of the
//                               model's two-tone at -N dBm a tone
//   det_zero_v, det_step_mv     TEST in DET_ZERO, and DET_RF less DET_ZERO, both with a -25 dBm tone
//                               (the detector bench's definition)
//   vmon_v                      TEST in BIAS
//   idd_ma, idd_det_ma          supply current in NORMAL and with the detector on
//   idd_pd_ua, pd_gain_db       supply current and rfout_dbm - rfin_dbm under PD
`timescale 1ns / 1ps
module tb_model;
  int two_tone_dbm [6] = '{-50, -40, -30, -20, -15, -10};
  real rfin_dbm = -60.0;
  real rfout_dbm, test_v, idd_ua, det_ua, s21_db, nf_db, ip1db_dbm, net_loss_db, die_nf_db, zero_v;
  real tone_dbm, im3_dbm;
  logic pd = 0, sel_mon = 0, sel_det = 0, det_en = 0, det_zero = 0, test_on, sel_error;

  nipmatchlna_rnm dut (.rfin_dbm(rfin_dbm), .rfout_dbm(rfout_dbm), .pd(pd), .sel_mon(sel_mon),
      .sel_det(sel_det), .det_en(det_en), .det_zero(det_zero), .test_v(test_v), .test_on(test_on),
      .idd_ua(idd_ua), .det_ua(det_ua), .s21_db(s21_db), .nf_db(nf_db), .ip1db_dbm(ip1db_dbm),
      .net_loss_db(net_loss_db), .die_nf_db(die_nf_db), .sel_error(sel_error));

  initial begin
    #1;
    $display("s21_db = %.9g", s21_db);
    $display("nf_db = %.9g", nf_db);
    $display("ip1db_dbm = %.9g", ip1db_dbm);
    $display("net_loss_db = %.9g", net_loss_db);
    $display("die_nf_db = %.9g", die_nf_db);
    $display("gain_small_db = %.9g", rfout_dbm - rfin_dbm);
    $display("idd_ma = %.9g", idd_ua / 1000.0);
    rfin_dbm = ip1db_dbm;
    #1 $display("compression_at_ip1db_db = %.9g", s21_db - (rfout_dbm - rfin_dbm));
    foreach (two_tone_dbm[k]) begin
      dut.two_tone(two_tone_dbm[k], tone_dbm, im3_dbm);
      $display("two_tone_m%0d_tone_dbm = %.9g", -two_tone_dbm[k], tone_dbm);
      $display("two_tone_m%0d_im3_dbm = %.9g", -two_tone_dbm[k], im3_dbm);
    end
    sel_mon = 1;
    #1 $display("vmon_v = %.9g", test_v);
    sel_mon = 0;
    rfin_dbm = -25.0;
    sel_det = 1;
    det_en = 1;
    det_zero = 1;
    #1 zero_v = test_v;
    $display("det_zero_v = %.9g", zero_v);
    $display("idd_det_ma = %.9g", idd_ua / 1000.0);
    det_zero = 0;
    #1 $display("det_step_mv = %.9g", 1000.0 * (test_v - zero_v));
    sel_det = 0;
    det_en = 0;
    pd = 1;
    #1 $display("idd_pd_ua = %.9g", idd_ua);
    $display("pd_gain_db = %.9g", rfout_dbm - rfin_dbm);
    $finish;
  end
endmodule
