// Self-checking bench for lna_test_ctrl against a reference model

`timescale 1ns / 1ps

module tb_lna_test_ctrl;

  localparam logic ResetStart = 1'b0;
  localparam logic [1:0] ModeStart = 2'b00;
  localparam int Seed = 20240611;
  localparam int RandomSteps = 4000;

  `include "lna_test_ctrl_harness.svh"

  int failures = 0;
  int checks = 0;
  int seed = Seed;

  // Reference model. A switch closes only once the decoded source has been the
  // same for three MODE samples in a row, one for the input register and two
  // for the break.
  logic [1:0] sample [1:4];
  int         open_cycles;

  function automatic logic [1:0] source_of(logic [1:0] value);
    return (value == 2'b11) ? 2'b00 : value;
  endfunction

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 1; i <= 4; i++) sample[i] <= 2'b00;
    end else begin
      sample[1] <= mode;
      for (int i = 2; i <= 4; i++) sample[i] <= sample[i - 1];
    end
  end

  function automatic logic [2:0] expected();
    logic [1:0] source;
    source = source_of(sample[2]);
    if (source != source_of(sample[3]) || source != source_of(sample[4]))
      source = 2'b00;
    return {sample[2] != 2'b00, source == 2'b01, source == 2'b10};
  endfunction

  // checks just before every rising edge
  always @(negedge clk) begin
    #(Period / 2 - 1.0);
    if (rst_n) check();
  end

  task automatic check();
    logic [2:0] got;
    got = {en_det, sel_det, sel_isense};
    checks++;
    if (got !== expected()) begin
      failures++;
      if (failures <= 20)
        $display("%0.1f ns: got EN_DET SEL_DET SEL_ISENSE = %b, expected %b", $realtime, got,
                 expected());
    end
    if (sel_det === 1'b1 && sel_isense === 1'b1) begin
      failures++;
      $display("%0.1f ns: both switches closed", $realtime);
    end
    if ((sel_det || sel_isense) && !en_det) begin
      failures++;
      $display("%0.1f ns: switch closed with the detector off", $realtime);
    end
  endtask

  // break length, independent of the model
  logic last_det = 1'b0;
  logic last_isense = 1'b0;

  always @(posedge clk) begin
    #1;
    if (!sel_det && !sel_isense) begin
      open_cycles++;
    end else begin
      if ((sel_det && !last_det) || (sel_isense && !last_isense)) begin
        if (open_cycles < 2) begin
          failures++;
          $display("%0.1f ns: switch closed after %0d open cycles", $realtime, open_cycles);
        end
      end
      open_cycles = 0;
    end
    last_det = sel_det;
    last_isense = sel_isense;
  end

  task automatic hold(logic [1:0] value, int cycles);
    @(negedge clk);
    mode = value;
    repeat (cycles - 1) @(negedge clk);
  endtask

  initial begin
    open_cycles = 100;
    #(3 * Period);
    @(negedge clk);
    rst_n = 1'b1;

    // every transition, settled
    for (int from = 0; from < 4; from++)
      for (int to = 0; to < 4; to++) begin
        hold(from[1:0], 6);
        hold(to[1:0], 6);
      end

    // every transition with a change inside the break
    for (int from = 0; from < 4; from++)
      for (int via = 0; via < 4; via++)
        for (int to = 0; to < 4; to++)
          for (int dwell = 1; dwell <= 3; dwell++) begin
            hold(from[1:0], 5);
            hold(via[1:0], dwell);
            hold(to[1:0], 5);
          end

    // random sequences
    void'($urandom(seed));
    for (int step = 0; step < RandomSteps; step++)
      hold(2'($urandom_range(0, 3)), $urandom_range(1, 5));

    // asynchronous reset in the middle of a cycle
    for (int value = 1; value < 4; value++) begin
      hold(value[1:0], 6);
      @(posedge clk);
      #(Period / 4);
      rst_n = 1'b0;
      #1;
      checks++;
      if ({en_det, sel_det, sel_isense} !== 3'b000) begin
        failures++;
        $display("%0.1f ns: outputs %b during reset", $realtime, {en_det, sel_det, sel_isense});
      end
      @(negedge clk);
      mode = 2'b00;
      @(negedge clk);
      rst_n = 1'b1;
      open_cycles = 100;
    end
    hold(2'b00, 4);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
