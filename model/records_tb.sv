// lishyst model records under input noise

`timescale 1ns / 1ps

module records_tb #(
  parameter PARAMETERS = "lishyst.par",
  parameter MODE = "bits",
  parameter real STEP_NS = 2.0,
  parameter real DENSITY = 1e-12,
  parameter integer SEED = 1,
  parameter real AMPLITUDE = 1.1e-6,
  parameter integer BITS = 100000,
  parameter real WAKE_INPUT = 0.8e-6,
  parameter integer CYCLES = 5000,
  parameter real POWERDOWN_NS = 2000.0,
  parameter real LISTEN_NS = 20000.0
);

  localparam real BIT_NS = 2000.0;
  localparam real EDGE_NS = 10.0;
  localparam integer LEADING = 2;
  localparam integer SCALE = 1000000;

  real iin = 0.0;
  logic pd = 1'b0;
  logic out;
  real cmp, isupply;

  real sigma;
  real from = 0.0, to = 0.0, edge_start = 0.0, elapsed;
  integer noise_seed, pattern_seed;
  bit pattern [];
  integer judged = 0, ones = 0, errors = 0;
  integer false_edges = 0;
  bit listening = 1'b0;

  lishyst_model #(.PARAMETERS(PARAMETERS), .STEP_NS(STEP_NS)) dut (
    .iin(iin), .pd(pd), .out(out), .cmp(cmp), .isupply(isupply)
  );

  // input of bit k, with LEADING zeros ahead of the pattern
  function automatic real level(input integer index);
    if (index < LEADING) return -AMPLITUDE;
    return pattern[index - LEADING] ? AMPLITUDE : -AMPLITUDE;
  endfunction

  initial begin
    if (!(MODE == "bits" || MODE == "wake")) $fatal(1, "MODE must be bits or wake, not %s", MODE);
    if (!(STEP_NS > 0 && DENSITY >= 0)) $fatal(1, "STEP_NS must be positive and DENSITY not negative");
    if (!(BITS > 0 && CYCLES > 0 && LISTEN_NS > 0 && POWERDOWN_NS > 0))
      $fatal(1, "BITS, CYCLES, LISTEN_NS and POWERDOWN_NS must be positive");

    // one-sided density, so the variance per step is DENSITY^2 times the Nyquist band 1 / (2 step)
    sigma = DENSITY * $sqrt(1.0 / (2.0 * STEP_NS * 1e-9));

    pattern_seed = SEED;
    pattern = new[BITS];
    foreach (pattern[k]) pattern[k] = $dist_uniform(pattern_seed, 0, 1);
  end

  // drive one noise sample per model step, half a step off the model's sampling
  initial begin
    noise_seed = SEED + 1;
    #(STEP_NS / 2);
    forever begin
      elapsed = $realtime - edge_start;
      iin = (elapsed >= EDGE_NS ? to : from + (to - from) * elapsed / EDGE_NS)
            + sigma * $itor($dist_normal(noise_seed, 0, SCALE)) / SCALE;
      #(STEP_NS);
    end
  end

  // count rising edges of OUT inside a listen window
  always @(posedge out)
    if (listening) false_edges++;

  initial begin
    #0;
    $display("records: parameters %s, mode %s, step %g ns, seed %0d", PARAMETERS, MODE, STEP_NS, SEED);
    $display("records: noise density %.4e A/sqrt(Hz) one-sided, sigma %.4e A per step", DENSITY, sigma);

    if (MODE == "bits") begin
      // send each bit with its edge at the start and judge OUT mid-bit, the leading zeros unjudged
      from = -AMPLITUDE;
      to = -AMPLITUDE;
      for (integer k = 0; k < LEADING + BITS; k++) begin
        #(k * BIT_NS - $realtime);
        from = to;
        to = level(k);
        edge_start = $realtime;
        #(BIT_NS / 2);
        if (k >= LEADING) begin
          judged++;
          if (to > 0) ones++;
          if (out !== (to > 0)) errors++;
        end
      end
      $display("records: bits amplitude %.4e A, bits %0d, ones %0d, errors %0d, ber %.4e",
               AMPLITUDE, judged, ones, errors, $itor(errors) / judged);
    end else begin
      // power down, release and listen, cycle after cycle
      from = WAKE_INPUT;
      to = WAKE_INPUT;
      for (integer c = 0; c < CYCLES; c++) begin
        pd = 1'b1;
        #(POWERDOWN_NS);
        pd = 1'b0;
        listening = 1'b1;
        #(LISTEN_NS);
        listening = 1'b0;
      end
      $display("records: wake input %.4e A, cycles %0d, listening %.6e s, false_edges %0d",
               WAKE_INPUT, CYCLES, CYCLES * LISTEN_NS * 1e-9, false_edges);
    end
    $finish;
  end

endmodule
