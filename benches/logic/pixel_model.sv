// Behavioural pixel for the trim search

`timescale 1ns / 1ps

module pixel_model #(
  parameter real BASE = 0.0,
  parameter real STEP = 69.0,
  parameter real SIGMA = 8.0,
  parameter real DITHER = 0.0,
  parameter logic [15:0] PATTERN = 16'h5555,
  parameter real CHARGE = 1000.0,
  parameter real NOISE_RATE = 0.0,
  parameter real NOISE_SCALE = 200.0,
  parameter int  SEED = 1
) (
  input  logic       pulse,
  input  logic [4:0] trim,
  output logic       hit
);

  // response times in ns, charges in electrons
  localparam real DELAY = 14.3;
  localparam real WALK = 900.0;
  localparam real WALK_KNEE = 30.0;
  localparam real MIN_WIDTH = 10.0;
  localparam real WIDTH_SLOPE = 0.12;
  localparam real NOISE_WIDTH = 20.0;
  localparam real RATE_CHECK = 1000.0;

  logic level = 1'b0;
  logic response = 1'b0;
  logic noise_hit = 1'b0;
  int seed = SEED;
  int noise_pulses = 0;
  int pulses = 0;
  real sample;
  real overdrive;
  real rate;
  real gap;

  function automatic real threshold(input logic [4:0] code);
    return BASE + STEP * code;
  endfunction

  // hits in any 16 injections in a row at this code, without the Gaussian noise
  function automatic int hits_per_16(input logic [4:0] code);
    if (threshold(code) + DITHER < CHARGE) return 16;
    if (threshold(code) - DITHER >= CHARGE) return 0;
    return $countones(PATTERN);
  endfunction

  function automatic real uniform();
    return $dist_uniform(seed, 1, 1000000) / 1.0e6;
  endfunction

  // hold HIT high below a zero threshold
  always @(trim) level = threshold(trim) < 0.0;

  // Fire on the test charge plus one noise sample. A dither whose sign
  // follows PATTERN lowers the threshold on the injections that the pattern
  // marks, so a pixel whose threshold sits within the dither of the charge
  // fires on as many of every 16 injections as the pattern has ones.
  always @(posedge pulse) begin
    sample = SIGMA * $dist_normal(seed, 0, 1000) / 1000.0 + (PATTERN[pulses % 16] ? -DITHER : DITHER);
    pulses++;
    overdrive = CHARGE - threshold(trim) - sample;
    if (overdrive > 0.0) begin
      #(DELAY + WALK / (overdrive + WALK_KNEE)) response = 1'b1;
      #(MIN_WIDTH + WIDTH_SLOPE * overdrive) response = 1'b0;
    end
  end

  // Draw noise pulses at a rate that falls with the trial threshold. A gap
  // longer than a microsecond is drawn again at the new rate, since the trim
  // code moves the rate and the pulses have no memory.
  initial
    if (NOISE_RATE > 0.0)
      forever begin
        rate = NOISE_RATE * $exp(-(threshold(trim) > 0.0 ? threshold(trim) : 0.0) / NOISE_SCALE);
        gap = -$ln(uniform()) / rate;
        if (gap > RATE_CHECK) begin
          #(RATE_CHECK);
        end else begin
          #(gap) noise_hit = 1'b1;
          noise_pulses++;
          #(MIN_WIDTH + NOISE_WIDTH * uniform()) noise_hit = 1'b0;
        end
      end

  assign hit = level | response | noise_hit;

endmodule
