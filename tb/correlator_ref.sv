// Reference for the correlator, kept apart from the RTL's structure: every
// sample since reset sits in a queue, and the chip errors of the word that
// ends at each clock edge are counted on a vector built first chip first.
module correlator_ref (
  input  logic clk,
  input  logic rst_n,
  input  logic data,
  output logic wake
);

  localparam logic [15:0] WORD = 16'h356C;
  localparam int CHIPS = 16;
  localparam int SAMPLES_PER_CHIP = 4;
  localparam int SYNC_FLOPS = 2;
  localparam int ERRORS_ALLOWED = 1;
  localparam int HOLDOFF_CYCLES = 16;
  localparam int KEPT = SYNC_FLOPS + CHIPS * SAMPLES_PER_CHIP + 8;

  bit samples[$];          // newest first
  int cycles_since_wake;
  int errors;

  // a sample that reset cleared, or one never taken, reads as 0
  function automatic bit sample_ago(input int edges);
    return (edges < samples.size()) ? samples[edges] : 1'b0;
  endfunction

  // bits set, one cleared a pass
  function automatic int ones(input logic [15:0] value);
    int count = 0;
    logic [15:0] rest = value;
    while (rest != 0) begin
      rest = rest & (rest - 16'd1);
      count++;
    end
    return count;
  endfunction

  // the word ends on the sample that has just left the synchroniser
  function automatic logic [15:0] received();
    logic [15:0] chips;
    for (int chip = 0; chip < CHIPS; chip++)
      chips[CHIPS - 1 - chip] =
          sample_ago(SYNC_FLOPS + (CHIPS - 1 - chip) * SAMPLES_PER_CHIP);
    return chips;
  endfunction

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      samples.delete();
      cycles_since_wake = HOLDOFF_CYCLES + 1;
      wake <= 1'b0;
    end else begin
      if (cycles_since_wake <= HOLDOFF_CYCLES)
        cycles_since_wake++;
      errors = ones(received() ^ WORD);
      if (cycles_since_wake > HOLDOFF_CYCLES && errors <= ERRORS_ALLOWED) begin
        wake <= 1'b1;
        cycles_since_wake = 0;
      end else begin
        wake <= 1'b0;
      end
      samples.push_front(data);
      if (samples.size() > KEPT)
        void'(samples.pop_back());
    end
  end

endmodule
