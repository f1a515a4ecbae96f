// Controller and real-number model playing a host schedule, the outputs written to a text file
`timescale 1ns / 1ps

module vdac_model_tb;

  localparam real PeriodNs = 10.0;
  // rising CLK edge at mid-swing, as in the SPICE host stimulus
  localparam real ClockDelayNs = 5.05;

  logic        clk, rst_n, ena, enb, load;
  logic [1:0]  addr;
  logic [7:0]  code;
  logic [16:0] sel_c_a, sel_c_b;
  logic [15:0] sel_f_a, sel_f_b;
  logic        bias_en_a, buf_en_a, clamp_a, readya;
  logic        bias_en_b, buf_en_b, clamp_b, readyb;
  real         outa, outb;

  vdac_ctrl ctrl (
    .clk, .rst_n, .ena, .enb, .load, .addr, .code,
    .sel_c_a, .sel_f_a, .bias_en_a, .buf_en_a, .clamp_a, .readya,
    .sel_c_b, .sel_f_b, .bias_en_b, .buf_en_b, .clamp_b, .readyb
  );

  vdac_model model (
    .sel_c_a, .sel_f_a, .bias_en_a, .buf_en_a, .clamp_a,
    .sel_c_b, .sel_f_b, .bias_en_b, .buf_en_b, .clamp_b,
    .outa, .outb
  );

  // clock
  initial begin
    clk = 1'b0;
    #(ClockDelayNs);
    forever begin
      clk = 1'b1;
      #(PeriodNs / 2);
      clk = 1'b0;
      #(PeriodNs / 2);
    end
  end

  // Host schedule, one line per change with the inputs set at the cycle's start:
  // "cycle rst_n ena enb load addr code".
  initial begin : host_inputs
    string  path, line;
    integer host, fields, lines, cycle, rst_level, ena_level, enb_level, load_level, addr_value, code_value;

    if (!$value$plusargs("host=%s", path))
      $fatal(1, "vdac_model_tb: no +host=FILE");
    host = $fopen(path, "r");
    if (host == 0)
      $fatal(1, "vdac_model_tb: cannot open %s", path);

    rst_n = 1'b0;
    ena   = 1'b0;
    enb   = 1'b0;
    load  = 1'b0;
    addr  = '0;
    code  = '0;
    lines = 0;
    while ($fgets(line, host) != 0) begin
      if (line.len() < 2)
        continue;
      fields = $sscanf(line, "%d %d %d %d %d %d %d", cycle, rst_level, ena_level, enb_level,
                       load_level, addr_value, code_value);
      if (fields != 7)
        $fatal(1, "vdac_model_tb: unreadable line in %s: %s", path, line);
      lines++;

      if (cycle * PeriodNs < $realtime)
        $fatal(1, "vdac_model_tb: cycle %0d out of order", cycle);
      #(cycle * PeriodNs - $realtime);
      rst_n = rst_level[0];
      ena   = ena_level[0];
      enb   = enb_level[0];
      load  = load_level[0];
      addr  = addr_value[1:0];
      code  = code_value[7:0];
    end
    if (lines == 0)
      $fatal(1, "vdac_model_tb: no schedule in %s", path);
    $fclose(host);
  end

  // outputs at a fixed step until the stop cycle
  initial begin : record
    string  path;
    integer wave, step_ps, stop_cycle;

    if (!$value$plusargs("wave=%s", path) || !$value$plusargs("step_ps=%d", step_ps)
        || !$value$plusargs("stop_cycle=%d", stop_cycle))
      $fatal(1, "vdac_model_tb: needs +wave=FILE +step_ps=N +stop_cycle=N");
    wave = $fopen(path, "w");
    if (wave == 0)
      $fatal(1, "vdac_model_tb: cannot write %s", path);
    while ($realtime <= stop_cycle * PeriodNs) begin
      $fdisplay(wave, "%0.3f %0.7f %0.7f", $realtime, outa, outb);
      #(step_ps * 1ps);
    end
    $fclose(wave);
    $finish;
  end

endmodule
