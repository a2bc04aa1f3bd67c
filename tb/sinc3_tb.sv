// =============================================================================
// sinc3_tb.sv                  self-checking testbench of the sinc3 decimator
// =============================================================================

`timescale 1ns / 100fs

module sinc3_tb;

  localparam real HALF_PERIOD = 976.5625;
  localparam int  MAX_WORDS   = 4096;
  localparam int  RESET       = 2;
  localparam int  TAIL        = 8;
  localparam int  SHOWN       = 10;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        dout = 1'b0;
  logic [21:0] word;
  logic        word_valid;

  int          expected [MAX_WORDS];
  int          expected_count = 0;
  int          received = 0;
  int          failures = 0;
  int          unknown_outputs = 0;

  sinc3 dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .dout       (dout),
    .word       (word),
    .word_valid (word_valid)
  );

  always #(HALF_PERIOD) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Output check
  // ---------------------------------------------------------------------------

  // Outputs are read at the falling edge, half a period from every register
  // update. The reset is asynchronous, so the reset clocks count as well.
  always @(negedge clk) begin
    for (int i = 0; i < 22; i++)
      if (word[i] !== 1'b0 && word[i] !== 1'b1)
        unknown_outputs++;
    if (word_valid !== 1'b0 && word_valid !== 1'b1)
      unknown_outputs++;

    if (word_valid === 1'b1) begin
      if (received >= expected_count) begin
        failures++;
        if (failures <= SHOWN)
          $display("extra word %0d: %0d", received, word);
      end else if (word !== expected[received]) begin
        failures++;
        if (failures <= SHOWN)
          $display("word %0d: %0d, expected %0d", received, word, expected[received]);
      end
      received++;
    end
  end

  // ---------------------------------------------------------------------------
  // Vectors
  // ---------------------------------------------------------------------------

  task automatic read_expected(input string path);
    int file, value, status;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open expected words %s", path);
    while (!$feof(file)) begin
      status = $fscanf(file, "%d\n", value);
      if (status != 1)
        $fatal(1, "unreadable line after word %0d of %s", expected_count, path);
      if (expected_count >= MAX_WORDS)
        $fatal(1, "more than %0d words in %s", MAX_WORDS, path);
      expected[expected_count++] = value;
    end
    $fclose(file);
  endtask

  // Each entry holds for two clk periods from a falling edge: a bit (0 or 1),
  // or 2 for a sample with rst_n asserted.
  task automatic play(input string path);
    int file, value, status, entries;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open stimulus %s", path);
    entries = 0;
    while (!$feof(file)) begin
      status = $fscanf(file, "%d\n", value);
      if (status != 1 || value < 0 || value > RESET)
        $fatal(1, "bad entry after entry %0d of %s", entries, path);
      @(negedge clk);
      rst_n = (value != RESET);
      dout  = (value == 1);
      @(negedge clk);
      entries++;
    end
    $fclose(file);
    if (entries == 0)
      $fatal(1, "empty stimulus %s", path);
  endtask

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------

  initial begin
    string stimulus_path, expected_path;

    if (!$value$plusargs("stimulus=%s", stimulus_path))
      $fatal(1, "no +stimulus= given");
    if (!$value$plusargs("expected=%s", expected_path))
      $fatal(1, "no +expected= given");

    read_expected(expected_path);
    play(stimulus_path);

    // let the strobe of the last word through
    dout = 1'b0;
    repeat (TAIL) @(negedge clk);

    if (received < expected_count) begin
      $display("%0d words missing", expected_count - received);
      failures += expected_count - received;
    end
    $display("summary checked=%0d received=%0d failures=%0d unknown_outputs=%0d",
             expected_count, received, failures, unknown_outputs);
    $finish;
  end

endmodule
