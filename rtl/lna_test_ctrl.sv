// Test-mode control for the LNA. MODE is registered on CLK and decoded into the
// detector enable and the two test-pin switch selects, all driven straight from flops.
// When the selected source changes, both selects are held low for two CLK cycles
// before the new one is asserted, so the detector output and the current-sense node
// are never joined on TEST. RST_N clears everything asynchronously to mode 00.

module lna_test_ctrl (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic [1:0] MODE,
  output logic       EN_DET,
  output logic       SEL_DET,
  output logic       SEL_ISENSE
);

  localparam int BreakCycles = 2;

  typedef enum logic [1:0] {
    SourceNone   = 2'b00,
    SourceDet    = 2'b01,
    SourceIsense = 2'b10
  } source_t;

  logic [1:0] mode_q;
  source_t    target;
  source_t    source_q;
  logic [$clog2(BreakCycles)-1:0] break_count;

  // mode decode
  always_comb begin
    case (mode_q)
      2'b01:   target = SourceDet;
      2'b10:   target = SourceIsense;
      default: target = SourceNone;
    endcase
  end

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      mode_q      <= 2'b00;
      source_q    <= SourceNone;
      break_count <= '0;
      EN_DET      <= 1'b0;
      SEL_DET     <= 1'b0;
      SEL_ISENSE  <= 1'b0;
    end else begin
      mode_q <= MODE;
      EN_DET <= (mode_q != 2'b00);

      // break before make
      if (target != source_q) begin
        source_q    <= target;
        break_count <= $bits(break_count)'(BreakCycles - 1);
        SEL_DET     <= 1'b0;
        SEL_ISENSE  <= 1'b0;
      end else if (break_count != 0) begin
        break_count <= break_count - 1'b1;
      end else begin
        SEL_DET    <= (source_q == SourceDet);
        SEL_ISENSE <= (source_q == SourceIsense);
      end
    end
  end

endmodule
