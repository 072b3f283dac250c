// -----------------------------------------------------------------------------
// test_control.sv : switch controls for test, restore, ATB and the modes
// -----------------------------------------------------------------------------

module test_control (
  input  logic       rst_n,
  input  logic       sdn,
  input  logic       fr,
  input  logic       test,
  input  logic       rld_en,
  input  logic [1:0] atb_sel,
  input  logic       lo_p,
  input  logic       lo_n,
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
  output logic       atb_vcm_b,
  output logic       bias_en,
  output logic       bias_en_b,
  output logic       rld_on,
  output logic       rld_on_b,
  output logic       rld_follow,
  output logic       rld_follow_b,
  output logic       lo_on,
  output logic       lo_on_b,
  output logic       lod
);

  // Reset is applied by gating, not by a case on the inputs, so that a low
  // rst_n decides every output (0 AND x = 0) while the other inputs are
  // still unknown at power-up. Under reset the bias runs and the modes are
  // off, as with RLD_EN at 0.
  logic shutdown;
  logic active;
  logic test_on;
  logic modes_on;
  logic atb_out_on;
  logic atb_vcm_on;

  assign shutdown   = rst_n & sdn;
  assign active     = rst_n & ~sdn;
  assign test_on    = active & test;
  assign modes_on   = active & rld_en;
  assign atb_out_on = active & ~atb_sel[1] &  atb_sel[0];
  assign atb_vcm_on = active &  atb_sel[1] & ~atb_sel[0];

  // Electrode and test injection switches, electrodes open in shutdown
  assign el      = ~(test_on | shutdown);
  assign el_b    =   test_on | shutdown;
  assign cm      =  test_on;
  assign cm_b    = ~test_on;
  assign inj     =  test_on;
  assign inj_b   = ~test_on;
  assign injcm   = ~test_on;
  assign injcm_b =  test_on;

  // Pseudo-resistor restore, closed in shutdown
  assign restore   = ~rst_n | fr | shutdown;
  assign restore_b = ~restore;

  // Analog test bus
  assign atb_out   =  atb_out_on;
  assign atb_out_b = ~atb_out_on;
  assign atb_vcm   =  atb_vcm_on;
  assign atb_vcm_b = ~atb_vcm_on;

  // Bias, right-leg drive and leads-off detection
  assign bias_en      = ~shutdown;
  assign bias_en_b    =  shutdown;
  assign rld_on       =  modes_on;
  assign rld_on_b     = ~modes_on;
  assign rld_follow   =  modes_on & test;
  assign rld_follow_b = ~(modes_on & test);
  assign lo_on        =  modes_on;
  assign lo_on_b      = ~modes_on;
  assign lod          =  modes_on & ~test & (lo_p | lo_n);

endmodule
