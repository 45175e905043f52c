// Clock, ports and the lna_test_ctrl instance shared by the logic benches.
// The including bench sets ResetStart and ModeStart, the values before its first step.

  localparam real Period = 20.0;

  logic       clk = 1'b0;
  logic       rst_n = ResetStart;
  logic [1:0] mode = ModeStart;
  wire        en_det;
  wire        sel_det;
  wire        sel_isense;

  lna_test_ctrl dut (
    .CLK(clk),
    .RST_N(rst_n),
    .MODE(mode),
    .EN_DET(en_det),
    .SEL_DET(sel_det),
    .SEL_ISENSE(sel_isense)
  );

  always #(Period / 2) clk = ~clk;
