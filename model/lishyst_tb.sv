// lishyst model testbench: piecewise-linear stimulus in, waveforms out

`timescale 1ns / 1ps

module lishyst_tb #(
  parameter PARAMETERS = "lishyst.par",
  parameter STIMULUS = "stimulus.txt",
  parameter WAVES = "model.dat",
  parameter real STEP_NS = 0.5
);

  real iin = 0.0;
  logic pd = 1'b0;
  logic out;
  real cmp, isupply;

  // stimulus points: time in s, input current in A, PD as 0 or 1
  real times [$];
  real currents [$];
  bit levels [$];

  lishyst_model #(.PARAMETERS(PARAMETERS), .STEP_NS(STEP_NS)) dut (
    .iin(iin), .pd(pd), .out(out), .cmp(cmp), .isupply(isupply)
  );

  task automatic load;
    int handle, fields, number, level;
    string line, rest, first;
    real time_s, current;

    handle = $fopen(STIMULUS, "r");
    if (handle == 0) $fatal(1, "can't open the stimulus %s", STIMULUS);
    number = 0;
    while ($fgets(line, handle)) begin
      number++;
      first = "";
      if ($sscanf(line, "%s", first) <= 0 || first.substr(0, 0) == "#") continue;
      rest = "";
      fields = $sscanf(line, "%f %f %d %s", time_s, current, level, rest);
      if (fields != 3 || !(level == 0 || level == 1))
        $fatal(1, "%s line %0d is not 'time current pd': %s", STIMULUS, number, line);
      if (times.size() > 0 && time_s < times[$])
        $fatal(1, "%s line %0d goes back in time", STIMULUS, number);
      times.push_back(time_s);
      currents.push_back(current);
      levels.push_back(level);
    end
    $fclose(handle);
    if (times.size() < 2) $fatal(1, "%s holds fewer than two points", STIMULUS);
  endtask

  // interpolate the current, hold PD from its last point
  task automatic drive(input real now);
    int i;
    i = 0;
    while (i < times.size() - 1 && times[i + 1] <= now) i++;
    pd = levels[i];
    if (i == times.size() - 1 || times[i + 1] == times[i]) iin = currents[i];
    else iin = currents[i] + (currents[i + 1] - currents[i]) * (now - times[i]) / (times[i + 1] - times[i]);
  endtask

  initial begin
    int waves;
    real now;

    load();
    waves = $fopen(WAVES, "w");
    if (waves == 0) $fatal(1, "can't write %s", WAVES);
    $fdisplay(waves, "time v(vdd) v(out) @iin[current] v(cmp) i(vdd)");
    $display("model: %s on %s, %0d points to %g s", PARAMETERS, STIMULUS, times.size(), times[$]);

    // drive half a step off the model's sampling, so that their order never matters
    drive(0.0);
    #(STEP_NS / 2);
    now = $realtime * 1e-9;
    while (now <= times[$]) begin
      drive(now);
      #(STEP_NS);
      now = $realtime * 1e-9;
      $fdisplay(waves, "%.6e %.6g %.6g %.6e %.6g %.6e", now, dut.vdd, out ? dut.vdd : 0.0, iin, cmp, isupply);
    end
    $fclose(waves);
    $display("model: Ith+ %.6e A, Ith- %.6e A", dut.threshold_pos, dut.threshold_neg);
    $finish;
  end

endmodule
