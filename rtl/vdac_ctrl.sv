// vdac_ctrl runs both channels of the DAC from one host port. LOAD with ADDR
// writes the code register of one channel, and each channel sequences its own
// wake-up and power-down on its own EN, decodes its code into end-switch and tap
// enables, and raises its own READY. Both fine strings hang on the one coarse
// string, so every coarse change of either channel opens the taps of both. The
// changing channel closes its tap a cycle later, and the quiet one only once the
// coarse nodes have recovered from the other's end-bus charge.

module vdac_ctrl (
  input  logic        clk, rst_n, ena, enb, load,
  input  logic [1:0]  addr,
  input  logic [7:0]  code,
  output logic [16:0] sel_c_a,  output logic [15:0] sel_f_a,
  output logic        bias_en_a, buf_en_a, clamp_a, readya,
  output logic [16:0] sel_c_b,  output logic [15:0] sel_f_b,
  output logic        bias_en_b, buf_en_b, clamp_b, readyb
);

  // Rising edges, counted from the other channel's coarse change, at which a
  // quiet channel's tap may close again. Three leave the coarse nodes 25 ns
  // after the new end switches close; they need 18 to 22 ns to recover from a
  // full-scale step.
  localparam int unsigned QuietHoldCycles = 3;

  // addresses 2 and 3 are kept for the trim registers
  localparam logic [1:0] CodeAddressA = 2'd0;
  localparam logic [1:0] CodeAddressB = 2'd1;

  logic       load_a, load_b;
  logic [7:0] stored_a, stored_b;
  logic       change_a, change_b;
  logic       hold_a, hold_b;
  logic [QuietHoldCycles-2:0] recent_a, recent_b;

  // address decode and code registers
  assign load_a = load && addr == CodeAddressA;
  assign load_b = load && addr == CodeAddressB;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stored_a <= '0;
      stored_b <= '0;
    end else begin
      if (load_a)
        stored_a <= code;
      if (load_b)
        stored_b <= code;
    end
  end

  // cross-channel tap hold
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      recent_a <= '0;
      recent_b <= '0;
    end else begin
      recent_a <= (recent_a << 1) | (QuietHoldCycles - 1)'(change_a);
      recent_b <= (recent_b << 1) | (QuietHoldCycles - 1)'(change_b);
    end
  end

  assign hold_a = change_b || recent_b != '0;
  assign hold_b = change_a || recent_a != '0;

  // channels
  vdac_ctrl_channel channel_a (
    .clk, .rst_n,
    .en            (ena),
    .load          (load_a),
    .code,
    .stored_code   (stored_a),
    .hold          (hold_a),
    .coarse_change (change_a),
    .sel_c         (sel_c_a),
    .sel_f         (sel_f_a),
    .bias_en       (bias_en_a),
    .buf_en        (buf_en_a),
    .clamp         (clamp_a),
    .ready         (readya)
  );

  vdac_ctrl_channel channel_b (
    .clk, .rst_n,
    .en            (enb),
    .load          (load_b),
    .code,
    .stored_code   (stored_b),
    .hold          (hold_b),
    .coarse_change (change_b),
    .sel_c         (sel_c_b),
    .sel_f         (sel_f_b),
    .bias_en       (bias_en_b),
    .buf_en        (buf_en_b),
    .clamp         (clamp_b),
    .ready         (readyb)
  );

endmodule

// One channel: sequencer, decoder and the rising- and falling-edge enables. The
// enables are registered on the rising edge and ANDed with a falling-edge copy,
// so a switch opens on the edge that takes a code and closes half a cycle later.
// The tap stays open from a change of coarse selection, its own or one flagged
// by hold, to the first rising edge without one. READY rises once the applied
// code has had 15 cycles to settle.

