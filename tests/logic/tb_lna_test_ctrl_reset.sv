// Reset test of the synthesised lna_test_ctrl: no output may be x or z after reset

`timescale 1ns / 1ps

module tb_lna_test_ctrl_reset;

  localparam logic ResetStart = 1'bx;
  localparam logic [1:0] ModeStart = 2'bxx;

  `include "lna_test_ctrl_harness.svh"

  int unknown_outputs = 0;
  int wrong_outputs = 0;
  int samples = 0;

  logic [1:0] sequence_modes [6] = '{2'b00, 2'b01, 2'b10, 2'b11, 2'b01, 2'b00};

  function automatic logic [2:0] settled(logic [1:0] value);
    return {value != 2'b00, value == 2'b01, value == 2'b10};
  endfunction

  task automatic sample(logic [2:0] expected, logic exact);
    logic [2:0] got;
    got = {en_det, sel_det, sel_isense};
    samples++;
    for (int i = 0; i < 3; i++)
      if (got[i] !== 1'b0 && got[i] !== 1'b1) unknown_outputs++;
    if (exact && got !== expected) begin
      wrong_outputs++;
      $display("%0.1f ns: outputs %b, expected %b", $realtime, got, expected);
    end
  endtask

  initial begin
    // Power-up: every flop is x, and MODE stays unknown while reset is held
    #(2.3 * Period);
    rst_n = 1'b0;
    #1;
    sample(3'b000, 1'b1);
    repeat (3) begin
      @(posedge clk);
      #1;
      sample(3'b000, 1'b1);
    end

    @(negedge clk);
    mode = 2'b00;
    @(negedge clk);
    rst_n = 1'b1;

    // Every mode after reset, each held until settled
    foreach (sequence_modes[i]) begin
      @(negedge clk);
      mode = sequence_modes[i];
      repeat (6) begin
        @(posedge clk);
        #1;
        sample(3'b000, 1'b0);
      end
      sample(settled(sequence_modes[i]), 1'b1);
    end

    $display("samples = %0d", samples);
    $display("wrong_outputs = %0d", wrong_outputs);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
