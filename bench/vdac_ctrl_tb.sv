// Self-checking testbench of the two-channel controller around the real-number model
`timescale 1ns / 1ps

module vdac_ctrl_tb;

  localparam real Period    = 10.0;
  localparam real HalfCycle = Period / 2;
  localparam real HostDelay = 2.0;
  localparam real Tolerance = 0.001;
  localparam real Never     = -1.0e9;

  // reference states
  localparam int Off       = 0;
  localparam int Wake      = 1;
  localparam int On        = 2;
  localparam int PowerDown = 3;

  // wake-up and power-down tables, in cycles from the edge that sees EN change
  localparam int BufferOnCycle  = 8;
  localparam int ClampOffCycle  = 18;
  localparam int ApplyCycle     = 19;
  localparam int ReadyCycle     = 34;
  localparam int SettleCycles   = 15;
  localparam int ClampOnCycle   = 8;
  localparam int BufferOffCycle = 11;
  localparam int BiasOffCycle   = 12;

  logic        clk   = 1'b0;
  logic        rst_n = 1'b1;
  logic        ena   = 1'b0;
  logic        enb   = 1'b0;
  logic        load  = 1'b0;
  logic [1:0]  addr  = '0;
  logic [7:0]  code  = '0;
  logic [16:0] sel_c_a, sel_c_b;
  logic [15:0] sel_f_a, sel_f_b;
  logic        bias_en_a, buf_en_a, clamp_a, readya;
  logic        bias_en_b, buf_en_b, clamp_b, readyb;
  real         outa, outb;

  vdac_ctrl dut (
    .clk, .rst_n, .ena, .enb, .load, .addr, .code,
    .sel_c_a, .sel_f_a, .bias_en_a, .buf_en_a, .clamp_a, .readya,
    .sel_c_b, .sel_f_b, .bias_en_b, .buf_en_b, .clamp_b, .readyb
  );

  vdac_model model (
    .sel_c_a, .sel_f_a, .bias_en_a, .buf_en_a, .clamp_a,
    .sel_c_b, .sel_f_b, .bias_en_b, .buf_en_b, .clamp_b,
    .outa, .outb
  );

  // 100 MHz, rising edges at 5 ns + k x 10 ns
  always #(HalfCycle) clk = ~clk;

  // The quiet channel's hold is taken from the RTL, so the bench follows a change of
  // it. It must leave at least a full cycle after the new end switches.
  int quiet_hold;
  initial quiet_hold = dut.QuietHoldCycles;

  // failure count
  int failures = 0;
  int checks   = 0;

  function automatic void check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("check failed at %t: %s", $realtime, what);
    end
  endfunction

  // channel access
  function automatic string name_of(input int channel);
    return channel ? "B" : "A";
  endfunction

  function automatic logic [16:0] coarse_enables(input int channel);
    return channel ? sel_c_b : sel_c_a;
  endfunction

  function automatic logic [15:0] tap_enables(input int channel);
    return channel ? sel_f_b : sel_f_a;
  endfunction

  // {BIAS_EN, BUF_EN, CLAMP, READY}
  function automatic logic [3:0] controls(input int channel);
    return channel ? {bias_en_b, buf_en_b, clamp_b, readyb} : {bias_en_a, buf_en_a, clamp_a, readya};
  endfunction

  function automatic logic ready_of(input int channel);
    return channel ? readyb : readya;
  endfunction

  function automatic logic enable_input(input int channel);
    return channel ? enb : ena;
  endfunction

  function automatic int model_code(input int channel);
    return channel ? model.code_b : model.code_a;
  endfunction

  function automatic real model_error(input int channel);
    return channel ? (outb - model.target_b) / model.lsb : (outa - model.target_a) / model.lsb;
  endfunction

  // ladder decode, written from the ladder's tap order
  function automatic logic [16:0] coarse_of(input int value);
    logic [16:0] enables = '0;
    enables[value / 16]     = 1'b1;
    enables[value / 16 + 1] = 1'b1;
    return enables;
  endfunction

  function automatic logic [15:0] tap_of(input int value);
    logic [15:0] enables = '0;
    int          fine    = value % 16;
    enables[(value / 16) % 2 ? 15 - fine : fine] = 1'b1;
    return enables;
  endfunction

  // Reference sequencers of both channels, from the wake-up and power-down tables.
  // They give the controls and the code whose switches should be selected after
  // each edge, and which taps must be open.
  int      ref_state [2];
  int      ref_cycle [2];
  int      ref_ready_at [2];
  int      ref_stored [2];
  int      ref_applied [2];
  int      ref_before [2];
  bit      ref_entry_buffer [2];
  bit      ref_entry_clamp [2];
  bit      ref_tap_open [2];
  bit      ref_tap_open_before [2];
  bit      ref_coarse_change [2];
  int      ref_last_change_edge [2];
  int      ref_closed_cycles [2];
  realtime ref_coarse_time [2];
  realtime ref_off_time [2];
  bit      ref_closed = 1'b0;
  int      edge_count = 0;

  // coverage of the sequences and holds
  int wakes_done [2];
  int power_downs_done [2];
  int quiet_closings [2];
  int trim_writes = 0;
  int ready_checks [2];

  // cycles of wake-up at which EN falls again
  int abort_cycles [3] = '{3, 12, 25};

  function automatic logic [3:0] expected_controls(input int channel);
    int cycle;
    cycle = ref_cycle[channel];
    case (ref_state[channel])
      Off:  return 4'b0010;
      Wake: return {1'b1, cycle >= BufferOnCycle, cycle < ClampOffCycle, 1'b0};
      On:   return 4'b1101;
      default:
        return {cycle < BiasOffCycle, ref_entry_buffer[channel] && cycle < BufferOffCycle,
                ref_entry_clamp[channel] || cycle >= ClampOnCycle, 1'b0};
    endcase
  endfunction

  // one edge of one channel, returning the code applied after it
  function automatic int step_channel(input int channel);
    int next;
    bit taken, en;
    next  = ref_applied[channel];
    taken = load && addr == channel;
    en    = enable_input(channel);
    case (ref_state[channel])
      Off:
        if (en) begin
          ref_state[channel] = Wake;
          ref_cycle[channel] = 0;
        end
      Wake:
        if (!en) begin
          {ref_entry_buffer[channel], ref_entry_clamp[channel]} = expected_controls(channel) >> 1;
          ref_state[channel] = PowerDown;
          ref_cycle[channel] = 0;
          next = 0;
        end else begin
          ref_cycle[channel]++;
          if (ref_cycle[channel] >= ApplyCycle && taken) begin
            next = code;
            ref_ready_at[channel] = ref_cycle[channel] + SettleCycles;
          end else if (ref_cycle[channel] == ApplyCycle) begin
            next = ref_stored[channel];
            ref_ready_at[channel] = ReadyCycle;
          end else if (ref_cycle[channel] > ApplyCycle && ref_cycle[channel] == ref_ready_at[channel]) begin
            ref_state[channel] = On;
            wakes_done[channel]++;
          end
        end
      On:
        if (!en) begin
          {ref_entry_buffer[channel], ref_entry_clamp[channel]} = expected_controls(channel) >> 1;
          ref_state[channel] = PowerDown;
          ref_cycle[channel] = 0;
          next = 0;
        end else if (taken)
          next = code;
      default: begin
        ref_cycle[channel]++;
        if (ref_cycle[channel] == BiasOffCycle) begin
          ref_state[channel] = Off;
          ref_off_time[channel] = $realtime;
          power_downs_done[channel]++;
        end
      end
    endcase
    return next;
  endfunction

  always @(posedge clk or negedge rst_n) begin
    int next [2];
    if (!rst_n) begin
      for (int channel = 0; channel < 2; channel++) begin
        ref_state[channel]            = Off;
        ref_stored[channel]           = 0;
        ref_applied[channel]          = 0;
        ref_before[channel]           = 0;
        ref_tap_open[channel]         = 1'b0;
        ref_tap_open_before[channel]  = 1'b0;
        ref_closed_cycles[channel]    = 0;
        ref_coarse_change[channel]    = 1'b0;
        ref_last_change_edge[channel] = -1000;
        ref_coarse_time[channel]      = Never;
        ref_off_time[channel]         = $realtime;
      end
      ref_closed = 1'b0;
    end else begin
      edge_count++;
      for (int channel = 0; channel < 2; channel++)
        next[channel] = step_channel(channel);

      for (int channel = 0; channel < 2; channel++) begin
        ref_coarse_change[channel] = coarse_of(next[channel]) != coarse_of(ref_applied[channel]);
        if (ref_coarse_change[channel]) begin
          ref_last_change_edge[channel] = edge_count;
          ref_coarse_time[channel]      = $realtime;
        end
        ref_before[channel]  = ref_applied[channel];
        ref_applied[channel] = next[channel];
      end

      // Every tap opens on a coarse change of either channel. A channel that is Off
      // after this edge leaves its tap alone.
      for (int channel = 0; channel < 2; channel++) begin
        ref_tap_open_before[channel] = ref_tap_open[channel];
        ref_tap_open[channel] = ref_coarse_change[channel]
            || (ref_state[channel] != Off && edge_count - ref_last_change_edge[1 - channel] < quiet_hold);
        if (ref_applied[channel] != ref_before[channel])
          ref_closed_cycles[channel] = 0;
        else if (!ref_tap_open[channel])
          ref_closed_cycles[channel]++;
      end

      if (load && addr < 2)
        ref_stored[addr] = code;
      if (load && addr >= 2)
        trim_writes++;
    end
  end

  // Code zero closes on the first falling edge after reset. The flag is set
  // half a nanosecond later so that the Off monitor does not take that
  // closing for an edge while Off.
  always @(negedge clk) begin
    #0.5;
    if (rst_n)
      ref_closed = 1'b1;
  end

  function automatic logic [16:0] expected_coarse(input int channel);
    if (!rst_n || !ref_closed)
      return '0;
    if (clk)
      return coarse_of(ref_before[channel]) & coarse_of(ref_applied[channel]);
    return coarse_of(ref_applied[channel]);
  endfunction

  function automatic logic [15:0] expected_taps(input int channel);
    if (!rst_n || !ref_closed || ref_tap_open[channel])
      return '0;
    if (clk)
      return tap_of(ref_before[channel]) & tap_of(ref_applied[channel]);
    return tap_of(ref_applied[channel]);
  endfunction

  // Controls and switch enables 1 ns after every edge and 0.5 ns ahead of the next.
  task automatic check_outputs(input string when);
    logic [16:0] coarse;
    logic [15:0] taps;
    string       where;
    for (int channel = 0; channel < 2; channel++) begin
      coarse = coarse_enables(channel);
      taps   = tap_enables(channel);
      where  = $sformatf("channel %s %s", name_of(channel), when);
      check((^{coarse, taps, controls(channel)}) !== 1'bx,
            $sformatf("%s: outputs unknown, sel_c %b sel_f %b", where, coarse, taps));
      // From a rising edge to the falling edge after it, a step to the next
      // segment leaves the end switch on their shared node closed alone.
      check($countones(coarse) == 0 || ($countones(coarse) == 2 && (coarse & (coarse >> 1)) != 0)
            || (clk && $countones(coarse) == 1),
            $sformatf("%s: sel_c %b is neither empty nor two adjacent enables", where, coarse));
      check($countones(taps) <= 1, $sformatf("%s: sel_f %b has more than one tap enable", where, taps));
      check(coarse === expected_coarse(channel),
            $sformatf("%s: sel_c %b, expected %b for code %0d", where, coarse, expected_coarse(channel),
                      ref_applied[channel]));
      check(taps === expected_taps(channel),
            $sformatf("%s: sel_f %b, expected %b for code %0d%s", where, taps, expected_taps(channel),
                      ref_applied[channel], ref_tap_open[channel] ? " with the tap held open" : ""));
      if (!rst_n)
        check(controls(channel) === 4'b0010,
              $sformatf("%s: controls %b during reset", where, controls(channel)));
      else
        check(controls(channel) === expected_controls(channel),
              $sformatf("%s: BIAS_EN BUF_EN CLAMP READY %b, expected %b (state %0d, cycle %0d)", where,
                        controls(channel), expected_controls(channel), ref_state[channel],
                        ref_cycle[channel]));
    end
  endtask

  always @(clk) begin
    #1;
    check_outputs(clk ? "after a rising edge" : "after a falling edge");
    #(HalfCycle - 1.5);
    check_outputs(clk ? "ahead of a falling edge" : "ahead of a rising edge");
  end

  // Break-before-make, no closing during reset, and the tap holds. Each channel's
  // enables are watched on their own.
  realtime coarse_fell [2][17];
  realtime tap_fell [2][16];
  logic [16:0] coarse_last [2];
  logic [15:0] tap_last [2];

  initial
    for (int channel = 0; channel < 2; channel++) begin
      for (int index = 0; index < 17; index++) coarse_fell[channel][index] = Never;
      for (int index = 0; index < 16; index++) tap_fell[channel][index] = Never;
      coarse_last[channel] = '0;
      tap_last[channel]    = '0;
      wakes_done[channel]       = 0;
      power_downs_done[channel] = 0;
      quiet_closings[channel]   = 0;
      ready_checks[channel]     = 0;
    end

  task automatic coarse_moved(input int channel);
    logic [16:0] coarse;
    realtime     latest;
    coarse = coarse_enables(channel);
    latest = Never;
    for (int index = 0; index < 17; index++)
      if (coarse_last[channel][index] === 1'b1 && coarse[index] !== 1'b1)
        coarse_fell[channel][index] = $realtime;
    for (int index = 0; index < 17; index++)
      if (coarse_fell[channel][index] > latest)
        latest = coarse_fell[channel][index];
    for (int index = 0; index < 17; index++)
      if (coarse_last[channel][index] !== 1'b1 && coarse[index] === 1'b1) begin
        check(rst_n === 1'b1, $sformatf("sel_c_%s[%0d] rose during reset", name_of(channel), index));
        check((coarse & ~coarse_of(ref_applied[channel])) == '0,
              $sformatf("sel_c_%s[%0d] rose with sel_c %b, code %0d", name_of(channel), index, coarse,
                        ref_applied[channel]));
        check($realtime - latest >= HalfCycle - Tolerance,
              $sformatf("sel_c_%s[%0d] rose %.3f ns after an end-switch enable fell", name_of(channel),
                        index, $realtime - latest));
      end
    coarse_last[channel] = coarse;
    switches_moved(channel);
  endtask

  task automatic tap_moved(input int channel);
    logic [15:0] taps;
    realtime     latest;
    realtime     since_own, since_other;
    taps   = tap_enables(channel);
    latest = Never;
    for (int index = 0; index < 16; index++)
      if (tap_last[channel][index] === 1'b1 && taps[index] !== 1'b1)
        tap_fell[channel][index] = $realtime;
    for (int index = 0; index < 16; index++)
      if (tap_fell[channel][index] > latest)
        latest = tap_fell[channel][index];
    for (int index = 0; index < 16; index++)
      if (tap_last[channel][index] !== 1'b1 && taps[index] === 1'b1) begin
        check(rst_n === 1'b1, $sformatf("sel_f_%s[%0d] rose during reset", name_of(channel), index));
        check((taps & ~tap_of(ref_applied[channel])) == '0,
              $sformatf("sel_f_%s[%0d] rose with sel_f %b, code %0d", name_of(channel), index, taps,
                        ref_applied[channel]));
        check($realtime - latest >= HalfCycle - Tolerance,
              $sformatf("sel_f_%s[%0d] rose %.3f ns after a tap enable fell", name_of(channel), index,
                        $realtime - latest));

        // Own coarse change: the tap closes a cycle after the edge. The other
        // channel's: a full cycle after its new end switches, unless this channel
        // goes Off on this edge.
        since_own   = $realtime - ref_coarse_time[channel];
        since_other = $realtime - ref_coarse_time[1 - channel];
        check(since_own >= Period - Tolerance,
              $sformatf("sel_f_%s[%0d] closed %.3f ns after its own coarse change", name_of(channel),
                        index, since_own));
        if (ref_state[channel] != Off) begin
          check(since_other >= HalfCycle + Period - Tolerance,
                $sformatf("sel_f_%s[%0d] closed %.3f ns after channel %s's new end switches",
                          name_of(channel), index, since_other - HalfCycle, name_of(1 - channel)));
          if (since_other < (quiet_hold + 1) * Period)
            quiet_closings[channel]++;
        end
      end
    tap_last[channel] = taps;
    switches_moved(channel);
  endtask

  // no switch-enable edge while Off, the edge that enters Off excepted
  task automatic switches_moved(input int channel);
    if (rst_n && ref_closed && ref_state[channel] == Off && $realtime > ref_off_time[channel])
      check(1'b0, $sformatf("channel %s's switch enables moved while Off: sel_c %b sel_f %b",
                            name_of(channel), coarse_enables(channel), tap_enables(channel)));
  endtask

  always @(sel_c_a) coarse_moved(0);
  always @(sel_c_b) coarse_moved(1);
  always @(sel_f_a) tap_moved(0);
  always @(sel_f_b) tap_moved(1);

  // READY against the model's output. The model sees the enables of the edge
  // before, so a tap held open there hides its code. The tap bus moves only while
  // the tap is closed, so OUT is judged once the tap has been closed for 12 of the
  // 15 cycles. Holds that take more than that come from the other channel loading
  // faster than the host may, and are only counted.
  task automatic ready_rose(input int channel);
    check(model_code(channel) == ref_applied[channel] || ref_tap_open_before[channel],
          $sformatf("READY%s rose with the model at code %0d, applied %0d", name_of(channel),
                    model_code(channel), ref_applied[channel]));
    if (ref_closed_cycles[channel] >= 12) begin
      ready_checks[channel]++;
      check($abs(model_error(channel)) <= 0.5,
            $sformatf("READY%s rose with OUT %.2f LSB from its level", name_of(channel), model_error(channel)));
    end
  endtask

  always @(posedge readya) ready_rose(0);
  always @(posedge readyb) ready_rose(1);

  // Once READY is high, OUT holds the applied code's level once its tap has been
  // closed for 9 cycles after the code changed (10 cycles without a hold), checked
  // 1 ns ahead of each rising edge.
  always @(negedge clk) begin
    #(HalfCycle - 1.0);
    for (int channel = 0; channel < 2; channel++)
      if (rst_n && ready_of(channel) === 1'b1
          && ref_closed_cycles[channel] >= 9) begin
        check(model_code(channel) == ref_applied[channel] || ref_tap_open[channel],
              $sformatf("model of channel %s at code %0d with READY high, applied %0d", name_of(channel),
                        model_code(channel), ref_applied[channel]));
        check($abs(model_error(channel)) <= 0.5,
              $sformatf("OUT%s %.2f LSB from its level with READY high", name_of(channel),
                        model_error(channel)));
      end
  end

  // host: inputs change 2 ns after the rising edge
  task automatic next_cycle(input int count = 1);
    repeat (count) @(posedge clk);
    #(HostDelay);
  endtask

  task automatic write(input int address, input int value);
    load = 1'b1;
    addr = address;
    code = value;
    next_cycle();
    load = 1'b0;
  endtask

  // the codes of `codes` to one channel, one every `spacing` cycles
  int codes [$];
  int codes_a [$];
  int codes_b [$];

  task automatic convert(input int channel, input int spacing);
    foreach (codes[index]) begin
      write(channel, codes[index]);
      if (spacing > 1)
        next_cycle(spacing - 1);
    end
  endtask

  // Alternate codes to A and B, back to back when spacing is 1.
  task automatic convert_both(input int spacing);
    for (int index = 0; index < codes_a.size() || index < codes_b.size(); index++) begin
      if (index < codes_a.size()) begin
        write(0, codes_a[index]);
        if (spacing > 1)
          next_cycle(spacing - 1);
      end
      if (index < codes_b.size()) begin
        write(1, codes_b[index]);
        if (spacing > 1)
          next_cycle(spacing - 1);
      end
    end
  endtask

  // A trim write must leave every output as it was.
  task automatic trim_write(input int address, input int value);
    logic [16:0] coarse_before [2];
    logic [15:0] taps_before [2];
    logic [3:0]  controls_before [2];
    for (int channel = 0; channel < 2; channel++) begin
      coarse_before[channel]   = coarse_enables(channel);
      taps_before[channel]     = tap_enables(channel);
      controls_before[channel] = controls(channel);
    end
    write(address, value);
    for (int cycle = 0; cycle < quiet_hold + 2; cycle++) begin
      #(HalfCycle);
      for (int channel = 0; channel < 2; channel++)
        check(coarse_enables(channel) === coarse_before[channel] && tap_enables(channel) === taps_before[channel]
              && controls(channel) === controls_before[channel],
              $sformatf("a write of %0d to address %0d moved channel %s's outputs", value, address,
                        name_of(channel)));
      next_cycle();
    end
  endtask

  task automatic set_enable(input int channel, input bit level);
    if (channel)
      enb = level;
    else
      ena = level;
  endtask

  // Asserts RST_N between edges, holds it for three cycles with LOAD and both
  // ENs moving, and releases it between edges.
  task automatic reset_pulse(input string where);
    #1;
    rst_n = 1'b0;
    #(Tolerance);
    for (int channel = 0; channel < 2; channel++) begin
      check(controls(channel) === 4'b0010,
            $sformatf("reset in %s: channel %s's controls %b at once", where, name_of(channel),
                      controls(channel)));
      check(coarse_enables(channel) === '0 && tap_enables(channel) === '0,
            $sformatf("reset in %s: channel %s's enables sel_c %b sel_f %b at once", where,
                      name_of(channel), coarse_enables(channel), tap_enables(channel)));
    end
    load = 1'b1;
    addr = 2'd1;
    code = 8'd171;
    next_cycle();
    ena = ~ena;
    enb = ~enb;
    addr = 2'd0;
    next_cycle();
    load = 1'b0;
    ena  = 1'b0;
    enb  = 1'b0;
    next_cycle();
    rst_n = 1'b1;
    #(HalfCycle - HostDelay - 0.5);
    for (int channel = 0; channel < 2; channel++)
      check(coarse_enables(channel) === '0 && tap_enables(channel) === '0,
            $sformatf("reset in %s: channel %s's enables sel_c %b sel_f %b before the first falling edge",
                      where, name_of(channel), coarse_enables(channel), tap_enables(channel)));
    @(negedge clk);
    #0.5;
    for (int channel = 0; channel < 2; channel++)
      check(coarse_enables(channel) === 17'b11 && tap_enables(channel) === 16'b1,
            $sformatf("reset in %s: channel %s's enables sel_c %b sel_f %b after the first falling edge",
                      where, name_of(channel), coarse_enables(channel), tap_enables(channel)));
    next_cycle();
  endtask

  // watchdog
  initial begin
    #400us;
    $fatal(1, "logic bench did not finish");
  end

  initial begin
    $timeformat(-9, 3, " ns", 12);
    #(HostDelay);

    // first reset, then Off with LOADs storing only and trim writes changing nothing
    reset_pulse("the first reset");
    write(0, 200);
    write(1, 37);
    next_cycle(5);
    trim_write(2, 31);
    trim_write(3, 17);
    write(2, 255);
    write(3, 0);
    next_cycle(5);

    // A wakes alone with its stored code, and converts at 10 MS/s
    ena = 1'b1;
    next_cycle(40);
    codes = '{0, 255, 128, 127, 15, 16, 240, 1, 31, 32, 200, 55};
    convert(0, 10);

    // B wakes while A converts; B's stored code is applied at cycle 19, a coarse change A must hold for
    enb = 1'b1;
    codes = '{255, 0, 136, 120, 255, 16, 15, 99, 100, 250, 3, 64, 63, 128};
    convert(0, 3);
    next_cycle(12);
    check(wakes_done[1] == 1, "channel B did not wake while A converted");

    // both convert: full scale against mid-scale, segment changes, both on one segment
    codes_a = '{255, 0, 255, 0};
    codes_b = '{128, 128, 127, 128};
    convert_both(10);
    codes_a = '{136, 120, 143, 130};
    codes_b = '{135, 121, 140, 129};
    convert_both(10);
    codes_a = '{16, 15, 31, 32, 200};
    codes_b = '{17, 14, 33, 30, 201};
    convert_both(4);

    // back-to-back loads on alternate channels and on one channel
    codes_a = '{255, 0, 255, 0, 15, 16, 15, 16};
    codes_b = '{0, 255, 0, 255, 16, 15, 16, 15};
    convert_both(1);
    codes = '{31, 32, 17, 14, 100, 101, 102, 85, 170};
    convert(0, 1);
    codes = '{31, 32, 17, 14, 100, 101, 102, 85, 170};
    convert(1, 1);
    next_cycle(12);

    // trim writes while both run
    trim_write(2, 9);
    trim_write(3, 30);
    codes_a = '{128};
    codes_b = '{127};
    convert_both(12);

    // A powers down from a high code while B converts, and wakes again with the kept code
    codes = '{255};
    convert(0, 12);
    ena = 1'b0;
    codes = '{0, 255, 64, 192, 128};
    convert(1, 3);
    next_cycle(4);
    check(power_downs_done[0] == 1, "channel A did not power down while B converted");
    ena = 1'b1;
    codes = '{255, 0, 255, 0, 255, 0, 200, 20, 180, 40, 160, 60, 128};
    convert(1, 3);
    next_cycle(12);

    // B powers down while A converts, and wakes with LOADs before and after its apply cycle
    enb = 1'b0;
    codes = '{0, 255, 0, 255, 128};
    convert(0, 3);
    next_cycle(3);
    enb = 1'b1;
    next_cycle(4);
    write(1, 128);
    codes = '{0, 255, 0, 255};
    convert(0, 3);
    write(1, 64);
    codes = '{0, 255};
    convert(0, 3);
    write(1, 255);
    codes = '{0, 255};
    convert(0, 3);
    next_cycle(1);
    write(1, 3);
    next_cycle(20);

    // EN falling during wake-up: before BUF_EN, before CLAMP falls, after the code is applied
    for (int index = 0; index < 3; index++) begin
      enb = 1'b0;
      next_cycle(20);
      enb = 1'b1;
      codes = '{255, 0, 255, 0, 255, 0, 128};
      fork
        begin
          next_cycle(abort_cycles[index]);
          enb = 1'b0;
        end
        convert(0, 4);
      join
      next_cycle(20);
      enb = 1'b1;
      next_cycle(40);

      ena = 1'b0;
      next_cycle(20);
      ena = 1'b1;
      codes = '{255, 0, 255, 0, 255, 0, 128};
      fork
        begin
          next_cycle(abort_cycles[index]);
          ena = 1'b0;
        end
        convert(1, 4);
      join
      next_cycle(20);
      ena = 1'b1;
      next_cycle(40);
    end

    // EN rising during power-down, and on its last edge; wake-up restarts once it is complete
    ena = 1'b0;
    next_cycle(4);
    ena = 1'b1;
    codes = '{0, 255, 0, 255, 0, 255, 0, 255, 128};
    convert(1, 5);
    enb = 1'b0;
    next_cycle(BiasOffCycle);
    enb = 1'b1;
    codes = '{0, 255, 0, 255, 0, 255, 0, 255, 77};
    convert(0, 5);
    next_cycle(10);
    check(power_downs_done[0] >= 3 && power_downs_done[1] >= 3, "aborted wake-ups did not power down");

    // both power down on one edge, and wake on one edge
    ena = 1'b0;
    enb = 1'b0;
    next_cycle(20);
    ena = 1'b1;
    enb = 1'b1;
    next_cycle(40);
    codes_a = '{255, 0};
    codes_b = '{0, 255};
    convert_both(12);

    // reset while On, then both stored codes are zero
    reset_pulse("On");
    ena = 1'b1;
    enb = 1'b1;
    next_cycle(40);
    codes_a = '{77};
    codes_b = '{199};
    convert_both(12);

    // reset during power-down and during wake-up
    ena = 1'b0;
    enb = 1'b0;
    next_cycle(5);
    reset_pulse("power-down");
    write(0, 250);
    write(1, 5);
    ena = 1'b1;
    enb = 1'b1;
    next_cycle(13);
    reset_pulse("wake-up at cycle 12");
    write(0, 250);
    write(1, 5);
    ena = 1'b1;
    enb = 1'b1;
    next_cycle(26);
    reset_pulse("wake-up at cycle 25");

    // reset while Off with codes stored, then a last wake-up and power-down
    write(0, 222);
    write(1, 111);
    next_cycle(3);
    reset_pulse("Off");
    ena = 1'b1;
    enb = 1'b1;
    next_cycle(40);
    ena = 1'b0;
    enb = 1'b0;
    next_cycle(20);

    // the sequences and holds that the run must have met
    for (int channel = 0; channel < 2; channel++) begin
      check(wakes_done[channel] >= 8, $sformatf("channel %s completed %0d wake-ups", name_of(channel),
                                                wakes_done[channel]));
      check(ready_checks[channel] >= 6, $sformatf("READY%s judged against OUT %0d times", name_of(channel),
                                                  ready_checks[channel]));
      check(quiet_closings[channel] >= 20, $sformatf("channel %s's tap closed after %0d holds",
                                                     name_of(channel), quiet_closings[channel]));
    end
    check(trim_writes >= 6, $sformatf("%0d trim writes", trim_writes));

    $display("coverage: wake-ups %0d %0d, power-downs %0d %0d, READY judged %0d %0d, held taps closed %0d %0d, trim writes %0d",
             wakes_done[0], wakes_done[1], power_downs_done[0], power_downs_done[1],
             ready_checks[0], ready_checks[1], quiet_closings[0], quiet_closings[1], trim_writes);
    $display("failures = %0d", failures);
    $display("logic bench finished after %0d checks", checks);
    $finish;
  end

endmodule
