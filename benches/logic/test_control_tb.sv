// -----------------------------------------------------------------------------
// test_control_tb.sv : truth table and reset test of test_control
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module test_control_tb;

  localparam int PAIRS  = 11;
  localparam int INPUTS = 9;
  localparam logic [2:0] LEVELS = 3'bx10;  // input levels of the reset test, indexed 0, 1, 2

  logic       rst_n;
  logic       sdn;
  logic       fr;
  logic       test;
  logic       rld_en;
  logic [1:0] atb_sel;
  logic       lo_p;
  logic       lo_n;

  logic el, el_b, cm, cm_b, inj, inj_b, injcm, injcm_b;
  logic restore, restore_b, atb_out, atb_out_b, atb_vcm, atb_vcm_b;
  logic bias_en, bias_en_b, rld_on, rld_on_b, rld_follow, rld_follow_b, lo_on, lo_on_b;
  logic lod;

  test_control dut (.*);

  // Controls and their complements in the column order of the truth table
  logic [PAIRS-1:0] control;
  logic [PAIRS-1:0] control_b;

  assign control   = {el,   cm,   inj,   injcm,   restore,   atb_out,   atb_vcm,
                      bias_en,   rld_on,   rld_follow,   lo_on};
  assign control_b = {el_b, cm_b, inj_b, injcm_b, restore_b, atb_out_b, atb_vcm_b,
                      bias_en_b, rld_on_b, rld_follow_b, lo_on_b};

  int vectors        = 0;
  int checks         = 0;
  int failures       = 0;
  int reset_vectors  = 0;
  int reset_checks   = 0;
  int reset_unknowns = 0;
  int reset_wrong    = 0;

  // ---------------------------------------------------------------------------
  // Truth table, 1 = switch or block on
  // ---------------------------------------------------------------------------

  // Controls in the order above, then lod
  function automatic logic [PAIRS:0] expected(input logic rst_n_in, input logic sdn_in, input logic fr_in,
                                        input logic test_in, input logic rld_en_in,
                                        input logic [1:0] atb_sel_in, input logic lo_p_in,
                                        input logic lo_n_in);
    logic s_el, s_cm, s_inj, s_injcm, s_restore, s_atb_out, s_atb_vcm;
    logic s_bias, s_rld, s_follow, s_lo, s_lod;

    // reset: normal mode, restore closed, bus released, bias on, modes off
    s_el      = 1'b1;
    s_cm      = 1'b0;
    s_inj     = 1'b0;
    s_injcm   = 1'b1;
    s_restore = 1'b1;
    s_atb_out = 1'b0;
    s_atb_vcm = 1'b0;
    s_bias    = 1'b1;
    s_rld     = 1'b0;
    s_follow  = 1'b0;
    s_lo      = 1'b0;
    s_lod     = 1'b0;

    if (rst_n_in == 1'b1 && sdn_in == 1'b1) begin
      // shutdown: electrodes open, everything else parked
      s_el   = 1'b0;
      s_bias = 1'b0;
    end else if (rst_n_in == 1'b1) begin
      s_restore = fr_in;

      if (test_in == 1'b1) begin
        s_el    = 1'b0;
        s_cm    = 1'b1;
        s_inj   = 1'b1;
        s_injcm = 1'b0;
      end

      case (atb_sel_in)
        2'b01:   {s_atb_out, s_atb_vcm} = 2'b10;
        2'b10:   {s_atb_out, s_atb_vcm} = 2'b01;
        default: {s_atb_out, s_atb_vcm} = 2'b00;
      endcase

      if (rld_en_in == 1'b1) begin
        s_rld    = 1'b1;
        s_lo     = 1'b1;
        s_follow = test_in;
        s_lod    = (test_in == 1'b0) && (lo_p_in == 1'b1 || lo_n_in == 1'b1);
      end
    end

    return {s_el, s_cm, s_inj, s_injcm, s_restore, s_atb_out, s_atb_vcm,
            s_bias, s_rld, s_follow, s_lo, s_lod};
  endfunction

  function automatic string name_of(input int index);
    case (index)
      0:       return "el";
      1:       return "cm";
      2:       return "inj";
      3:       return "injcm";
      4:       return "restore";
      5:       return "atb_out";
      6:       return "atb_vcm";
      7:       return "bias_en";
      8:       return "rld_on";
      9:       return "rld_follow";
      default: return "lo_on";
    endcase
  endfunction

  function automatic string vector_text();
    return $sformatf("rst_n=%b sdn=%b fr=%b test=%b rld_en=%b atb_sel=%b lo_p=%b lo_n=%b",
                     rst_n, sdn, fr, test, rld_en, atb_sel, lo_p, lo_n);
  endfunction

  // ---------------------------------------------------------------------------
  // Every input vector
  // ---------------------------------------------------------------------------

  task automatic check_vector();
    logic [PAIRS-1:0] want;
    logic             want_lod;

    {want, want_lod} = expected(rst_n, sdn, fr, test, rld_en, atb_sel, lo_p, lo_n);
    vectors++;

    for (int i = 0; i < PAIRS; i++) begin
      int bit_index = PAIRS - 1 - i;

      checks += 2;
      if (control[bit_index] !== want[bit_index]) begin
        failures++;
        $display("mismatch %s: %s = %b, expected %b", vector_text(), name_of(i),
                 control[bit_index], want[bit_index]);
      end
      if (control_b[bit_index] !== ~want[bit_index]) begin
        failures++;
        $display("mismatch %s: %s_b = %b, expected %b", vector_text(), name_of(i),
                 control_b[bit_index], ~want[bit_index]);
      end
    end

    checks++;
    if (lod !== want_lod) begin
      failures++;
      $display("mismatch %s: lod = %b, expected %b", vector_text(), lod, want_lod);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Reset with the other inputs at 0, 1 or x
  // ---------------------------------------------------------------------------

  task automatic reset_check(input string name, input logic value, input logic want);
    reset_checks++;
    if ($isunknown(value)) begin
      reset_unknowns++;
      $display("reset unknown %s: %s = %b", vector_text(), name, value);
    end else if (value !== want) begin
      reset_wrong++;
      $display("reset wrong %s: %s = %b", vector_text(), name, value);
    end
  endtask

  task automatic check_reset();
    logic [PAIRS-1:0] want;
    logic             want_lod;

    {want, want_lod} = expected(1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 2'b00, 1'b0, 1'b0);
    reset_vectors++;

    for (int i = 0; i < PAIRS; i++) begin
      int bit_index = PAIRS - 1 - i;

      reset_check(name_of(i), control[bit_index], want[bit_index]);
      reset_check({name_of(i), "_b"}, control_b[bit_index], ~want[bit_index]);
    end
    reset_check("lod", lod, want_lod);
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  initial begin
    logic [INPUTS-2:0] levels;
    int                rest;

    for (int code = 0; code < 2 ** INPUTS; code++) begin
      {rst_n, sdn, fr, test, rld_en, atb_sel, lo_p, lo_n} = code[INPUTS-1:0];
      #1;
      check_vector();
    end

    rst_n = 1'b0;
    for (int code = 0; code < 3 ** (INPUTS - 1); code++) begin
      rest = code;
      for (int i = 0; i < INPUTS - 1; i++) begin
        levels[i] = LEVELS[rest % 3];
        rest      = rest / 3;
      end
      {sdn, fr, test, rld_en, atb_sel, lo_p, lo_n} = levels;
      #1;
      check_reset();
    end

    $display("logic_summary vectors=%0d checks=%0d failures=%0d reset_vectors=%0d reset_checks=%0d reset_unknowns=%0d reset_wrong=%0d",
             vectors, checks, failures, reset_vectors, reset_checks, reset_unknowns, reset_wrong);
    $finish;
  end

endmodule
