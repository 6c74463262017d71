`timescale 1ns/1ps
// Real-number model of one column converter. From the start edge INT charges
// with the pixel current less the SI copy for 256 clocks, and the copy alone
// brings it back to the trip point, where the comparator falls a delay later.
// A two-stage synchroniser and the shared counter, which starts at minus
// their latency, give the code with its clamp and flag, as the control does.
module column_model #(
  parameter int  FIXED_TIME    = 256,
  parameter int  FIXED_CURRENT = 264,
  parameter real PERIOD        = 25.0      // counter clock, ns
) (
  input  logic       clk,
  input  logic       start,                // first clock of the fixed time
  input  real        i_pix,                // A
  output logic [7:0] code,
  output logic       overflow,
  output logic       valid,                // a clock long, once a conversion
  output real        code_real             // crossing time in clocks, before the counter
);
  localparam int MAX_POINTS = 16;

  // block figures
  real i_ref         = 100e-9;  // A
  real copy_error    = 0.0;     // copy = i_ref (1 + copy_error) at copy_level
  real copy_level    = 0.45;    // V
  real copy_slope    = 0.0;     // relative change of the copy per volt on INT
  real pixel_slope   = 0.0;     // relative change of the pixel current per volt on INT
  real c_int         = 6.4e-12; // F
  real v_m           = 0.45;    // trip point, V
  real control_delay = 1e-9;    // clock edge to the steering switches, s

  // comparator delay and INT offset against the ideal peak overdrive
  int  points = 0;
  real point_overdrive [MAX_POINTS];  // V
  real point_delay     [MAX_POINTS];  // s
  real point_offset    [MAX_POINTS];  // V

  // Parameter file: each of the eight figures once as "name value", and
  // "point overdrive delay offset" lines in rising overdrive. An unknown
  // name, a short line or a missing figure stops the run.
  task automatic load(input string path);
    int               file, found;
    logic [8*64-1:0]  line;
    logic [8*16-1:0]  name;
    real              value, delay, offset;
    int               given;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "column_model: cannot open %s", path);
    points = 0;
    given = 0;
    while ($fgets(line, file) > 0) begin
      name = 0;
      found = $sscanf(line, "%s %g %g %g", name, value, delay, offset);
      if (found <= 0 || name == 0) continue;
      if (name == "point") begin
        if (found != 4)
          $fatal(1, "column_model: %s: a point needs overdrive, delay and offset", path);
        if (points == MAX_POINTS)
          $fatal(1, "column_model: %s: more than %0d points", path, MAX_POINTS);
        if (points > 0 && value <= point_overdrive[points - 1])
          $fatal(1, "column_model: %s: points must rise in overdrive", path);
        point_overdrive[points] = value;
        point_delay[points]     = delay;
        point_offset[points]    = offset;
        points++;
      end else begin
        if (found != 2)
          $fatal(1, "column_model: %s: %0s needs one value", path, name);
        if      (name == "i_ref")         i_ref = value;
        else if (name == "copy_error")    copy_error = value;
        else if (name == "copy_level")    copy_level = value;
        else if (name == "copy_slope")    copy_slope = value;
        else if (name == "pixel_slope")   pixel_slope = value;
        else if (name == "c_int")         c_int = value;
        else if (name == "v_m")           v_m = value;
        else if (name == "control_delay") control_delay = value;
        else $fatal(1, "column_model: %s: unknown name %0s", path, name);
        given++;
      end
    end
    $fclose(file);
    if (points == 0) $fatal(1, "column_model: %s has no comparator point", path);
    if (given != 8) $fatal(1, "column_model: %s gives %0d of the 8 figures once each", path, given);
    if (i_ref <= 0.0 || c_int <= 0.0) $fatal(1, "column_model: %s: i_ref and c_int must be positive", path);
  endtask

  // currents against the level of INT
  function automatic real copy_at(real v);
    return i_ref * (1.0 + copy_error) * (1.0 + copy_slope * (v - copy_level));
  endfunction

  function automatic real pixel_at(real v);
    return i_pix * (1.0 + pixel_slope * (v - v_m));
  endfunction

  // block figures at an overdrive, linear between points and flat beyond them
  function automatic real figure_at(real overdrive, bit want_delay);
    real low, high;
    if (overdrive <= point_overdrive[0])
      return want_delay ? point_delay[0] : point_offset[0];
    for (int k = 0; k < points - 1; k++)
      if (overdrive <= point_overdrive[k + 1]) begin
        low  = want_delay ? point_delay[k] : point_offset[k];
        high = want_delay ? point_delay[k + 1] : point_offset[k + 1];
        return low + (high - low) * (overdrive - point_overdrive[k]) /
                     (point_overdrive[k + 1] - point_overdrive[k]);
      end
    return want_delay ? point_delay[points - 1] : point_offset[points - 1];
  endfunction

  function automatic real delay_at(real overdrive);
    return figure_at(overdrive, 1'b1);
  endfunction

  function automatic real offset_at(real overdrive);
    return figure_at(overdrive, 1'b0);
  endfunction

  // conversion: the figures of one row, taken on its start edge
  real t_fixed, overdrive, v_start, v_peak, v_mid, t_cross, t_fall, fall_time;

  task automatic convert;
    t_fixed = FIXED_TIME * PERIOD * 1e-9;

    // fixed time: pixel current less the copy, taken at INT's mean level
    overdrive = (i_pix - i_ref) * t_fixed / c_int;
    v_start = v_m + offset_at(overdrive);
    v_peak = v_start + (pixel_at(v_start) - copy_at(v_start)) * t_fixed / c_int;
    v_mid = 0.5 * (v_start + v_peak);
    v_peak = v_start + (pixel_at(v_mid) - copy_at(v_mid)) * t_fixed / c_int;

    // fixed current: the copy alone, back to the trip point
    if (v_peak > v_m)
      t_cross = (v_peak - v_m) * c_int / copy_at(0.5 * (v_peak + v_m));
    else
      t_cross = 0.0;

    // CMP falls this long after the edge that ends the fixed time
    t_fall = control_delay + t_cross + delay_at(overdrive);
    code_real = t_fall / (PERIOD * 1e-9);
  endtask

  // counter, synchroniser and clamp
  // A CMP fall exactly on a clock edge counts as after it.
  int   tick = -1;
  int   count;
  logic stage1, stage2, loaded;

  always @(posedge clk) begin
    valid <= 1'b0;
    if (start) begin
      convert();
      tick <= 0;
    end else if (tick >= 0)
      tick <= tick + 1;

    if (tick == FIXED_TIME - 1) begin
      fall_time = $realtime + t_fall * 1e9;
      count  <= -2;
      stage1 <= 1'b1;
      stage2 <= 1'b1;
      loaded <= 1'b0;
    end else if (tick >= FIXED_TIME && tick < FIXED_TIME + FIXED_CURRENT) begin
      count  <= count + 1;
      stage1 <= !(fall_time < $realtime);
      stage2 <= stage1;
      if (!loaded && !stage2) begin
        loaded   <= 1'b1;
        code     <= (count <= 0) ? 8'd0 : (count > 255) ? 8'd255 : 8'(count);
        overflow <= (count <= 0) || (count > 255);
      end else if (!loaded && tick == FIXED_TIME + FIXED_CURRENT - 1) begin
        code     <= 8'd255;
        overflow <= 1'b1;
      end
      if (tick == FIXED_TIME + FIXED_CURRENT - 1) begin
        valid <= 1'b1;
        tick  <= -1;
      end
    end
  end
endmodule
