// Current-starved ring oscillator with bands

`timescale 1ns/1fs

module ring_model (
  input  real        vci,
  input  real        vcp,
  input  real        vdd,
  input  real        heat,
  input  logic       range,
  input  logic [2:0] band,
  output logic       out
);
  import model_params::*;

  localparam int MAX_POINTS = 16;
  localparam int CODES = 16;

  // Band codes carry the range as their top bit, and each range has its own relative K_P.
  // Table 0 holds the corner's own figures, and table 1, where given, the ring's figures at
  // the temperature of calibration, which heat moves towards table 0.
  real grid [MAX_POINTS];
  real f_table [2][CODES * MAX_POINTS];
  real gain [2][2 * MAX_POINTS];
  real curvature [2][2 * MAX_POINTS];
  real sensitivity [2][CODES];
  real sensitivity_over [2][CODES * MAX_POINTS];
  bit has_code [2][CODES];
  bit has_supply [2][CODES];
  bit has_over [2][CODES];
  bit has_range [2][2];
  bit has_start;
  int points;
  real vdd_nominal, vhalf, floor_hz;
  bit ready = 0;

  initial begin
    out = 0;
    wait (loaded);
    points = $rtoi(get("ring_points"));
    if (points < 2 || points > MAX_POINTS) $fatal(1, "ring table has %0d points", points);
    vdd_nominal = get("vdd");
    vhalf = vdd_nominal / 2;
    floor_hz = get("ring_floor_hz");
    for (int k = 0; k < points; k++) begin
      grid[k] = get($sformatf("ring_vci_%0d", k));
      if (k > 0 && grid[k] <= grid[k - 1]) $fatal(1, "ring table vci not rising at point %0d", k);
    end
    has_start = has("ring_start_points");
    read_table(0, "ring_");
    if (has_start) begin
      if ($rtoi(get("ring_start_points")) != points) $fatal(1, "start table has other points");
      read_table(1, "ring_start_");
    end
    ready = 1;
  end

  // Read one table of codes and K_P under a name prefix
  task automatic read_table(input int t, input string prefix);
    for (int c = 0; c < CODES; c++) begin
      has_code[t][c] = has($sformatf("%sf_%0d_0", prefix, c));
      if (has_code[t][c]) begin
        has_supply[t][c] = has($sformatf("%ssupply_%0d", prefix, c));
        if (has_supply[t][c])
          sensitivity[t][c] = get($sformatf("%ssupply_%0d", prefix, c));
        has_over[t][c] = has($sformatf("%ssupply_%0d_0", prefix, c));
        if (has_over[t][c])
          for (int k = 0; k < points; k++)
            sensitivity_over[t][c * MAX_POINTS + k] = get($sformatf("%ssupply_%0d_%0d", prefix, c, k));
        for (int k = 0; k < points; k++)
          f_table[t][c * MAX_POINTS + k] = get($sformatf("%sf_%0d_%0d", prefix, c, k));
        has_range[t][c / 8] = 1;
      end
    end
    for (int r = 0; r < 2; r++)
      if (has_range[t][r]) begin
        string name;
        name = "";
        if (r)
          name = "high_";
        for (int k = 0; k < points; k++) begin
          gain[t][r * MAX_POINTS + k] = get($sformatf("%skp_%s%0d", prefix, name, k));
          curvature[t][r * MAX_POINTS + k] = get($sformatf("%skp2_%s%0d", prefix, name, k));
        end
      end
  endtask

  // Frequency in Hz of one table: code table over vci, relative K_P about VDD/2, supply sensitivity
  function automatic real table_frequency(input int t, input real ci, input real cp,
                                          input real supply_v, input int c);
    int k, r;
    real w, f, relative, bend, dv, supply;
    if (!has_code[t][c]) $fatal(1, "band code %0d has no table%s", c, t ? " at the start" : "");
    r = c / 8 * MAX_POINTS;
    k = 0;
    while (k < points - 2 && ci > grid[k + 1]) k++;
    w = (ci - grid[k]) / (grid[k + 1] - grid[k]);
    f = f_table[t][c * MAX_POINTS + k] * (1.0 - w) + f_table[t][c * MAX_POINTS + k + 1] * w;
    relative = gain[t][r + k] * (1.0 - w) + gain[t][r + k + 1] * w;
    bend = curvature[t][r + k] * (1.0 - w) + curvature[t][r + k + 1] * w;
    dv = cp - vhalf;
    f = f * (1.0 - relative * dv + bend * dv * dv);
    if (supply_v != vdd_nominal) begin
      if (has_over[t][c])
        supply = sensitivity_over[t][c * MAX_POINTS + k] * (1.0 - w)
                 + sensitivity_over[t][c * MAX_POINTS + k + 1] * w;
      else if (has_supply[t][c])
        supply = sensitivity[t][c];
      else
        $fatal(1, "band code %0d has no supply sensitivity, and the supply moved", c);
      f = f * (1.0 + supply * (supply_v - vdd_nominal) / vdd_nominal);
    end
    return f;
  endfunction

  // Blend the start table into the corner's own as heat rises from 0 to 1
  function automatic real frequency(input real ci, input real cp, input real supply_v,
                                    input real warmth, input int c);
    real f;
    if (!has_start || warmth >= 1.0)
      f = table_frequency(0, ci, cp, supply_v, c);
    else if (warmth <= 0.0)
      f = table_frequency(1, ci, cp, supply_v, c);
    else
      f = warmth * table_frequency(0, ci, cp, supply_v, c)
          + (1.0 - warmth) * table_frequency(1, ci, cp, supply_v, c);
    return f > floor_hz ? f : floor_hz;
  endfunction

  // Phase in cycles since the last rising edge. Each edge is scheduled where the
  // phase will reach it at the present rate, and rescheduled whenever the rate moves.
  real phase = 0.0, rate = 0.0, t_last = 0.0, next_edge = 0.5, now;
  int schedule = 0, due = 0;

  always @(vci or vcp or vdd or heat or range or band or due) if (ready) begin
    now = $realtime;
    phase = phase + rate * (now - t_last);
    t_last = now;
    if (due == schedule && due != 0) begin
      out = ~out;
      phase = next_edge;
      next_edge = next_edge + 0.5;
      if (next_edge > 1.25) begin
        next_edge = next_edge - 1.0;
        phase = phase - 1.0;
      end
    end
    // Icarus takes $isunknown of a concatenation as unknown, so each part is tested alone
    if ($isunknown(range) || $isunknown(band))
      rate = 0.0;
    else
      rate = frequency(vci, vcp, vdd, heat, {range, band}) * 1e-9;
    schedule = schedule + 1;
    if (rate > 0.0) due <= #((next_edge - phase) / rate) schedule;
  end
endmodule
