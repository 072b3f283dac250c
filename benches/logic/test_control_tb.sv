// -----------------------------------------------------------------------------
// test_control_tb.sv : truth table and reset test of test_control
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module test_control_tb;

  localparam int SWITCHES = 7;
  localparam logic [2:0] LEVELS = 3'bx10;  // input levels of the reset test, indexed 0, 1, 2

  logic       rst_n;
  logic       fr;
  logic       test;
  logic [1:0] atb_sel;

  logic el, el_b, cm, cm_b, inj, inj_b, injcm, injcm_b;
  logic restore, restore_b, atb_out, atb_out_b, atb_vcm, atb_vcm_b;

  test_control dut (.*);

  // Switch controls in the column order of the truth table
  logic [SWITCHES-1:0] control;
  logic [SWITCHES-1:0] control_b;

  assign control   = {el,   cm,   inj,   injcm,   restore,   atb_out,   atb_vcm};
  assign control_b = {el_b, cm_b, inj_b, injcm_b, restore_b, atb_out_b, atb_vcm_b};

  int vectors        = 0;
  int checks         = 0;
  int failures       = 0;
  int reset_vectors  = 0;
  int reset_checks   = 0;
  int reset_unknowns = 0;
  int reset_wrong    = 0;

  // ---------------------------------------------------------------------------
  // Truth table, 1 = switch on
  // ---------------------------------------------------------------------------

  function automatic logic [SWITCHES-1:0] expected(input logic rst_n_in, input logic fr_in,
                                                   input logic test_in, input logic [1:0] atb_sel_in);
    logic s_el, s_cm, s_inj, s_injcm, s_restore, s_atb_out, s_atb_vcm;

    if (rst_n_in == 1'b0) begin
      s_el      = 1'b1;
      s_cm      = 1'b0;
      s_inj     = 1'b0;
      s_injcm   = 1'b1;
      s_restore = 1'b1;
      s_atb_out = 1'b0;
      s_atb_vcm = 1'b0;
    end else begin
      s_restore = fr_in;

      if (test_in == 1'b0) begin
        s_el    = 1'b1;
        s_cm    = 1'b0;
        s_inj   = 1'b0;
        s_injcm = 1'b1;
      end else begin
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
    end

    return {s_el, s_cm, s_inj, s_injcm, s_restore, s_atb_out, s_atb_vcm};
  endfunction

  function automatic string name_of(input int index);
    case (index)
      0:       return "el";
      1:       return "cm";
      2:       return "inj";
      3:       return "injcm";
      4:       return "restore";
      5:       return "atb_out";
      default: return "atb_vcm";
    endcase
  endfunction

  function automatic string vector_text();
    return $sformatf("rst_n=%b fr=%b test=%b atb_sel=%b", rst_n, fr, test, atb_sel);
  endfunction

  // ---------------------------------------------------------------------------
  // Every input vector
  // ---------------------------------------------------------------------------

  task automatic check_vector();
    logic [SWITCHES-1:0] want;

    want = expected(rst_n, fr, test, atb_sel);
    vectors++;

    for (int i = 0; i < SWITCHES; i++) begin
      int bit_index = SWITCHES - 1 - i;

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
  endtask

  // ---------------------------------------------------------------------------
  // Reset with the other inputs at 0, 1 or x
  // ---------------------------------------------------------------------------

  task automatic check_reset();
    logic [SWITCHES-1:0] want;
    logic                value;

    want = expected(1'b0, 1'b0, 1'b0, 2'b00);
    reset_vectors++;

    for (int i = 0; i < SWITCHES; i++) begin
      int bit_index = SWITCHES - 1 - i;

      for (int side = 0; side < 2; side++) begin
        reset_checks++;
        value = side ? control_b[bit_index] : control[bit_index];
        if ($isunknown(value)) begin
          reset_unknowns++;
          $display("reset unknown %s: %s%s = %b", vector_text(), name_of(i), side ? "_b" : "", value);
        end else if (value !== (side ? ~want[bit_index] : want[bit_index])) begin
          reset_wrong++;
          $display("reset wrong %s: %s%s = %b", vector_text(), name_of(i), side ? "_b" : "", value);
        end
      end
    end
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  initial begin
    for (int code = 0; code < 32; code++) begin
      {rst_n, fr, test, atb_sel} = code[4:0];
      #1;
      check_vector();
    end

    rst_n = 1'b0;
    for (int code = 0; code < 81; code++) begin
      fr         = LEVELS[code % 3];
      test       = LEVELS[(code / 3) % 3];
      atb_sel[1] = LEVELS[(code / 9) % 3];
      atb_sel[0] = LEVELS[(code / 27) % 3];
      #1;
      check_reset();
    end

    $display("logic_summary vectors=%0d checks=%0d failures=%0d reset_vectors=%0d reset_checks=%0d reset_unknowns=%0d reset_wrong=%0d",
             vectors, checks, failures, reset_vectors, reset_checks, reset_unknowns, reset_wrong);
    $finish;
  end

endmodule
