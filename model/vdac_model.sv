// Real-number model of vdac's analog part, both channels on one ladder with the same
// parameters. A channel's enables select a code whose level comes from the ladder's DC
// run, moved by the other channel's fine string, and after the level-shifter delay the
// tap bus follows with the code's own time constant. The buffer slews at SR and settles
// with a pole at crossover and a second one from the phase margin, and a closed clamp
// pulls OUT to VREFL against the buffer's resistance.

`timescale 1ns / 1ps

module vdac_model (
  input  logic [16:0] sel_c_a,
  input  logic [15:0] sel_f_a,
  input  logic        bias_en_a,
  input  logic        buf_en_a,
  input  logic        clamp_a,
  input  logic [16:0] sel_c_b,
  input  logic [15:0] sel_f_b,
  input  logic        bias_en_b,
  input  logic        buf_en_b,
  input  logic        clamp_b,
  output real         outa,
  output real         outb
);

  localparam real StepNs = 0.05;
  localparam real Pi = 3.14159265358979;
  localparam int  Keys = 14;

  // parameters from the model bench's file
  real shifter_ns;
  real sr_up_vus, sr_down_vus;
  real gbw_low_mhz, pm_low_deg, gbw_high_mhz, pm_high_deg;
  real offset_mv, vrefl_v, clamp_ns, clamp_ohm, buffer_ohm, input_ff;
  real fine_load_ratio;
  real level [0:255];
  real string_ns [0:255];
  real source_ohm [0:255];

  // tap bus time constant of each code
  real lag [0:255];

  real lsb;

  // how far OUT stays from VREFL towards the buffer's level while both drive it
  real share;

  // parameter file
  initial begin : read_parameters
    string  path, line, key;
    integer file, number, status;
    real    value;
    int     index;
    bit     seen_level [0:255];
    bit     seen_string [0:255];
    bit     seen_source [0:255];
    bit     seen_key [0:Keys-1];

    if (!$value$plusargs("vdac_params=%s", path))
      $fatal(1, "vdac_model: no +vdac_params=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "vdac_model: cannot open %s", path);

    foreach (seen_level[i]) seen_level[i] = 1'b0;
    foreach (seen_string[i]) seen_string[i] = 1'b0;
    foreach (seen_source[i]) seen_source[i] = 1'b0;
    foreach (seen_key[i]) seen_key[i] = 1'b0;
    while (!$feof(file)) begin
      status = $fgets(line, file);
      if (status == 0 || line.len() < 2 || line[0] == "#")
        continue;
      if ($sscanf(line, "level %d %f", number, value) == 2) begin
        if (number < 0 || number > 255)
          $fatal(1, "vdac_model: level %0d out of range", number);
        if (seen_level[number])
          $fatal(1, "vdac_model: level %0d given twice in %s", number, path);
        level[number] = value;
        seen_level[number] = 1'b1;
        continue;
      end
      if ($sscanf(line, "string %d %f", number, value) == 2) begin
        if (number < 0 || number > 255)
          $fatal(1, "vdac_model: string %0d out of range", number);
        if (seen_string[number])
          $fatal(1, "vdac_model: string %0d given twice in %s", number, path);
        if (value <= 0.0)
          $fatal(1, "vdac_model: string %0d is not positive", number);
        string_ns[number] = value;
        seen_string[number] = 1'b1;
        continue;
      end
      if ($sscanf(line, "source %d %f", number, value) == 2) begin
        if (number < 0 || number > 255)
          $fatal(1, "vdac_model: source %0d out of range", number);
        if (seen_source[number])
          $fatal(1, "vdac_model: source %0d given twice in %s", number, path);
        if (value <= 0.0)
          $fatal(1, "vdac_model: source %0d is not positive", number);
        source_ohm[number] = value;
        seen_source[number] = 1'b1;
        continue;
      end
      if ($sscanf(line, "%s %f", key, value) != 2)
        $fatal(1, "vdac_model: cannot read '%s'", line);
      case (1'b1)
        key == "shifter_ns":      begin index = 0;  shifter_ns = value; end
        key == "sr_up_vus":       begin index = 1;  sr_up_vus = value; end
        key == "sr_down_vus":     begin index = 2;  sr_down_vus = value; end
        key == "gbw_low_mhz":     begin index = 3;  gbw_low_mhz = value; end
        key == "pm_low_deg":      begin index = 4;  pm_low_deg = value; end
        key == "gbw_high_mhz":    begin index = 5;  gbw_high_mhz = value; end
        key == "pm_high_deg":     begin index = 6;  pm_high_deg = value; end
        key == "offset_mv":       begin index = 7;  offset_mv = value; end
        key == "vrefl_v":         begin index = 8;  vrefl_v = value; end
        key == "clamp_ns":        begin index = 9;  clamp_ns = value; end
        key == "clamp_ohm":       begin index = 10; clamp_ohm = value; end
        key == "buffer_ohm":      begin index = 11; buffer_ohm = value; end
        key == "input_ff":        begin index = 12; input_ff = value; end
        key == "fine_load_ratio": begin index = 13; fine_load_ratio = value; end
        default: $fatal(1, "vdac_model: unknown key %s", key);
      endcase
      if (seen_key[index])
        $fatal(1, "vdac_model: %s given twice in %s", key, path);
      seen_key[index] = 1'b1;
    end
    $fclose(file);

    foreach (seen_key[i])
      if (!seen_key[i])
        $fatal(1, "vdac_model: key %0d of %0d missing in %s", i, Keys, path);
    foreach (seen_level[i])
      if (!seen_level[i])
        $fatal(1, "vdac_model: level %0d missing in %s", i, path);
    foreach (seen_string[i])
      if (!seen_string[i])
        $fatal(1, "vdac_model: string %0d missing in %s", i, path);
    foreach (seen_source[i])
      if (!seen_source[i])
        $fatal(1, "vdac_model: source %0d missing in %s", i, path);
    if (clamp_ohm <= 0.0 || buffer_ohm < 0.0 || clamp_ns <= 0.0 || input_ff < 0.0)
      $fatal(1, "vdac_model: clamp_ohm, buffer_ohm, clamp_ns or input_ff out of range in %s", path);
    if (fine_load_ratio < 0.0 || fine_load_ratio >= 1.0)
      $fatal(1, "vdac_model: fine_load_ratio %g out of range in %s", fine_load_ratio, path);

    // ohm times fF in ns
    foreach (lag[i])
      lag[i] = string_ns[i] + 1e-6 * source_ohm[i] * input_ff;
    share = clamp_ohm / (clamp_ohm + buffer_ohm);
    lsb = (level[255] - level[0]) / 255.0;
  end

  // enables after the level shifters
  logic [16:0] coarse_a, coarse_b;
  logic [15:0] taps_a, taps_b;
  logic        buffer_on_a, buffer_on_b, clamp_on_a, clamp_on_b;

  always @(sel_c_a) coarse_a <= #(shifter_ns) sel_c_a;
  always @(sel_f_a) taps_a <= #(shifter_ns) sel_f_a;
  always @(bias_en_a, buf_en_a) buffer_on_a <= #(shifter_ns) bias_en_a & buf_en_a;
  always @(clamp_a) clamp_on_a <= #(shifter_ns) clamp_a;

  always @(sel_c_b) coarse_b <= #(shifter_ns) sel_c_b;
  always @(sel_f_b) taps_b <= #(shifter_ns) sel_f_b;
  always @(bias_en_b, buf_en_b) buffer_on_b <= #(shifter_ns) bias_en_b & buf_en_b;
  always @(clamp_b) clamp_on_b <= #(shifter_ns) clamp_b;

  // The segment whose two end switches are closed, or -1. A fine string with one
  // end open carries no current.
  function automatic int segment_of(logic [16:0] ends);
    for (int i = 0; i < 16; i++)
      if (ends == (17'b11 << i))
        return i;
    return -1;
  endfunction

  // Decode: a code is selected with two adjacent end switches and one tap closed.
  // Odd segments run the fine string the other way round.
  function automatic int selected(logic [16:0] ends, logic [15:0] tap_enables);
    int segment, tap;
    segment = segment_of(ends);
    tap = -1;
    for (int i = 0; i < 16; i++)
      if (tap_enables == (16'b1 << i)) tap = i;
    if (segment < 0 || tap < 0)
      return -1;
    return 16 * segment + (segment % 2 ? 15 - tap : tap);
  endfunction

  // Level of a code moved by the other channel's fine string on segment `loaded`
  // (-1 with an end open). A second string cuts its segment's resistance by
  // fine_load_ratio of a coarse unit, so the string current rises by that over 16
  // units and the level at u units above the bottom moves by ratio (u / 16 - the
  // part of the loaded unit below u) units. On a shared segment that is the further
  // compression of the segment, up to 0.94 fine_load_ratio of it at its top.
  function automatic real loaded_shift(int value, int loaded);
    real position, below;
    if (loaded < 0)
      return 0.0;
    position = (value + 0.5) / 16.0;
    below = position - loaded;
    if (below < 0.0) below = 0.0;
    if (below > 1.0) below = 1.0;
    return fine_load_ratio * 16.0 * lsb * (position / 16.0 - below);
  endfunction

  // The level table holds each code with the other channel at code zero, as while
  // it is Off, so a channel run alone reads the table unchanged.
  function automatic real level_of(int value, int loaded);
    return level[value] + offset_mv * 1e-3 + loaded_shift(value, loaded) - loaded_shift(value, 0);
  endfunction

  int  code_a, code_b;
  real target_a, target_b;

  always @(coarse_a, taps_a, coarse_b, taps_b) begin
    code_a = selected(coarse_a, taps_a);
    code_b = selected(coarse_b, taps_b);
    if (code_a >= 0)
      target_a = level_of(code_a, segment_of(coarse_b));
    if (code_b >= 0)
      target_b = level_of(code_b, segment_of(coarse_a));
  end

  // loop figures at a target, between the code-0 and code-255 runs
  function automatic real between(real target, real low, real high);
    real fraction;
    fraction = (target - level[0]) / (level[255] - level[0]);
    if (fraction < 0.0) fraction = 0.0;
    if (fraction > 1.0) fraction = 1.0;
    return low + fraction * (high - low);
  endfunction

  // Loop. `node` is the loop's own state in volts at OUT. It moves at wc times its
  // error from the tap bus, limited to the slew rate, so it slews until within
  // SR/wc and then settles with a pole at wc. OUT follows it through the second
  // pole at wc tan(pm).
  // The loop gain flattens just below crossover (a compensation zero), which keeps
  // the closed loop near a single pole at wc. Taken as two interacting poles
  // (wn = wc / sqrt(cos pm)), the model settled 14 to 36 % early at the corners.
  // The tap bus holds while no code is selected.
  task automatic advance(input int code, input real target, input bit buffer_on, input bit clamp_on,
                         inout real bus, inout real node, inout real out);
    real error, wc, pm, second_pole, slew, move, held;

    if (code >= 0)
      bus = bus + (target - bus) * (1.0 - $exp(-StepNs / lag[code]));

    if (clamp_on && !buffer_on) begin
      out = out + (vrefl_v - out) * (1.0 - $exp(-StepNs / clamp_ns));
      node = out;
    end else if (buffer_on) begin
      wc = 2.0 * Pi * 1e-3 * between(target, gbw_low_mhz, gbw_high_mhz);
      pm = Pi / 180.0 * between(target, pm_low_deg, pm_high_deg);
      second_pole = wc * $tan(pm);
      error = bus - node;
      slew = 1e-3 * (error > 0.0 ? sr_up_vus : sr_down_vus);
      move = error * (1.0 - $exp(-StepNs * wc));
      if (move > StepNs * slew) move = StepNs * slew;
      if (move < -StepNs * slew) move = -StepNs * slew;
      node = node + move;

      // Against the clamp, the loop's level drives OUT through the buffer's resistance. The
      // output's capacitance is the one that clamp_ns gives with the clamp alone.
      if (clamp_on) begin
        held = vrefl_v + share * (node - vrefl_v);
        out = out + (held - out) * (1.0 - $exp(-StepNs / (clamp_ns * (1.0 - share) + 1e-6)));
      end else
        out = out + (node - out) * (1.0 - $exp(-StepNs * second_pole));
    end else
      node = out;
  endtask

  real bus_a, node_a, bus_b, node_b;

  initial begin
    code_a = -1;
    code_b = -1;
    outa = 0.0;
    outb = 0.0;
    #0;
    target_a = level[0] + offset_mv * 1e-3;
    target_b = target_a;
    bus_a = target_a;
    bus_b = target_b;
    outa = vrefl_v;
    outb = vrefl_v;
    node_a = outa;
    node_b = outb;
  end

  always #(StepNs) begin
    advance(code_a, target_a, buffer_on_a, clamp_on_a, bus_a, node_a, outa);
    advance(code_b, target_b, buffer_on_b, clamp_on_b, bus_b, node_b, outb);
  end

endmodule
