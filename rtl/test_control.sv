// -----------------------------------------------------------------------------
// test_control.sv : switch controls for test, restore and ATB
// -----------------------------------------------------------------------------

module test_control (
  input  logic       rst_n,
  input  logic       fr,
  input  logic       test,
  input  logic [1:0] atb_sel,
  output logic       el,
  output logic       el_b,
  output logic       cm,
  output logic       cm_b,
  output logic       inj,
  output logic       inj_b,
  output logic       injcm,
  output logic       injcm_b,
  output logic       restore,
  output logic       restore_b,
  output logic       atb_out,
  output logic       atb_out_b,
  output logic       atb_vcm,
  output logic       atb_vcm_b
);

  // Reset is applied by gating, not by a case on the inputs, so that a low
  // rst_n decides every output (0 AND x = 0) while the other inputs are
  // still unknown at power-up.
  logic test_on;
  logic atb_out_on;
  logic atb_vcm_on;

  assign test_on    = rst_n & test;
  assign atb_out_on = rst_n & ~atb_sel[1] &  atb_sel[0];
  assign atb_vcm_on = rst_n &  atb_sel[1] & ~atb_sel[0];

  // Electrode and test injection switches
  assign el      = ~test_on;
  assign el_b    =  test_on;
  assign cm      =  test_on;
  assign cm_b    = ~test_on;
  assign inj     =  test_on;
  assign inj_b   = ~test_on;
  assign injcm   = ~test_on;
  assign injcm_b =  test_on;

  // Pseudo-resistor restore
  assign restore   = ~rst_n | fr;
  assign restore_b =  rst_n & ~fr;

  // Analog test bus
  assign atb_out   =  atb_out_on;
  assign atb_out_b = ~atb_out_on;
  assign atb_vcm   =  atb_vcm_on;
  assign atb_vcm_b = ~atb_vcm_on;

endmodule
