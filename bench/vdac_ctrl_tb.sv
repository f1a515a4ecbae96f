// Self-checking testbench of vdac_ctrl driving the real-number model
`timescale 1ns / 1ps

module vdac_ctrl_tb;

  localparam real Period    = 10.0;
  localparam real HalfCycle = Period / 2;
  localparam real HostDelay = 2.0;
  localparam real Tolerance = 0.001;

  typedef enum {Off, Wake, On, PowerDown} state_t;

  logic        clk   = 1'b0;
  logic        rst_n = 1'b1;
  logic        en    = 1'b0;
  logic        load  = 1'b0;
  logic [7:0]  code  = '0;
  logic [16:0] sel_c;
  logic [15:0] sel_f;
  logic        bias_en;
  logic        buf_en;
  logic        clamp;
  logic        ready;
  real         out;

  vdac_ctrl dut (
    .clk, .rst_n, .en, .load, .code,
    .sel_c, .sel_f, .bias_en, .buf_en, .clamp, .ready
  );

  vdac_model model (
    .sel_c, .sel_f, .bias_en, .buf_en, .clamp, .out
  );

  // 100 MHz, rising edges at 5 ns + k x 10 ns
  always #(HalfCycle) clk = ~clk;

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

  function automatic int selected_code(input logic [16:0] coarse, input logic [15:0] taps);
    for (int value = 0; value < 256; value++)
      if (coarse === coarse_of(value) && taps === tap_of(value))
        return value;
    return -1;
  endfunction

  function automatic bit same_segment(input int first, input int second);
    return first / 16 == second / 16;
  endfunction

  // Reference sequencer, from the wake-up and power-down tables. It gives the
  // code whose switches should be selected, which the switch monitors need.
  state_t  ref_state   = Off;
  int      ref_cycle   = 0;
  int      ref_ready   = 0;
  int      ref_stored  = 0;
  int      ref_applied = 0;
  int      ref_before  = 0;
  bit      ref_segment_change = 1'b0;
  bit      ref_closed  = 1'b0;
  realtime ref_change_time = 0;

  always @(posedge clk or negedge rst_n) begin
    int next;
    if (!rst_n) begin
      ref_state   = Off;
      ref_stored  = 0;
      ref_applied = 0;
      ref_before  = 0;
      ref_closed  = 1'b0;
      ref_segment_change = 1'b0;
    end else begin
      next = ref_applied;
      case (ref_state)
        Off:
          if (en) begin
            ref_state = Wake;
            ref_cycle = 0;
          end
        Wake:
          if (!en) begin
            ref_state = PowerDown;
            ref_cycle = 0;
            next      = 0;
          end else begin
            ref_cycle++;
            if (ref_cycle >= 19 && load) begin
              next      = code;
              ref_ready = ref_cycle + 15;
            end else if (ref_cycle == 19) begin
              next      = ref_stored;
              ref_ready = 34;
            end else if (ref_cycle > 19 && ref_cycle == ref_ready)
              ref_state = On;
          end
        On:
          if (!en) begin
            ref_state = PowerDown;
            ref_cycle = 0;
            next      = 0;
          end else if (load)
            next = code;
        PowerDown: begin
          ref_cycle++;
          if (ref_cycle == 10)
            ref_state = Off;
        end
      endcase
      if (load)
        ref_stored = code;
      ref_segment_change = !same_segment(next, ref_applied);
      if (next != ref_applied)
        ref_change_time = $realtime;
      ref_before  = ref_applied;
      ref_applied = next;
    end
  end

  // The applied code's end switches, with its tap closed or, for the cycle
  // after a segment change, still open.
  function automatic bit selects(input int value);
    return sel_c === coarse_of(value)
        && (sel_f === tap_of(value) || (ref_segment_change && sel_f === '0));
  endfunction

  // Code zero closes on the first falling edge after reset. The flag is set
  // half a nanosecond later so that the Off monitor does not take that
  // closing for an edge while Off.
  always @(negedge clk) begin
    #0.5;
    if (rst_n)
      ref_closed = 1'b1;
  end

  function automatic logic [16:0] expected_coarse();
    if (!rst_n || !ref_closed)
      return '0;
    if (clk)
      return coarse_of(ref_before) & coarse_of(ref_applied);
    return coarse_of(ref_applied);
  endfunction

  function automatic logic [15:0] expected_taps();
    if (!rst_n || !ref_closed)
      return '0;
    if (ref_segment_change)
      return '0;
    if (clk)
      return tap_of(ref_before) & tap_of(ref_applied);
    return tap_of(ref_applied);
  endfunction

  // switch enables on every edge
  always @(clk) begin
    #1;
    check((^{sel_c, sel_f, bias_en, buf_en, clamp, ready}) !== 1'bx,
          $sformatf("outputs unknown: sel_c %b sel_f %b", sel_c, sel_f));
    // From a rising edge to the falling edge after it, a step to the next
    // segment leaves the end switch on their shared node closed alone.
    check($countones(sel_c) == 0 || ($countones(sel_c) == 2 && (sel_c & (sel_c >> 1)) != 0)
          || (clk && $countones(sel_c) == 1),
          $sformatf("sel_c %b is neither empty nor two adjacent enables", sel_c));
    check($countones(sel_f) <= 1, $sformatf("sel_f %b has more than one tap enable", sel_f));
    check(sel_c === expected_coarse() && sel_f === expected_taps(),
          $sformatf("enables sel_c %b sel_f %b, expected %b %b for code %0d",
                    sel_c, sel_f, expected_coarse(), expected_taps(), ref_applied));
    if (!rst_n)
      check(clamp === 1'b1 && buf_en === 1'b0 && bias_en === 1'b0 && ready === 1'b0,
            "controls out of their reset state during reset");
  end

  // break-before-make, and no closing during reset
  realtime coarse_fell[17];
  realtime tap_fell[16];
  logic [16:0] coarse_last = '0;
  logic [15:0] tap_last    = '0;

  initial begin
    foreach (coarse_fell[index]) coarse_fell[index] = -1.0e9;
    foreach (tap_fell[index]) tap_fell[index] = -1.0e9;
  end

  always @(sel_c) begin
    realtime latest;
    latest = -1.0e9;
    for (int index = 0; index < 17; index++)
      if (coarse_last[index] === 1'b1 && sel_c[index] !== 1'b1)
        coarse_fell[index] = $realtime;
    foreach (coarse_fell[index])
      if (coarse_fell[index] > latest)
        latest = coarse_fell[index];
    for (int index = 0; index < 17; index++)
      if (coarse_last[index] !== 1'b1 && sel_c[index] === 1'b1) begin
        check(rst_n === 1'b1, $sformatf("sel_c[%0d] rose during reset", index));
        check((sel_c & ~coarse_of(ref_applied)) == '0,
              $sformatf("sel_c[%0d] rose with sel_c %b, code %0d", index, sel_c, ref_applied));
        check($realtime - latest >= HalfCycle - Tolerance,
              $sformatf("sel_c[%0d] rose %.3f ns after an end-switch enable fell", index, $realtime - latest));
      end
    coarse_last = sel_c;
  end

  always @(sel_f) begin
    realtime latest;
    latest = -1.0e9;
    for (int index = 0; index < 16; index++)
      if (tap_last[index] === 1'b1 && sel_f[index] !== 1'b1)
        tap_fell[index] = $realtime;
    foreach (tap_fell[index])
      if (tap_fell[index] > latest)
        latest = tap_fell[index];
    for (int index = 0; index < 16; index++)
      if (tap_last[index] !== 1'b1 && sel_f[index] === 1'b1) begin
        check(rst_n === 1'b1, $sformatf("sel_f[%0d] rose during reset", index));
        check((sel_f & ~tap_of(ref_applied)) == '0,
              $sformatf("sel_f[%0d] rose with sel_f %b, code %0d", index, sel_f, ref_applied));
        check($realtime - latest >= HalfCycle - Tolerance,
              $sformatf("sel_f[%0d] rose %.3f ns after a tap enable fell", index, $realtime - latest));
      end
    tap_last = sel_f;
  end

  // tap open from a segment-changing edge to the rising edge after it
  always @(sel_f)
    if (ref_segment_change && sel_f != '0)
      check(1'b0, $sformatf("sel_f %b closed before the rising edge after a segment change", sel_f));

  always @(clk) begin
    #1;
    if (ref_segment_change)
      check(sel_f === '0, $sformatf("sel_f %b after a segment-changing edge", sel_f));
    #(HalfCycle - 2.2);
    if (ref_segment_change)
      check(sel_f === '0, $sformatf("sel_f %b just ahead of an edge after a segment change", sel_f));
  end

  // no switch-enable edge while Off
  always @(sel_c or sel_f)
    if (rst_n && ref_closed && ref_state == Off)
      check(1'b0, $sformatf("switch enables moved while Off: sel_c %b sel_f %b", sel_c, sel_f));

  // READY against the model's output
  always @(posedge ready) begin
    check(model.code == ref_applied,
          $sformatf("READY rose with the model at code %0d, applied %0d", model.code, ref_applied));
    check($abs(out - model.target) <= 0.5 * model.lsb,
          $sformatf("READY rose with OUT %.2f LSB from its level", (out - model.target) / model.lsb));
  end

  // Once READY is high, OUT holds the applied code's level from 10 cycles
  // after the code changed, checked 1 ns ahead of each rising edge.
  always @(negedge clk) begin
    #(HalfCycle - 1.0);
    if (rst_n && ready === 1'b1 && $realtime - ref_change_time >= 10 * Period - 1.0 - Tolerance) begin
      check(model.code == ref_applied,
            $sformatf("model at code %0d with READY high, applied %0d", model.code, ref_applied));
      check($abs(out - model.target) <= 0.5 * model.lsb,
            $sformatf("OUT %.2f LSB from its level with READY high", (out - model.target) / model.lsb));
    end
  end

  // host: inputs change 2 ns after the rising edge
  int stored = 0;
  int wake_loads[64];
  int codes[$];

  task automatic next_cycle(input int count = 1);
    repeat (count) @(posedge clk);
    #(HostDelay);
  endtask

  task automatic clear_wake_loads();
    foreach (wake_loads[cycle]) wake_loads[cycle] = -1;
  endtask

  task automatic drive_load(input int value);
    load = value >= 0;
    if (value >= 0)
      code = value;
  endtask

  // Raises EN and follows wake-up edge by edge, cycle 0 being the next edge.
  // wake_loads[k] is the code of a LOAD seen on edge k. With stop_at set, EN
  // falls so that edge stop_at sees it low, and the task returns before it.
  task automatic wake_up(input int stop_at = -1);
    int applied  = 0;
    int ready_at = 34;
    en = 1'b1;
    drive_load(wake_loads[0]);
    for (int cycle = 0; cycle <= ready_at + 2; cycle++) begin
      next_cycle();
      if (cycle >= 19 && load) begin
        applied  = code;
        ready_at = cycle + 15;
      end else if (cycle == 19)
        applied = stored;
      if (load)
        stored = code;

      check(bias_en === 1'b1, $sformatf("wake-up cycle %0d: BIAS_EN low", cycle));
      check(buf_en === (cycle >= 8), $sformatf("wake-up cycle %0d: BUF_EN %b", cycle, buf_en));
      check(clamp === (cycle < 18), $sformatf("wake-up cycle %0d: CLAMP %b", cycle, clamp));
      check(ready === (cycle >= ready_at), $sformatf("wake-up cycle %0d: READY %b", cycle, ready));

      if (cycle + 1 == stop_at) begin
        load = 1'b0;
        en   = 1'b0;
        return;
      end
      drive_load(cycle + 1 < 64 ? wake_loads[cycle + 1] : -1);

      #(HalfCycle);
      check(selects(applied),
            $sformatf("wake-up cycle %0d: switches select code %0d, expected %0d",
                      cycle, selected_code(sel_c, sel_f), applied));
    end
    load = 1'b0;
    next_cycle();
  endtask

  // Lowers EN, unless a caller already has, and follows power-down from the
  // edge m that sees it low. With rise_at set, EN rises again for edge m + rise_at.
  task automatic power_down(input int rise_at = -1);
    logic clamp_before  = clamp;
    logic buffer_before = buf_en;
    en = 1'b0;
    for (int cycle = 0; cycle <= 10; cycle++) begin
      next_cycle();
      check(ready === 1'b0, $sformatf("power-down cycle %0d: READY high", cycle));
      check(clamp === (clamp_before || cycle >= 8), $sformatf("power-down cycle %0d: CLAMP %b", cycle, clamp));
      check(buf_en === (buffer_before && cycle < 9), $sformatf("power-down cycle %0d: BUF_EN %b", cycle, buf_en));
      check(bias_en === (cycle < 10), $sformatf("power-down cycle %0d: BIAS_EN %b", cycle, bias_en));
      if (cycle + 1 == rise_at)
        en = 1'b1;
      if (cycle < 10) begin
        #(HalfCycle);
        check(selects(0),
              $sformatf("power-down cycle %0d: switches select code %0d", cycle, selected_code(sel_c, sel_f)));
      end
    end
  endtask

  // LOADs of `codes` while READY is high, one every `spacing` cycles
  task automatic load_codes(input int spacing);
    foreach (codes[index]) begin
      if (index == 0 || spacing > 1)
        drive_load(codes[index]);
      next_cycle();
      stored = codes[index];
      if (spacing == 1 && index + 1 < codes.size())
        drive_load(codes[index + 1]);
      else
        load = 1'b0;

      #(HalfCycle);
      check(selects(codes[index]),
            $sformatf("LOAD of %0d: switches select code %0d", codes[index], selected_code(sel_c, sel_f)));
      check(ready === 1'b1, $sformatf("LOAD of %0d: READY low", codes[index]));
      if (spacing > 1)
        next_cycle(spacing - 1);
    end
    if (spacing == 1)
      next_cycle();
  endtask

  // Off with the clock running, LOADs only storing their codes
  task automatic stay_off(input int cycles, input int value);
    drive_load(value);
    next_cycle();
    if (value >= 0)
      stored = value;
    load = 1'b0;
    for (int cycle = 0; cycle < cycles; cycle++) begin
      next_cycle();
      check(bias_en === 1'b0 && buf_en === 1'b0 && clamp === 1'b1 && ready === 1'b0,
            "controls moved while Off");
      check(selected_code(sel_c, sel_f) == 0, "switches left code zero while Off");
    end
  endtask

  // Asserts RST_N between edges, holds it for three cycles with LOAD and EN
  // moving, and releases it between edges.
  task automatic reset_pulse(input string where);
    #1;
    rst_n = 1'b0;
    #(Tolerance);
    check(clamp === 1'b1 && buf_en === 1'b0 && bias_en === 1'b0 && ready === 1'b0,
          $sformatf("reset in %s: controls not in their reset state at once", where));
    check(sel_c === '0 && sel_f === '0,
          $sformatf("reset in %s: enables sel_c %b sel_f %b at once", where, sel_c, sel_f));
    load = 1'b1;
    code = 8'd171;
    next_cycle();
    en = ~en;
    next_cycle();
    load = 1'b0;
    en   = 1'b0;
    next_cycle();
    rst_n  = 1'b1;
    stored = 0;
    #(HalfCycle - HostDelay - 0.5);
    check(sel_c === '0 && sel_f === '0,
          $sformatf("reset in %s: enables sel_c %b sel_f %b before the first falling edge", where, sel_c, sel_f));
    @(negedge clk);
    #0.5;
    check(sel_c === 17'b11 && sel_f === 16'b1,
          $sformatf("reset in %s: enables sel_c %b sel_f %b after the first falling edge", where, sel_c, sel_f));
    next_cycle();
  endtask

  // watchdog
  initial begin
    #200us;
    $fatal(1, "logic bench did not finish");
  end

  initial begin
    $timeformat(-9, 3, " ns", 12);
    clear_wake_loads();
    #(HostDelay);

    // first reset, then Off with LOADs storing only
    reset_pulse("the first reset");
    stay_off(20, 200);
    stay_off(5, 37);

    // plain wake-up with the stored code
    wake_up();

    // 10 MS/s, full-scale and segment-boundary steps
    codes = '{0, 255, 128, 127, 15, 16, 240, 1, 31, 32, 200, 55};
    load_codes(10);

    // back-to-back loads: full scale, taps kept across segment changes, taps moving inside a segment
    codes = '{255, 0, 255, 0, 15, 16, 15, 16, 31, 32, 17, 14, 100, 101, 102, 85, 170};
    load_codes(1);
    codes = '{255};
    load_codes(12);

    // power-down from the top code, then wake-up with the kept code
    power_down();
    stay_off(10, -1);
    wake_up();
    power_down();

    // wake-up with LOADs at cycles 5 (stored only), 19, 25 and 33
    wake_loads[5]  = 128;
    wake_loads[19] = 64;
    wake_loads[25] = 255;
    wake_loads[33] = 3;
    wake_up();
    clear_wake_loads();
    power_down();

    // a LOAD of 255 at cycle 25 over a stored 128
    stay_off(3, 128);
    wake_loads[25] = 255;
    wake_up();
    clear_wake_loads();
    power_down();

    // EN falling during wake-up, before BUF_EN, before CLAMP falls and after the code is applied
    wake_up(3);
    power_down();
    wake_up(12);
    power_down();
    wake_up(25);
    power_down();

    // EN rising during power-down, and on its last edge; wake-up restarts once it is complete
    wake_up();
    power_down(4);
    wake_up();
    power_down(10);
    wake_up();
    codes = '{240};
    load_codes(12);

    // reset while On, then the stored code is zero
    reset_pulse("On");
    wake_up();
    codes = '{77};
    load_codes(12);

    // reset during power-down
    en = 1'b0;
    next_cycle(5);
    reset_pulse("power-down");
    stay_off(5, -1);

    // reset during wake-up, before and after the stored code is applied
    stay_off(2, 250);
    wake_up(13);
    en = 1'b1;
    reset_pulse("wake-up at cycle 12");
    wake_up();
    codes = '{199};
    load_codes(12);
    power_down();
    stay_off(2, 19);
    wake_up(26);
    en = 1'b1;
    reset_pulse("wake-up at cycle 25");
    wake_up();
    power_down();

    // reset while Off, with a code stored
    stay_off(5, 222);
    reset_pulse("Off");
    stay_off(5, -1);
    wake_up();
    power_down();
    stay_off(5, -1);

    $display("failures = %0d", failures);
    $display("logic bench finished after %0d checks", checks);
    $finish;
  end

endmodule
