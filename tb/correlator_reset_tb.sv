`timescale 1ns / 1ps

module correlator_reset_tb;

  localparam realtime PERIOD = 62500.0;
  localparam logic [15:0] WORD = 16'h356C;
  localparam int SAMPLES_PER_CHIP = 4;
  localparam int IDLE_CYCLES = 80;
  localparam int RANDOM_CYCLES = 400;
  localparam int SEED = 7654321;

  logic clk;
  logic rst_n;
  logic data;
  logic wake;

  correlator dut (
    .clk   (clk),
    .rst_n (rst_n),
    .data  (data),
    .wake  (wake)
  );

  int samples = 0;
  int unknown_samples = 0;
  int unknown_outputs = 0;
  int wakes = 0;
  int seed_state = SEED;
  bit clock_running = 0;

  task automatic sample_outputs();
    samples++;
    if ($isunknown(wake)) begin
      unknown_samples++;
      unknown_outputs = 1;
    end
    if (wake === 1'b1)
      wakes++;
  endtask

  always begin
    wait (clock_running);
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
  end

  // outputs are looked at twice a period once reset is asserted
  always @(clk)
    if (rst_n !== 1'bx)
      sample_outputs();

  // Every input starts unknown, as at power-up. RST_N goes low while CLK and
  // DATA are still unknown, since the reset is asynchronous. DATA becomes low
  // before RST_N is released, because the slicer holds DATA low from
  // power-up until its bias is good, and it stays known from then on: an
  // unknown DATA after reset would stand for a metastable sample, which the
  // synchroniser exists to resolve and an RTL simulation can't show.
  initial begin
    clk = 1'bx;
    rst_n = 1'bx;
    data = 1'bx;
    #(3 * PERIOD);

    rst_n = 1'b0;
    repeat (4) begin
      #(PERIOD / 4);
      sample_outputs();
    end

    clk = 1'b0;
    clock_running = 1;
    repeat (8) @(posedge clk);
    @(negedge clk) data = 1'b0;
    repeat (4) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;

    repeat (IDLE_CYCLES) @(posedge clk);
    for (int chip = 15; chip >= 0; chip--)
      repeat (SAMPLES_PER_CHIP) @(negedge clk) data = WORD[chip];
    repeat (RANDOM_CYCLES) @(negedge clk) data = $random(seed_state);

    $display("reset test: %0d samples of WAKE, %0d unknown, %0d high", samples,
             unknown_samples, wakes);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
