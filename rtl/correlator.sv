module correlator (
  input  logic clk,
  input  logic rst_n,
  input  logic data,
  output logic wake
);

  // wake word, first chip in the msb
  // 16'h356C is balanced, has no run longer than two chips and differs from
  // each of its fifteen cyclic shifts in 8 chips, the largest minimum over
  // such words. Four words reach 8, and the one of lowest value was taken.
  // Shifted in from idle chips it still differs in 6, so a single chip error
  // can't fire on a neighbouring chip.
  localparam logic [15:0] WORD = 16'h356C;
  localparam int CHIPS = 16;
  localparam int SAMPLES_PER_CHIP = 4;
  localparam int DEPTH = (CHIPS - 1) * SAMPLES_PER_CHIP + 1;
  localparam logic [4:0] MAX_ERRORS = 5'd1;
  localparam logic [4:0] HOLDOFF = 5'd16;

  logic             data_meta;
  logic             data_sync;
  logic [DEPTH-1:0] history;
  logic [CHIPS-1:0] chips;
  logic [4:0]       errors;
  logic             match;
  logic [4:0]       holdoff;

  // one sample a chip, oldest in the msb
  always_comb begin
    for (int i = 0; i < CHIPS; i++)
      chips[i] = history[i * SAMPLES_PER_CHIP];
  end

  // chip errors
  always_comb begin
    errors = 5'd0;
    for (int i = 0; i < CHIPS; i++)
      errors = errors + {4'd0, chips[i] ^ WORD[i]};
  end

  assign match = (errors <= MAX_ERRORS);

  // the hold-off swallows the neighbouring sampling phases of the same word
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      data_meta <= 1'b0;
      data_sync <= 1'b0;
      history   <= '0;
      holdoff   <= 5'd0;
      wake      <= 1'b0;
    end else begin
      data_meta <= data;
      data_sync <= data_meta;
      history   <= {history[DEPTH-2:0], data_sync};
      wake      <= 1'b0;
      if (holdoff != 5'd0) begin
        holdoff <= holdoff - 5'd1;
      end else if (match) begin
        wake    <= 1'b1;
        holdoff <= HOLDOFF;
      end
    end
  end

endmodule
