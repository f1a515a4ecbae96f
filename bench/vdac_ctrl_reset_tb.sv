// Reset test of vdac_ctrl: unknown outputs from the first reset on
`timescale 1ns / 1ps

module vdac_ctrl_reset_tb;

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

  vdac_ctrl dut (
    .clk, .rst_n, .ena, .enb, .load, .addr, .code,
    .sel_c_a, .sel_f_a, .bias_en_a, .buf_en_a, .clamp_a, .readya,
    .sel_c_b, .sel_f_b, .bias_en_b, .buf_en_b, .clamp_b, .readyb
  );

  always #5 clk = ~clk;

  // sampling
  bit started = 1'b0;
  int samples = 0;
  int unknowns = 0;

  task automatic sample(input string where);
    samples++;
    if ((^{sel_c_a, sel_f_a, bias_en_a, buf_en_a, clamp_a, readya}) === 1'bx) begin
      unknowns++;
      $display("unknown output at %t (%s): sel_c_a %b sel_f_a %b bias_en_a %b buf_en_a %b clamp_a %b readya %b",
               $realtime, where, sel_c_a, sel_f_a, bias_en_a, buf_en_a, clamp_a, readya);
    end
    if ((^{sel_c_b, sel_f_b, bias_en_b, buf_en_b, clamp_b, readyb}) === 1'bx) begin
      unknowns++;
      $display("unknown output at %t (%s): sel_c_b %b sel_f_b %b bias_en_b %b buf_en_b %b clamp_b %b readyb %b",
               $realtime, where, sel_c_b, sel_f_b, bias_en_b, buf_en_b, clamp_b, readyb);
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

  task automatic load_code(input int address, input int value);
    load = 1'b1;
    addr = address;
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

    // Off with trim writes, A wakes with LOADs before and after cycle 19, B wakes while A converts
    load_code(2, 21);
    load_code(3, 9);
    load_code(0, 200);
    ena = 1'b1;
    next_cycle(10);
    load_code(0, 37);
    load_code(1, 90);
    next_cycle(15);
    load_code(0, 255);
    enb = 1'b1;
    next_cycle(30);
    load_code(0, 0);
    load_code(1, 255);
    load_code(0, 255);
    load_code(1, 16);
    load_code(0, 16);
    next_cycle(10);
    ena = 1'b0;
    next_cycle(20);

    // EN back during power-down, reset in the middle of both wake-ups
    ena = 1'b1;
    enb = 1'b0;
    next_cycle(3);
    ena = 1'b0;
    enb = 1'b1;
    next_cycle(2);
    ena = 1'b1;
    next_cycle(40);
    #1;
    rst_n = 1'b0;
    next_cycle(2);
    rst_n = 1'b1;
    next_cycle(60);
    load_code(0, 128);
    load_code(1, 127);
    next_cycle(20);
    ena = 1'b0;
    enb = 1'b0;
    next_cycle(30);

    $display("reset_unknowns = %0d", unknowns);
    $display("reset test finished after %0d samples", samples);
    $finish;
  end

endmodule