module vdac_ctrl_channel (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic        load,
  input  logic [7:0]  code,
  input  logic [7:0]  stored_code,
  input  logic        hold,
  output logic        coarse_change,
  output logic [16:0] sel_c,
  output logic [15:0] sel_f,
  output logic        bias_en,
  output logic        buf_en,
  output logic        clamp,
  output logic        ready
);

  // sequence points, in cycles from the edge that sees EN change
  localparam int unsigned BufferOnCycle  = 8;
  localparam int unsigned ClampOffCycle  = 18;
  localparam int unsigned ApplyCycle     = 19;
  localparam int unsigned ReadyCycle     = 34;
  localparam int unsigned ClampOnCycle   = 8;
  localparam int unsigned BufferOffCycle = 11;
  localparam int unsigned BiasOffCycle   = 12;

  typedef enum logic [1:0] {
    Off,
    Wake,
    On,
    PowerDown
  } state_t;

  state_t      state;
  logic [5:0]  count;
  logic [5:0]  count_next;
  logic        active_next;

  logic        apply;
  logic [7:0]  apply_code;
  logic [16:0] coarse_rise, coarse_fall;
  logic [15:0] tap_rise, tap_fall, tap_target;
  logic        tap_open;
  logic [16:0] coarse_decoded;
  logic [15:0] tap_decoded;
  logic [3:0]  segment;
  logic [3:0]  tap;
  logic        tap_pending, applied, reset_copy;
  logic        rise_enable, fall_enable;
  logic        clk_n, clk_rise, clk_fall;

  // sequencer
  assign count_next = count + 6'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= Off;
      count   <= '0;
      bias_en <= 1'b0;
      buf_en  <= 1'b0;
      clamp   <= 1'b1;
      ready   <= 1'b0;
    end else begin
      case (state)
        Off: begin
          count <= '0;
          if (en) begin
            state   <= Wake;
            bias_en <= 1'b1;
          end
        end

        Wake: begin
          if (!en) begin
            state <= PowerDown;
            count <= '0;
          end else begin
            count <= count_next;
            if (count_next == BufferOnCycle)
              buf_en <= 1'b1;
            if (count_next == ClampOffCycle)
              clamp <= 1'b0;

            // A LOAD from the apply cycle on restarts the settling count, so
            // READY always trails the last applied code by 15 cycles.
            if (count_next >= ApplyCycle && load)
              count <= 6'(ApplyCycle);
            else if (count_next == ReadyCycle) begin
              state <= On;
              ready <= 1'b1;
            end
          end
        end

        On: begin
          if (!en) begin
            state <= PowerDown;
            count <= '0;
            ready <= 1'b0;
          end
        end

        PowerDown: begin
          count <= count_next;
          if (count_next == ClampOnCycle)
            clamp <= 1'b1;
          if (count_next == BufferOffCycle)
            buf_en <= 1'b0;
          if (count_next == BiasOffCycle) begin
            bias_en <= 1'b0;
            state   <= Off;
            count   <= '0;
          end
        end

        default: state <= Off;
      endcase
    end
  end

  // Off after this edge: the other channel's changes then leave the tap alone,
  // so an idle channel's enables never move.
  assign active_next = !((state == Off && !en)
                         || (state == PowerDown && count_next == BiasOffCycle));

  // code to apply on this edge
  always_comb begin
    apply      = 1'b0;
    apply_code = '0;
    case (state)
      // Off holds code zero, which power-down applied, and never applies
      // it again: a tap reopened every cycle would draw current from VDDA.
      Off: begin
        apply = 1'b0;
      end

      Wake: begin
        if (!en)
          apply = 1'b1;
        else if (count_next >= ApplyCycle && load) begin
          apply      = 1'b1;
          apply_code = code;
        end else if (count_next == ApplyCycle) begin
          apply      = 1'b1;
          apply_code = stored_code;
        end
      end

      On: begin
        if (!en)
          apply = 1'b1;
        else if (load) begin
          apply      = 1'b1;
          apply_code = code;
        end
      end

      default: apply = 1'b0;
    endcase
  end

  // decoder with odd-segment tap inversion
  assign segment = apply_code[7:4];
  assign tap     = apply_code[4] ? ~apply_code[3:0] : apply_code[3:0];

  always_comb begin
    coarse_decoded = '0;
    coarse_decoded[segment]        = 1'b1;
    coarse_decoded[segment + 5'd1] = 1'b1;
    tap_decoded      = '0;
    tap_decoded[tap] = 1'b1;
  end

  assign coarse_change = apply && coarse_decoded != coarse_rise;
  assign tap_open      = coarse_change || (hold && active_next);

  // clock gates
  // The 82 enable flops of a channel change only on an applied code and on the
  // cycle after a tap opens, yet their clock pins took most of the controller's
  // power, so each edge's group runs on a gated clock. The falling-edge group is
  // enabled on the cycle after an applied code, and on its first edge after a
  // reset, which must load the copies that reset cleared.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tap_pending <= 1'b0;
      applied     <= 1'b0;
    end else begin
      tap_pending <= tap_open;
      applied     <= apply;
    end
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_copy <= 1'b1;
    else
      reset_copy <= 1'b0;
  end

  assign rise_enable = apply || tap_open || tap_pending;
  assign fall_enable = applied || reset_copy;
  assign clk_n       = ~clk;

  vdac_clock_gate rise_gate (.clk, .enable(rise_enable), .gated(clk_rise));
  vdac_clock_gate fall_gate (.clk(clk_n), .enable(fall_enable), .gated(clk_fall));

  // rising-edge enables
  // An open tap keeps its next index in tap_target, which the falling-edge copy
  // takes at once and the rising-edge enables at the first edge without tap_open.
  always_ff @(posedge clk_rise or negedge rst_n) begin
    if (!rst_n) begin
      coarse_rise <= 17'b11;
      tap_rise    <= 16'b1;
      tap_target  <= 16'b1;
    end else if (apply) begin
      coarse_rise <= coarse_decoded;
      tap_rise    <= tap_open ? '0 : tap_decoded;
      tap_target  <= tap_decoded;
    end else begin
      tap_rise <= tap_open ? '0 : tap_target;
    end
  end

  // Reset clears the falling-edge copy rather than loading code zero, so every
  // switch opens at once and none can close until the first falling edge after
  // RST_N is released.
  always_ff @(posedge clk_fall or negedge rst_n) begin
    if (!rst_n) begin
      coarse_fall <= '0;
      tap_fall    <= '0;
    end else begin
      coarse_fall <= coarse_rise;
      tap_fall    <= tap_target;
    end
  end

  // Two gate levels whose inputs never change on the same edge, so no glitch
  // reaches a switch.
  assign sel_c = coarse_rise & coarse_fall;
  assign sel_f = tap_rise & tap_fall;

endmodule

// Latch-based clock gate: the kit's integrated cell in synthesis, its function
// in simulation. The enable is taken while clk is low and held while it is high.

module vdac_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 cell (.GCLK(gated), .CLK(clk), .GATE(enable));
`else
  logic latched;

  always_latch begin
    if (!clk)
      latched = enable;
  end

  assign gated = clk & latched;
`endif

endmodule
