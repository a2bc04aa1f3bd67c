// =============================================================================
// sinc3.sv                     sinc3 decimator by 128 of the bitstream
// =============================================================================

module sinc3 (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        dout,
  output logic [21:0] word,
  output logic        word_valid
);

  // Every register wraps modulo 2^22. The word is at most 2^21, so the
  // differences taken by the combs come out exact.
  localparam int WIDTH = 22;

  logic             phase;
  logic [6:0]       count;
  logic             sample;
  logic             last;

  logic [WIDTH-1:0] integrator1, integrator2, integrator3;
  logic [WIDTH-1:0] integrator1_next, integrator2_next, integrator3_next;
  logic [WIDTH-1:0] delay1, delay2, delay3;
  logic [WIDTH-1:0] comb1, comb2, comb3;

  // ---------------------------------------------------------------------------
  // Sample enable
  // ---------------------------------------------------------------------------

  // dout holds for two clk periods, so either phase reads each bit once
  assign sample = ~phase;
  assign last   = sample & (count == 7'd127);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= 1'b0;
      count <= 7'd0;
    end else begin
      phase <= ~phase;
      if (sample)
        count <= count + 7'd1;
    end
  end

  // ---------------------------------------------------------------------------
  // Integrators at the sample rate
  // ---------------------------------------------------------------------------

  // The chain is not pipelined, so the combs see the sum up to and including
  // the bit just read, as the model's convolution does.
  assign integrator1_next = integrator1 + {{(WIDTH-1){1'b0}}, dout};
  assign integrator2_next = integrator2 + integrator1_next;
  assign integrator3_next = integrator3 + integrator2_next;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integrator1 <= '0;
      integrator2 <= '0;
      integrator3 <= '0;
    end else if (sample) begin
      integrator1 <= integrator1_next;
      integrator2 <= integrator2_next;
      integrator3 <= integrator3_next;
    end
  end

  // ---------------------------------------------------------------------------
  // Combs at the word rate
  // ---------------------------------------------------------------------------

  assign comb1 = integrator3_next - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      delay1     <= '0;
      delay2     <= '0;
      delay3     <= '0;
      word       <= '0;
      word_valid <= 1'b0;
    end else begin
      word_valid <= last;
      if (last) begin
        delay1 <= integrator3_next;
        delay2 <= comb1;
        delay3 <= comb2;
        word   <= comb3;
      end
    end
  end

endmodule
