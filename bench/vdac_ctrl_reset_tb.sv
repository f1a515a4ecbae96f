// Reset test of vdac_ctrl: unknown outputs from the first reset on
`timescale 1ns / 1ps

module vdac_ctrl_reset_tb;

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

  vdac_ctrl dut (
    .clk, .rst_n, .en, .load, .code,
    .sel_c, .sel_f, .bias_en, .buf_en, .clamp, .ready
  );

  always #5 clk = ~clk;

  // sampling
  bit started = 1'b0;
  int samples = 0;
  int unknowns = 0;

  task automatic sample(input string where);
    samples++;
    if ((^{sel_c, sel_f, bias_en, buf_en, clamp, ready}) === 1'bx) begin
      unknowns++;
      $display("unknown output at %t (%s): sel_c %b sel_f %b bias_en %b buf_en %b clamp %b ready %b",
               $realtime, where, sel_c, sel_f, bias_en, buf_en, clamp, ready);
    end
  endtask

  always @(negedge rst_n) begin
    started = 1'b1;
    #0.001;
    sample("reset asserted");
  end

  always @(clk) begin
    #0.001;
    if (started)
      sample(clk ? "rising edge" : "falling edge");
  end

  // host: inputs change 2 ns after the rising edge
  task automatic next_cycle(input int count = 1);
    repeat (count) @(posedge clk);
    #2;
  endtask

  task automatic load_code(input int value);
    load = 1'b1;
    code = value;
    next_cycle();
    load = 1'b0;
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 12);

    // reset between edges, released between edges
    #3;
    rst_n = 1'b0;
    next_cycle(3);
    rst_n = 1'b1;
    next_cycle(4);

    // Off, wake-up with LOADs before and after cycle 19, updates, power-down
    load_code(200);
    en = 1'b1;
    next_cycle(10);
    load_code(37);
    next_cycle(15);
    load_code(255);
    next_cycle(30);
    load_code(0);
    load_code(255);
    load_code(16);
    next_cycle(10);
    en = 1'b0;
    next_cycle(20);

    // EN back during power-down, reset in the middle of wake-up
    en = 1'b1;
    next_cycle(3);
    en = 1'b0;
    next_cycle(2);
    en = 1'b1;
    next_cycle(40);
    #1;
    rst_n = 1'b0;
    next_cycle(2);
    rst_n = 1'b1;
    next_cycle(60);
    load_code(128);
    next_cycle(20);
    en = 1'b0;
    next_cycle(30);

    $display("reset_unknowns = %0d", unknowns);
    $display("reset test finished after %0d samples", samples);
    $finish;
  end

endmodule
