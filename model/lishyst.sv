// lishyst real-number model

`timescale 1ns / 1ps

module lishyst_model #(
  parameter PARAMETERS = "lishyst.par",
  parameter real STEP_NS = 0.5
) (
  input  real  iin,
  input  logic pd,
  output logic out,
  output real  cmp,
  output real  isupply
);

  // block parameters, SI units, in the order of their names
  localparam int COUNT = 27;
  string names [COUNT] = '{"vdd", "iref", "icn", "icp", "offset", "gain_pos", "gain_neg", "tau_rise",
                           "tau_fall", "poles_rise", "poles_fall", "cp_rise", "cp_fall", "input_low",
                           "v_low", "input_knee_pos", "v_low_knee", "input_high", "v_high", "input_knee_neg",
                           "v_high_knee", "v_trip", "out_rise", "out_fall", "hold", "i_active",
                           "i_powerdown"};
  real values [COUNT];
  bit seen [COUNT];

  real vdd, iref;
  real icn, icp;
  real offset, gain_pos, gain_neg;
  real tau_rise, tau_fall, poles_rise, poles_fall;
  real cp_rise, cp_fall;
  real input_low, v_low, input_knee_pos, v_low_knee;
  real input_high, v_high, input_knee_neg, v_high_knee;
  real v_trip;
  real out_rise, out_fall;
  real hold;
  real i_active, i_powerdown;

  // thresholds that the parameters give
  real threshold_pos, threshold_neg;

  // conveyor output and loop state
  localparam int STAGES = 8;
  real chain [STAGES];
  real conveyor, settled, net, floor, ceiling;
  real hold_left = 0.0;
  logic high = 1'b0;

  // straight line through two points, held at their ends
  function automatic real between(input real x, input real x0, input real y0, input real x1, input real y1);
    real share;
    share = (x - x0) / (x1 - x0);
    if (share < 0) share = 0;
    if (share > 1) share = 1;
    return y0 + share * (y1 - y0);
  endfunction

  function automatic int slot(input string name);
    for (int i = 0; i < COUNT; i++)
      if (names[i] == name) return i;
    return -1;
  endfunction

  // read "name value" lines, # starts a comment
  task automatic load;
    int handle, fields, number, index;
    string line, name, rest;
    real value;

    handle = $fopen(PARAMETERS, "r");
    if (handle == 0) $fatal(1, "can't open the parameter file %s", PARAMETERS);
    number = 0;
    while ($fgets(line, handle)) begin
      number++;
      name = "";
      rest = "";
      fields = $sscanf(line, "%s %f %s", name, value, rest);
      if (fields <= 0 || name.len() == 0 || name.substr(0, 0) == "#") continue;
      if (fields != 2) $fatal(1, "%s line %0d is not 'name value': %s", PARAMETERS, number, line);
      index = slot(name);
      if (index < 0) $fatal(1, "%s line %0d: unknown parameter %s", PARAMETERS, number, name);
      if (seen[index]) $fatal(1, "%s line %0d: %s given twice", PARAMETERS, number, name);
      values[index] = value;
      seen[index] = 1'b1;
    end
    $fclose(handle);

    for (int i = 0; i < COUNT; i++)
      if (!seen[i]) $fatal(1, "%s gives no value for %s", PARAMETERS, names[i]);

    // name the values
    vdd = values[0];
    iref = values[1];
    icn = values[2];
    icp = values[3];
    offset = values[4];
    gain_pos = values[5];
    gain_neg = values[6];
    tau_rise = values[7];
    tau_fall = values[8];
    poles_rise = values[9];
    poles_fall = values[10];
    cp_rise = values[11];
    cp_fall = values[12];
    input_low = values[13];
    v_low = values[14];
    input_knee_pos = values[15];
    v_low_knee = values[16];
    input_high = values[17];
    v_high = values[18];
    input_knee_neg = values[19];
    v_high_knee = values[20];
    v_trip = values[21];
    out_rise = values[22];
    out_fall = values[23];
    hold = values[24];
    i_active = values[25];
    i_powerdown = values[26];
  endtask

  // reject values that no slicer can have
  task automatic check;
    if (!(vdd > 0 && iref > 0)) $fatal(1, "vdd and iref must be positive");
    if (!(icn > 0 && icp > 0)) $fatal(1, "the copy currents must be positive");
    if (!(gain_pos > 0 && gain_neg > 0)) $fatal(1, "the conveyor gains must be positive");
    if (!(tau_rise > 0 && tau_fall > 0)) $fatal(1, "the conveyor delays must be positive");
    if (!(poles_rise >= 1 && poles_rise <= STAGES && poles_fall >= 1 && poles_fall <= STAGES))
      $fatal(1, "the conveyor takes 1 to %0d poles", STAGES);
    if (!(cp_rise > 0 && cp_fall > 0)) $fatal(1, "the CMP capacitances must be positive");
    if (!(v_low <= v_low_knee && v_low_knee < v_trip && v_trip < v_high_knee && v_high_knee <= v_high))
      $fatal(1, "the CMP trip must lie between its resting levels");
    if (!(input_low < input_knee_pos && input_knee_neg < input_high))
      $fatal(1, "the resting levels must be taken at inputs in order");
    if (!(out_rise >= 0 && out_fall >= 0 && hold >= 0)) $fatal(1, "delays must not be negative");
  endtask

  initial begin
    load();
    check();
    threshold_pos = (icn - offset) / gain_pos;
    threshold_neg = -(icp + offset) / gain_neg;
    cmp = v_low;
    foreach (chain[k]) chain[k] = 0.0;
  end

  // OUT follows the decision after the output delay of its edge
  // OUT takes the decision as it stands when the delay has passed, so a decision that flips back sooner
  // leaves no pulse on OUT, as the buffer and inverters would swallow it.
  always @(high) begin
    #((high ? out_rise : out_fall) * 1e9);
    out = high;
  end

  initial out = 1'b0;

  always #(STEP_NS) begin : advance
    real dt, share;
    int poles;
    dt = STEP_NS * 1e-9;

    // conveyor: equal poles with the delay and spread of the decision ahead
    poles = $rtoi((high ? poles_fall : poles_rise) + 0.5);
    share = 1.0 - $exp(-dt * poles / (high ? tau_fall : tau_rise));
    chain[0] = chain[0] + (iin - chain[0]) * share;
    for (int k = 1; k < poles; k++) chain[k] = chain[k] + (chain[k - 1] - chain[k]) * share;
    for (int k = poles; k < STAGES; k++) chain[k] = chain[poles - 1];
    settled = chain[STAGES - 1];
    conveyor = offset + settled * (settled > 0 ? gain_pos : gain_neg);

    if (pd) begin
      // power-down: OUT low, CMP lifted, timer reset
      high = 1'b0;
      hold_left = hold;
      cmp = vdd;
    end else if (hold_left > 0) begin
      // wake-up hold: CMP clamped to VSS
      hold_left = hold_left - dt;
      high = 1'b0;
      cmp = 0.0;
    end else begin
      // comparison node: t = Cp dV / di
      net = high ? conveyor + icp : conveyor - icn;
      cmp = cmp + net * dt / (high ? cp_fall : cp_rise);

      // resting levels: the copies and the conveyor's output leave triode as the input nears a threshold
      floor = between(settled, input_low, v_low, input_knee_pos, v_low_knee);
      ceiling = between(settled, input_high, v_high, input_knee_neg, v_high_knee);
      if (cmp < (high ? v_low : floor)) cmp = high ? v_low : floor;
      if (cmp > (high ? ceiling : v_high)) cmp = high ? ceiling : v_high;

      // decision
      if (!high && cmp >= v_trip) high = 1'b1;
      else if (high && cmp <= v_trip) high = 1'b0;
    end

    isupply = pd ? i_powerdown : i_active;
  end

endmodule
