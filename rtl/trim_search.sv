// Trim search for one pixel column

module trim_search #(
  parameter int ROWS = 32
) (
  input  logic              clk,
  input  logic              reset_n,
  input  logic              start,
  input  logic [ROWS-1:0]   hit,
  output logic              inject,
  output logic              busy,
  output logic              done,
  output logic [5*ROWS-1:0] trim
);

  // injection period in cycles of the 40 MHz clock
  localparam int PERIOD = 400;
  localparam int INJECT_AT = 200;
  localparam int WINDOW = 20;
  localparam int READ_AT = INJECT_AT + WINDOW;
  localparam int DECIDE_AT = READ_AT + 1;

  // injections per trial bit and the hits that keep it
  localparam int INJECTIONS = 16;
  localparam int MAJORITY = 8;

  localparam int PHASE_BITS = $clog2(PERIOD);
  localparam int INJECTION_BITS = $clog2(INJECTIONS);
  localparam int COUNT_BITS = $clog2(INJECTIONS + 1);
  localparam logic [4:0] MSB = 5'b10000;

  logic [1:0]                reset_chain;
  logic                      reset_sync_n;
  logic [PHASE_BITS-1:0]     phase;
  logic [INJECTION_BITS-1:0] injection;
  logic [4:0]                trial;
  logic                      settling;
  logic                      clear;
  logic                      read;
  logic                      decide;
  logic [ROWS-1:0]           flag;
  logic [ROWS-1:0]           sync_first;
  logic [ROWS-1:0]           sync_second;
  logic [COUNT_BITS-1:0]     count [ROWS];
  logic [4:0]                code [ROWS];

  // synchronise the release of reset
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) reset_chain <= 2'b00;
    else reset_chain <= {reset_chain[0], 1'b1};

  assign reset_sync_n = reset_chain[1];

  // decode the injection period
  assign clear = !busy || settling || phase == PHASE_BITS'(INJECT_AT - 2) || phase == PHASE_BITS'(INJECT_AT - 1);
  assign read = busy && !settling && phase == PHASE_BITS'(READ_AT);
  assign decide = busy && !settling && phase == PHASE_BITS'(DECIDE_AT) && injection == INJECTION_BITS'(INJECTIONS - 1);

  // Wait one whole period after a start before the first injection, so that
  // injections stay a period apart across a restart or a reset.
  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      busy <= 1'b0;
      done <= 1'b0;
      settling <= 1'b0;
      inject <= 1'b0;
      phase <= '0;
      injection <= '0;
      trial <= 5'b00000;
    end else if (start) begin
      busy <= 1'b1;
      done <= 1'b0;
      settling <= 1'b1;
      inject <= 1'b0;
      phase <= '0;
      injection <= '0;
      trial <= MSB;
    end else if (busy) begin
      inject <= !settling && phase == PHASE_BITS'(INJECT_AT - 1);
      phase <= phase == PHASE_BITS'(PERIOD - 1) ? '0 : phase + 1'b1;
      if (phase == PHASE_BITS'(PERIOD - 1))
        settling <= 1'b0;
      if (!settling && phase == PHASE_BITS'(DECIDE_AT))
        injection <= injection + 1'b1;
      if (decide) begin
        trial <= trial >> 1;
        if (trial[0]) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end

  for (genvar row = 0; row < ROWS; row++) begin : pixel

    // HIT sets the flag asynchronously and holds it while high, so a pulse
    // shorter than a clock period and a HIT stuck high are both seen. The
    // clear is synchronous and loses to HIT.
    always_ff @(posedge clk or posedge hit[row])
      if (hit[row]) flag[row] <= 1'b1;
      else flag[row] <= flag[row] & !clear;

    // resynchronise the flag
    always_ff @(posedge clk or negedge reset_sync_n)
      if (!reset_sync_n) begin
        sync_first[row] <= 1'b0;
        sync_second[row] <= 1'b0;
      end else begin
        sync_first[row] <= flag[row];
        sync_second[row] <= sync_first[row];
      end

    // count at most one hit per injection, then decide the trial bit
    always_ff @(posedge clk or negedge reset_sync_n)
      if (!reset_sync_n) begin
        count[row] <= '0;
        code[row] <= MSB;
      end else if (start) begin
        count[row] <= '0;
        code[row] <= MSB;
      end else if (read) begin
        count[row] <= count[row] + COUNT_BITS'(sync_second[row]);
      end else if (decide) begin
        count[row] <= '0;
        code[row] <= (count[row] > COUNT_BITS'(MAJORITY) ? code[row] : code[row] & ~trial) | (trial >> 1);
      end

    assign trim[5*row +: 5] = code[row];
  end

endmodule
