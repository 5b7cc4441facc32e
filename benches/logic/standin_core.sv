// Behavioural stand-in for the analog core
`timescale 1ns / 1fs

module logic_core (
  input  logic       ref_clk,
  input  logic       en_bias,
  input  logic       pre,
  input  logic       pfd_en,
  input  logic       ph_run,
  input  logic       ph_sel,
  input  logic       cal_up,
  input  logic       cal_dn,
  input  logic       oe,
  input  logic [2:0] band,
  input  logic [6:0] ip,
  input  logic [5:0] ii,
  input  logic [3:0] nload,
  output logic       clkout,
  output logic       fb,
  output logic       wide
);

  localparam int SIZE = 256;
  localparam int MAX_POINTS = 16;

  // Parameter file, one "name value" pair a line
  string names [SIZE];
  real values [SIZE];
  int count = 0;
  bit ready = 0;

  task automatic load(input string path);
    int fd, fields;
    string line, name, extra;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open parameter file %s", path);
    while ($fgets(line, fd) > 0) begin
      if (line.len() <= 1 || line[0] == "#") continue;
      fields = $sscanf(line, "%s %f %s", name, value, extra);
      if (fields != 2) $fatal(1, "garbled parameter line: %s", line);
      if (count == SIZE) $fatal(1, "more than %0d parameters", SIZE);
      names[count] = name;
      values[count] = value;
      count++;
    end
    $fclose(fd);
  endtask

  function automatic real get(input string name);
    for (int i = 0; i < count; i++)
      if (names[i] == name) return values[i];
    $fatal(1, "parameter %s is missing", name);
    return 0.0;
  endfunction

  real vdd, vhalf, c1, c2, c_node, ip_unit, ii_unit, pre_tau, floor_hz;
  real pfd_delay, pfd_reset, wide_delay, divider_delay, swap_delay;
  real grid [MAX_POINTS];
  real f_table [8 * MAX_POINTS];
  real kp [MAX_POINTS];
  real kp2 [MAX_POINTS];
  int points;

  // Read the block figures
  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "plusarg +params missing");
    load(path);
    vdd = get("vdd");
    vhalf = vdd / 2;
    c1 = get("c1");
    c2 = get("c2");
    c_node = get("c_vcp");
    ip_unit = get("cp_ip_per_code");
    ii_unit = get("cp_ii_per_code");
    pre_tau = get("pre_tau_ns");
    floor_hz = get("ring_floor_hz");
    pfd_delay = get("pfd_delay_ns");
    pfd_reset = get("pfd_reset_ns");
    wide_delay = get("pfd_wide_ns");
    divider_delay = get("divider_delay_ns");
    swap_delay = get("phases_select_on_ns");
    points = $rtoi(get("ring_points"));
    if (points < 2 || points > MAX_POINTS) $fatal(1, "ring table has %0d points", points);
    for (int k = 0; k < points; k++) begin
      grid[k] = get($sformatf("ring_vci_%0d", k));
      kp[k] = get($sformatf("ring_kp_%0d", k));
      kp2[k] = get($sformatf("ring_kp2_%0d", k));
      for (int b = 0; b < 8; b++)
        f_table[b * MAX_POINTS + k] = get($sformatf("ring_f_%0d_%0d", b, k));
    end
    ready = 1;
  end

  // Ring frequency in Hz from the band table over vci and relative K_P about VDD/2
  function automatic real frequency(input real ci, input real cp, input int b);
    int k;
    real w, f, gain, bend, dv;
    k = 0;
    while (k < points - 2 && ci > grid[k + 1]) k++;
    w = (ci - grid[k]) / (grid[k + 1] - grid[k]);
    f = f_table[b * MAX_POINTS + k] * (1.0 - w) + f_table[b * MAX_POINTS + k + 1] * w;
    gain = kp[k] * (1.0 - w) + kp[k + 1] * w;
    bend = kp2[k] * (1.0 - w) + kp2[k + 1] * w;
    dv = cp - vhalf;
    f = f * (1.0 - gain * dv + bend * dv * dv);
    return f > floor_hz ? f : floor_hz;
  endfunction

  // Detector, with the pumps behind the matched delay
  logic up_fast = 0, dn_fast = 0, up = 0, dn = 0;
  logic ref_late = 0, fb_late = 0, wide_up = 0, wide_dn = 0;

  always @(posedge ref_clk or negedge pfd_en)
    if (!pfd_en) up_fast <= 0;
    else up_fast <= 1;

  always @(posedge fb or negedge pfd_en)
    if (!pfd_en) dn_fast <= 0;
    else dn_fast <= 1;

  always @(posedge up_fast or posedge dn_fast)
    if (up_fast && dn_fast) begin
      #(pfd_reset);
      up_fast <= 0;
      dn_fast <= 0;
    end

  always @(up_fast) up <= #(pfd_delay) up_fast;
  always @(dn_fast) dn <= #(pfd_delay) dn_fast;

  always @(ref_clk) ref_late <= #(wide_delay) ref_clk;
  always @(fb) fb_late <= #(wide_delay) fb;

  always @(posedge ref_late or negedge pfd_en)
    if (!pfd_en) wide_up <= 0;
    else wide_up <= up_fast;

  always @(posedge fb_late or negedge pfd_en)
    if (!pfd_en) wide_dn <= 0;
    else wide_dn <= dn_fast;

  assign wide = wide_up | wide_dn;

  // Filter: C1 on vci, the held C2 with the node's own capacitance on vcp
  real v1, vn, i_ci = 0.0, i_cp = 0.0, t_last = 0.0;
  logic held = 0;

  task automatic advance();
    real dt, settle;
    dt = ($realtime - t_last) * 1e-9;
    t_last = $realtime;
    if (dt > 0.0) begin
      v1 = v1 + i_ci * dt / c1;
      vn = vn + i_cp * dt / (c2 + c_node);
      if (pre) begin
        settle = $exp(-dt * 1e9 / pre_tau);
        v1 = vhalf + (v1 - vhalf) * settle;
        vn = vhalf;
      end
    end
    v1 = v1 < 0.0 ? 0.0 : v1 > vdd ? vdd : v1;
    vn = vn < 0.0 ? 0.0 : vn > vdd ? vdd : vn;

    // UP discharges the controls, DN charges them
    i_ci = en_bias ? ii * ii_unit * ((dn ? 1.0 : 0.0) - (up ? 1.0 : 0.0)) : 0.0;
    i_cp = en_bias ? ip * ip_unit * ((dn || cal_dn ? 1.0 : 0.0) - (up || cal_up ? 1.0 : 0.0)) : 0.0;
  endtask

  initial begin
    wait (ready);
    v1 = vhalf;
    vn = vhalf;
  end

  always @(up or dn or cal_up or cal_dn or pre or en_bias or ip or ii)
    if (ready) advance();

  // Swap the held C2 after each reference edge; the fresh one was reset to VDD/2
  always @(posedge ref_clk) begin
    logic next;
    next = ph_run ? !held : ph_sel;
    if (ready && next !== held) begin
      #(swap_delay);
      advance();
      held = next;
      vn = (c_node * vn + c2 * vhalf) / (c_node + c2);
    end
  end

  // Ring, reading the controls every half cycle
  logic ring = 0;

  initial begin
    real f;
    wait (ready && !$isunknown(band));
    forever begin
      advance();
      f = frequency(v1, vn, band);
      #(0.5e9 / f) ring = !ring;
    end
  end

  // Divider, high for the upper half of each count
  logic [3:0] down = 0, ratio = 0;

  initial fb = 0;

  always @(posedge ring) begin
    if (down == 0 || $isunknown(down)) begin
      ratio = nload;
      down = nload;
    end else begin
      down = down - 1;
    end
    fb <= #(divider_delay) down > ratio / 2;
  end

  assign clkout = ring & oe;

endmodule
