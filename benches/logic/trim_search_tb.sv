// Trim search testbench

`timescale 1ns / 1ps

module trim_search_tb;

  localparam int ROWS = 32;
  localparam int CODES = 32;
  localparam real CLOCK_PERIOD = 25.0;

  // test charge and the pixels' thresholds, in electrons
  localparam real CHARGE = 1000.0;
  localparam real STEP = 69.0;
  localparam real SIGMA = 8.0;
  localparam real MARGIN = 4.0 * SIGMA;
  localparam real FAR = 1.0e6;

  // special rows, every other row is spread across the codes
  localparam int NOISY = 5;
  localparam int EIGHT = 9;
  localparam int STUCK = 14;
  localparam int NINE = 19;
  localparam int DEAD = 25;
  localparam int SPREAD = ROWS - 5;
  localparam real NOISY_POSITION = 27.5;
  localparam real NOISE_RATE = 0.06;
  localparam real EIGHT_CODE = 20.0;
  localparam real NINE_CODE = 12.0;
  localparam real DITHER = STEP / 2.0;
  localparam logic [15:0] EIGHT_PATTERN = 16'h5555;
  localparam logic [15:0] NINE_PATTERN = 16'h5557;

  // injections, in ns and counts
  localparam real PULSE_DELAY = 3.7;
  localparam real WINDOW = 500.0;
  localparam real MIN_SPACING = 10000.0;
  localparam int SEARCH_INJECTIONS = 80;
  localparam int SEARCH_LIMIT = 34000;
  localparam int RESET_AFTER = 37;
  localparam int IDLE_CYCLES = 1000;

  logic clk = 1'b0;
  logic reset_n = 1'b1;
  logic start = 1'b0;
  logic pulse = 1'b0;
  logic [ROWS-1:0] hit;
  logic inject;
  logic busy;
  logic done;
  logic [5*ROWS-1:0] trim;

  int expected [ROWS];
  real margin [ROWS];
  int wrong_codes = 0;
  int failed_checks = 0;
  int unknown_outputs = 0;

  int injections = 0;
  real last_injection = -1.0e9;
  real min_spacing = 1.0e9;
  logic [5*ROWS-1:0] first_trim;
  int noise_in_window = 0;
  int noise_between = 0;
  int noise_mark = 0;

  trim_search #(.ROWS(ROWS)) dut (
    .clk(clk),
    .reset_n(reset_n),
    .start(start),
    .hit(hit),
    .inject(inject),
    .busy(busy),
    .done(done),
    .trim(trim)
  );

  always #(CLOCK_PERIOD / 2.0) clk = ~clk;

  // turn the inject strobe into the test charge
  always @(posedge inject) begin
    #(PULSE_DELAY) pulse = 1'b1;
    #(CLOCK_PERIOD) pulse = 1'b0;
  end

  // place each pixel's threshold half a step from a code edge
  for (genvar row = 0; row < ROWS; row++) begin : column
    localparam int SLOT = row - (row > NOISY) - (row > STUCK) - (row > DEAD) - (row > EIGHT) - (row > NINE);
    localparam real POSITION = (SLOT * (CODES + 2)) / (SPREAD - 1) - 1 + 0.5;
    localparam real BASE =
      row == STUCK ? -FAR :
      row == DEAD ? FAR :
      row == NOISY ? CHARGE - NOISY_POSITION * STEP :
      row == EIGHT ? CHARGE - EIGHT_CODE * STEP :
      row == NINE ? CHARGE - NINE_CODE * STEP :
      CHARGE - POSITION * STEP;

    pixel_model #(
      .BASE(BASE),
      .STEP(STEP),
      .SIGMA(SIGMA),
      .DITHER(row == EIGHT || row == NINE ? DITHER : 0.0),
      .PATTERN(row == NINE ? NINE_PATTERN : EIGHT_PATTERN),
      .CHARGE(CHARGE),
      .NOISE_RATE(row == NOISY ? NOISE_RATE : 0.0),
      .SEED(1000 + row)
    ) pixel (
      .pulse(pulse),
      .trim(trim[5*row +: 5]),
      .hit(hit[row])
    );

    // expect the highest code at which the pixel fires on more than 8 of 16
    initial begin
      expected[row] = 0;
      margin[row] = FAR;
      for (int code = 0; code < CODES; code++) begin
        if (pixel.hits_per_16(code) > 8) expected[row] = code;
        margin[row] = least(margin[row], distance(pixel.threshold(code) - pixel.DITHER, CHARGE));
        margin[row] = least(margin[row], distance(pixel.threshold(code) + pixel.DITHER, CHARGE));
      end
    end
  end

  function automatic real distance(input real a, input real b);
    return a > b ? a - b : b - a;
  endfunction

  function automatic real least(input real a, input real b);
    return a < b ? a : b;
  endfunction

  function automatic real least_margin();
    real smallest = FAR;
    for (int row = 0; row < ROWS; row++)
      smallest = least(smallest, margin[row]);
    return smallest;
  endfunction

  function automatic string kind(input int row);
    if (row == NOISY) return "noisy";
    if (row == STUCK) return "stuck";
    if (row == DEAD) return "dead";
    if (row == EIGHT) return "eight";
    if (row == NINE) return "nine";
    return "spread";
  endfunction

  function automatic int unknown_bits();
    logic [5*ROWS+2:0] outputs;
    int bits = 0;
    outputs = {inject, busy, done, trim};
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) bits++;
    return bits;
  endfunction

  function automatic logic all_at_msb(input logic [5*ROWS-1:0] codes);
    for (int row = 0; row < ROWS; row++)
      if (codes[5*row +: 5] !== 5'd16) return 1'b0;
    return 1'b1;
  endfunction

  task automatic check(input string name, input logic passed, input string detail);
    $display("check %s %s %s", name, passed === 1'b1 ? "pass" : "fail", detail);
    if (passed !== 1'b1) failed_checks++;
  endtask

  task automatic count_unknown(input string name);
    int bits;
    bits = unknown_bits();
    unknown_outputs += bits;
    $display("unknown_outputs %s %0d", name, bits);
  endtask

  // record every injection and the noisy pixel's pulses around it
  always @(posedge inject) begin
    if (injections == 0) first_trim = trim;
    if ($realtime - last_injection < min_spacing) min_spacing = $realtime - last_injection;
    last_injection = $realtime;
    injections++;
    if (column[NOISY].pixel.threshold(trim[5*NOISY +: 5]) > CHARGE)
      noise_between += column[NOISY].pixel.noise_pulses - noise_mark;
    noise_mark = column[NOISY].pixel.noise_pulses;
    #(WINDOW);
    if (column[NOISY].pixel.noise_pulses - noise_mark > noise_in_window)
      noise_in_window = column[NOISY].pixel.noise_pulses - noise_mark;
    noise_mark = column[NOISY].pixel.noise_pulses;
  end

  task automatic pulse_start();
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
  endtask

  task automatic search(input string name);
    int cycles;
    $display("case %s", name);
    injections = 0;
    noise_in_window = 0;
    noise_between = 0;
    pulse_start();
    cycles = 0;
    while (!done && cycles < SEARCH_LIMIT) begin
      @(posedge clk);
      cycles++;
    end
    for (int row = 0; row < ROWS; row++) begin
      logic [4:0] found;
      string verdict;
      found = trim[5*row +: 5];
      verdict = "ok";
      if (found !== 5'(expected[row])) begin
        verdict = "wrong";
        wrong_codes++;
      end
      $display("code %0d %s %0d %0d %s", row, kind(row), found, expected[row], verdict);
    end
    check("finished", done === 1'b1 && busy === 1'b0, $sformatf("cycles=%0d", cycles));
    check("injections", injections == SEARCH_INJECTIONS, $sformatf("count=%0d", injections));
    check("spacing", min_spacing >= MIN_SPACING, $sformatf("min_ns=%0.1f", min_spacing));
    check("starts_at_msb", all_at_msb(first_trim), "code=16");
    check("noise_in_window", noise_in_window >= 3, $sformatf("max_pulses=%0d", noise_in_window));
    check("noise_between", noise_between >= 3, $sformatf("pulses=%0d", noise_between));
  endtask

  task automatic check_reset_values(input string name);
    check(name, inject === 1'b0 && busy === 1'b0 && done === 1'b0 && all_at_msb(trim), "code=16");
  endtask

  initial begin
    $display("rows %0d", ROWS);

    // assert reset before the first clock edge
    $display("case power_up_reset");
    #5.3 reset_n = 1'b0;
    #1.0 count_unknown("asserted");
    check_reset_values("asserted_values");
    repeat (10) @(posedge clk);
    #3.1 reset_n = 1'b1;
    repeat (5) @(posedge clk);
    #1.0 count_unknown("released");
    check_reset_values("released_values");

    check("margin", least_margin() >= MARGIN, $sformatf("least_e=%0.1f", least_margin()));

    search("search");

    // reset in the middle of the third trial bit
    $display("case mid_search_reset");
    injections = 0;
    pulse_start();
    for (int cycle = 0; cycle < SEARCH_LIMIT && injections < RESET_AFTER; cycle++)
      @(posedge clk);
    check("reached", injections == RESET_AFTER, $sformatf("injections=%0d", injections));
    #1234.567 reset_n = 1'b0;
    #1.0 count_unknown("asserted");
    check_reset_values("asserted_values");
    repeat (3) @(posedge clk);
    #7.9 reset_n = 1'b1;
    repeat (5) @(posedge clk);
    #1.0 count_unknown("released");
    check_reset_values("released_values");
    injections = 0;
    repeat (IDLE_CYCLES) @(posedge clk);
    check("idle", injections == 0, $sformatf("injections=%0d", injections));

    search("search_after_reset");

    $display("summary wrong_codes %0d failed_checks %0d unknown_outputs %0d", wrong_codes, failed_checks, unknown_outputs);
    $finish;
  end

endmodule
