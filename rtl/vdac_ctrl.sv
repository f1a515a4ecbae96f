// vdac_ctrl stores the code, decodes it into the ladder's end-switch and tap
// enables, and sequences the analog part through wake-up and power-down. The
// enables are registered on the rising edge and ANDed with a falling-edge copy,
// so a switch opens on the edge that takes a code and closes half a cycle
// later. A change of segment opens the tap for a whole cycle, even when its
// index stays, so the tap closes half a cycle after the new end switches and
// their kick on the end buses has died down before the buffer sees the string.
// READY rises once the applied code has had 15 cycles to settle.

module vdac_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic        load,
  input  logic [7:0]  code,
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
  localparam int unsigned BufferOffCycle = 9;
  localparam int unsigned BiasOffCycle   = 10;

  typedef enum logic [1:0] {
    Off,
    Wake,
    On,
    PowerDown
  } state_t;

  state_t      state;
  logic [5:0]  count;
  logic [5:0]  count_next;
  logic [7:0]  stored_code;

  logic        apply;
  logic [7:0]  apply_code;
  logic [16:0] coarse_rise, coarse_fall;
  logic [15:0] tap_rise, tap_fall, tap_target;
  logic        segment_change;
  logic [16:0] coarse_decoded;
  logic [15:0] tap_decoded;
  logic [3:0]  segment;
  logic [3:0]  tap;

  // code register
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      stored_code <= '0;
    else if (load)
      stored_code <= code;
  end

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

  assign segment_change = apply && coarse_decoded != coarse_rise;

  // rising-edge enables
  // A segment-changing edge clears the tap enables and keeps the new tap in
  // tap_target. The next rising edge takes it, back-to-back loads aside, half a
  // cycle after the falling-edge copy has taken it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      coarse_rise <= 17'b11;
      tap_rise    <= 16'b1;
      tap_target  <= 16'b1;
    end else if (apply) begin
      coarse_rise <= coarse_decoded;
      tap_rise    <= segment_change ? '0 : tap_decoded;
      tap_target  <= tap_decoded;
    end else begin
      tap_rise <= tap_target;
    end
  end

  // Reset clears the falling-edge copy rather than loading code zero, so every
  // switch opens at once and none can close until the first falling edge after
  // RST_N is released.
  always_ff @(negedge clk or negedge rst_n) begin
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
