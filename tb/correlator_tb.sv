`timescale 1ns / 1ps

module correlator_tb;

  localparam realtime PERIOD = 62500.0;
  localparam int SAMPLES_PER_CHIP = 4;
  localparam realtime CHIP = SAMPLES_PER_CHIP * PERIOD;
  localparam int CHIPS = 16;
  localparam logic [15:0] WORD = 16'h356C;
  localparam int HOLDOFF = 16;

  // rising edges from the first sample of the word's last chip to WAKE
  localparam int LATENCY = 3;

  // chips of fill that empty the history and end any hold-off
  localparam int FLUSH = 17;

  localparam int SEED = 1234567;
  localparam int RANDOM_CHIPS = 3000;
  localparam int RANDOM_SAMPLES = 40000;
  localparam int RANDOM_WORDS = 200;
  localparam int MAX_CYCLES = 3_000_000;
  localparam int MESSAGES = 20;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic data = 1'b0;
  logic wake;
  logic wake_ref;

  correlator dut (
    .clk   (clk),
    .rst_n (rst_n),
    .data  (data),
    .wake  (wake)
  );

  correlator_ref reference (
    .clk   (clk),
    .rst_n (rst_n),
    .data  (data),
    .wake  (wake_ref)
  );

  int cycle = 0;
  int failures = 0;
  int checks = 0;
  int cases = 0;
  int wake_cycles[$];
  int expected[$];
  int seen[$];
  int starts[$];
  int flips_count[$];
  bit chips[$];
  bit samples[$];
  int seed_state = SEED;

  // every draw goes through the bench's own seed
  function automatic int unsigned draw(input int unsigned range);
    return $unsigned($random(seed_state)) % range;
  endfunction

  task automatic fail(input string message);
    failures++;
    if (failures <= MESSAGES)
      $display("FAIL %s", message);
  endtask

  task automatic check(input bit good, input string message);
    checks++;
    if (!good)
      fail(message);
  endtask

  task automatic finish_bench();
    $display("logic bench: %0d cases, %0d checks, %0d cycles", cases, checks, cycle);
    $display("failures = %0d", failures);
    $finish;
  endtask

  // The count moves before the rising edge, so that every process woken by
  // the edge reads the new count.
  initial forever begin
    #(PERIOD / 2);
    cycle++;
    if (cycle > MAX_CYCLES) begin
      fail($sformatf("no end after %0d cycles", MAX_CYCLES));
      finish_bench();
    end
    clk = 1'b1;
    #(PERIOD / 2);
    clk = 1'b0;
  end

  // WAKE against the reference in the middle of every period
  always @(negedge clk) begin
    checks++;
    if (wake !== wake_ref)
      fail($sformatf("cycle %0d: WAKE %b, reference %b", cycle, wake, wake_ref));
    if (wake === 1'b1)
      wake_cycles.push_back(cycle);
  end

  // Icarus 13 miscounts $countones of an expression, so bits are counted here
  function automatic int ones(input logic [15:0] value);
    int count = 0;
    for (int bit_index = 0; bit_index < 16; bit_index++)
      count += value[bit_index];
    return count;
  endfunction

  // stream building
  function automatic void add_fill(input int count, input bit level);
    repeat (count) chips.push_back(level);
  endfunction

  // bit 15 of the mask flips the first chip
  function automatic void add_word(input logic [15:0] flips);
    for (int chip = CHIPS - 1; chip >= 0; chip--)
      chips.push_back(WORD[chip] ^ flips[chip]);
  endfunction

  function automatic int errors_at(input int start);
    logic [15:0] window;
    for (int chip = 0; chip < CHIPS; chip++)
      window[CHIPS - 1 - chip] = chips[start + chip];
    return ones(window ^ WORD);
  endfunction

  // edge at which WAKE rises for a word starting at chip `start` of a stream
  // whose first chip is sampled first at edge `first`
  function automatic int wake_edge(input int first, input int start);
    return first + SAMPLES_PER_CHIP * (start + CHIPS - 1) + LATENCY;
  endfunction

  // playback, data edges `offset` after a rising edge of the given phase
  task automatic align(input int phase, input realtime offset, output int first);
    expected.delete();
    @(posedge clk);
    while (cycle % SAMPLES_PER_CHIP != phase)
      @(posedge clk);
    first = cycle + 1;
    #(offset);
  endtask

  task automatic play_chips();
    foreach (chips[i]) begin
      data = chips[i];
      #(CHIP);
    end
  endtask

  task automatic play_samples();
    foreach (samples[i]) begin
      data = samples[i];
      #(PERIOD);
    end
  endtask

  // wakes seen from edge `from` on, against the expected edges
  task automatic expect_wakes(input string name, input int from);
    seen.delete();
    foreach (wake_cycles[i])
      if (wake_cycles[i] >= from)
        seen.push_back(wake_cycles[i]);
    wake_cycles.delete();
    cases++;
    check(seen.size() == expected.size(),
          $sformatf("%s: %0d wakes, expected %0d", name, seen.size(), expected.size()));
    if (seen.size() == expected.size())
      foreach (seen[i])
        check(seen[i] == expected[i],
              $sformatf("%s: wake at edge %0d, expected %0d", name, seen[i], expected[i]));
  endtask

  // cases
  task automatic word_case(input int phase, input realtime offset, input bit leading,
                           input bit trailing, input logic [15:0] flips);
    int first;
    int start;
    chips.delete();
    add_fill(FLUSH, leading);
    start = chips.size();
    add_word(flips);
    add_fill(FLUSH, trailing);
    align(phase, offset, first);
    play_chips();
    if (ones(flips) <= 1)
      expected.push_back(wake_edge(first, start));
    expect_wakes($sformatf("word, phase %0d, offset %0.0f ns, fill %b/%b, flips %h",
                           phase, offset, leading, trailing, flips), first);
  endtask

  task automatic back_to_back(input int phase, input realtime offset, input int gap,
                              input bit level, input logic [15:0] flips_first,
                              input logic [15:0] flips_second);
    int first;
    int start_first;
    int start_second;
    chips.delete();
    add_fill(FLUSH, level);
    start_first = chips.size();
    add_word(flips_first);
    add_fill(gap, level);
    start_second = chips.size();
    add_word(flips_second);
    add_fill(FLUSH, level);
    align(phase, offset, first);
    play_chips();
    expected.push_back(wake_edge(first, start_first));
    expected.push_back(wake_edge(first, start_second));
    expect_wakes($sformatf("two words, phase %0d, offset %0.0f ns, gap %0d of %b, flips %h %h",
                           phase, offset, gap, level, flips_first, flips_second),
                 first);
  endtask

  // One sample a chip, so that a second word on another sampling phase ends
  // `spacing` edges after the first. It is swallowed inside the hold-off.
  task automatic holdoff_case(input int phase, input realtime offset, input int spacing);
    int first;
    int end_first;
    end_first = 2 * CHIPS * SAMPLES_PER_CHIP;
    samples.delete();
    repeat (end_first + spacing + FLUSH * SAMPLES_PER_CHIP) samples.push_back(1'b0);
    for (int chip = 0; chip < CHIPS; chip++) begin
      samples[end_first - SAMPLES_PER_CHIP * chip] = WORD[chip];
      samples[end_first + spacing - SAMPLES_PER_CHIP * chip] = WORD[chip];
    end
    align(phase, offset, first);
    play_samples();
    expected.push_back(first + end_first + LATENCY);
    if (spacing > HOLDOFF)
      expected.push_back(first + end_first + spacing + LATENCY);
    expect_wakes($sformatf("word %0d edges after another, phase %0d, offset %0.0f ns",
                           spacing, phase, offset), first);
  endtask

  // windows within one error of the word, other than the planted words
  function automatic int stray_matches();
    int count = 0;
    for (int start = 0; start + CHIPS <= chips.size(); start++) begin
      bit planted = 0;
      foreach (starts[w])
        if (start == starts[w])
          planted = 1;
      if (!planted && errors_at(start) <= 1)
        count++;
    end
    return count;
  endfunction

  // Random fill chips. A chip that would end a window within one error of the
  // word is flipped, and where both levels would, the run is drawn again.
  task automatic add_random(input int count);
    int start = chips.size();
    int last;
    while (chips.size() < start + count) begin
      chips.push_back(draw(2));
      last = chips.size() - 1;
      if (last >= CHIPS - 1 && errors_at(last - CHIPS + 1) <= 1)
        chips[last] = !chips[last];
      if (last >= CHIPS - 1 && errors_at(last - CHIPS + 1) <= 1)
        while (chips.size() > start)
          void'(chips.pop_back());
    end
  endtask

  // Stream generators draw again while any window but a planted word's own
  // lies within one error of the word (windows that end past the random
  // chips, and the ones ending inside a planted word).
  task automatic random_chips_case(input int phase, input realtime offset);
    int first;
    int attempts = 0;
    starts.delete();
    do begin
      chips.delete();
      add_fill(FLUSH, 1'b0);
      add_random(RANDOM_CHIPS);
      add_fill(FLUSH, 1'b0);
      attempts++;
    end while (stray_matches() > 0 && attempts < 20);
    check(stray_matches() == 0, "random chips: no clean stream in 20 draws");
    align(phase, offset, first);
    play_chips();
    expect_wakes($sformatf("random chips, phase %0d, offset %0.0f ns", phase, offset),
                 first);
  endtask

  // words with up to two chip errors among random chips
  task automatic random_words_case(input realtime offset);
    int first;
    int attempts = 0;
    logic [15:0] flips;
    do begin
      chips.delete();
      starts.delete();
      flips_count.delete();
      add_fill(FLUSH, 1'b0);
      repeat (RANDOM_WORDS) begin
        add_random(5 + draw(12));
        flips = '0;
        repeat (draw(3))
          flips[draw(CHIPS)] = 1'b1;
        starts.push_back(chips.size());
        flips_count.push_back(ones(flips));
        add_word(flips);
      end
      add_random(5);
      add_fill(FLUSH, 1'b0);
      attempts++;
    end while (stray_matches() > 0 && attempts < 20);
    check(stray_matches() == 0, "random words: no clean stream in 20 draws");
    align(0, offset, first);
    play_chips();
    foreach (starts[w])
      if (flips_count[w] <= 1)
        expected.push_back(wake_edge(first, starts[w]));
    expect_wakes($sformatf("random words, offset %0.0f ns", offset), first);
  endtask

  // random levels on every sample, edges anywhere in the period; the
  // reference alone judges these
  task automatic random_samples_case(input int count, input int ones_percent);
    int first;
    align(0, 1.0, first);
    repeat (count) begin
      data = draw(100) < ones_percent;
      #(1.0 + draw(1000) * (PERIOD - 2.0) / 1000.0);
      @(posedge clk);
    end
    wake_cycles.delete();
    cases++;
  endtask

  // reset pulled in the ninth chip and released three periods later
  task automatic reset_mid_word(input int phase, input realtime offset);
    int first;
    chips.delete();
    add_fill(FLUSH, 1'b0);
    add_word('0);
    add_fill(FLUSH, 1'b0);
    align(phase, offset, first);
    fork
      play_chips();
      begin
        #((FLUSH + 8) * CHIP + 0.3 * CHIP);
        rst_n = 1'b0;
        #1.0;
        check(wake === 1'b0 && wake_ref === 1'b0, "WAKE not low 1 ns into reset");
        #(3.4 * PERIOD);
        rst_n = 1'b1;
      end
    join
    expect_wakes($sformatf("reset in the word, phase %0d, offset %0.0f ns", phase, offset),
                 first);
  endtask

  // reset a quarter period into the WAKE pulse
  task automatic reset_in_wake(input int phase, input realtime offset);
    int first;
    int pulse;
    chips.delete();
    add_fill(FLUSH, 1'b0);
    add_word('0);
    add_fill(4, 1'b0);
    align(phase, offset, first);
    pulse = wake_edge(first, FLUSH);
    fork
      play_chips();
      begin
        wait (cycle == pulse);
        #(PERIOD / 4);
        check(wake === 1'b1, $sformatf("no WAKE a quarter period after edge %0d", pulse));
        rst_n = 1'b0;
        #1.0;
        check(wake === 1'b0 && wake_ref === 1'b0, "WAKE not cleared 1 ns into reset");
        #(2 * PERIOD);
        rst_n = 1'b1;
      end
    join
    wake_cycles.delete();
    cases++;
  endtask

  realtime offsets[5];

  initial begin
    offsets = '{1.0, PERIOD / 4, PERIOD / 2, 3 * PERIOD / 4, PERIOD - 1.0};

    #(2.3 * PERIOD);
    rst_n = 1'b1;

    // the word at every phase and offset, from and into idle and carrier,
    // with every single and double chip error
    for (int phase = 0; phase < SAMPLES_PER_CHIP; phase++)
      foreach (offsets[o]) begin
        word_case(phase, offsets[o], 1'b0, 1'b0, '0);
        word_case(phase, offsets[o], 1'b1, 1'b1, '0);
        word_case(phase, offsets[o], 1'b0, 1'b1, '0);
        word_case(phase, offsets[o], 1'b1, 1'b0, '0);
        for (int level = 0; level < 2; level++)
          for (int i = 0; i < CHIPS; i++) begin
            word_case(phase, offsets[o], level, level, 16'd1 << i);
            for (int j = i + 1; j < CHIPS; j++)
              word_case(phase, offsets[o], level, level, (16'd1 << i) | (16'd1 << j));
          end
      end

    // back to back, with gaps of up to four chips
    for (int phase = 0; phase < SAMPLES_PER_CHIP; phase++)
      foreach (offsets[o])
        for (int gap = 0; gap <= 4; gap++)
          for (int level = 0; level < 2; level++)
            back_to_back(phase, offsets[o], gap, level, '0, '0);
    for (int i = 0; i < CHIPS; i++)
      back_to_back(i % SAMPLES_PER_CHIP, PERIOD / 2, 0, 1'b0, 16'd1 << i, 16'd1 << (CHIPS - 1 - i));

    // a second word on another phase, inside and past the hold-off
    for (int phase = 0; phase < SAMPLES_PER_CHIP; phase++)
      for (int spacing = 1; spacing <= 23; spacing++)
        if (spacing % SAMPLES_PER_CHIP != 0) begin
          holdoff_case(phase, 1.0, spacing);
          holdoff_case(phase, PERIOD / 2, spacing);
        end

    // reset
    for (int phase = 0; phase < SAMPLES_PER_CHIP; phase++)
      foreach (offsets[o]) begin
        reset_mid_word(phase, offsets[o]);
        word_case(phase, offsets[o], 1'b0, 1'b0, '0);
        reset_in_wake(phase, offsets[o]);
        word_case(phase, offsets[o], 1'b0, 1'b0, '0);
      end

    // random streams, fixed seed
    for (int phase = 0; phase < SAMPLES_PER_CHIP; phase++)
      random_chips_case(phase, offsets[phase + 1]);
    random_words_case(PERIOD / 3);
    random_words_case(PERIOD - 1.0);
    random_samples_case(RANDOM_SAMPLES, 50);
    random_samples_case(RANDOM_SAMPLES, 85);

    finish_bench();
  end

endmodule
