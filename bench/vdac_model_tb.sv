// Controller and real-number model playing a host schedule, OUT written to a text file
`timescale 1ns / 1ps

module vdac_model_tb;

  localparam real PeriodNs = 10.0;
  // rising CLK edge at mid-swing, as in the SPICE host stimulus
  localparam real ClockDelayNs = 5.05;

  logic        clk, rst_n, en, load;
  logic [7:0]  code;
  logic [16:0] sel_c;
  logic [15:0] sel_f;
  logic        bias_en, buf_en, clamp, ready;
  real         out;

  vdac_ctrl ctrl (
    .clk, .rst_n, .en, .load, .code,
    .sel_c, .sel_f, .bias_en, .buf_en, .clamp, .ready
  );

  vdac_model model (
    .sel_c, .sel_f, .bias_en, .buf_en, .clamp, .out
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

  // host schedule: one line per change, "cycle rst_n en load code", inputs set at the cycle's start
  initial begin : host_inputs
    string  path;
    integer host, cycle, rst_level, en_level, load_level, code_value;

    if (!$value$plusargs("host=%s", path))
      $fatal(1, "vdac_model_tb: no +host=FILE");
    host = $fopen(path, "r");
    if (host == 0)
      $fatal(1, "vdac_model_tb: cannot open %s", path);

    rst_n = 1'b0;
    en    = 1'b0;
    load  = 1'b0;
    code  = '0;
    while ($fscanf(host, "%d %d %d %d %d\n", cycle, rst_level, en_level, load_level, code_value) == 5) begin
      if (cycle * PeriodNs < $realtime)
        $fatal(1, "vdac_model_tb: cycle %0d out of order", cycle);
      #(cycle * PeriodNs - $realtime);
      rst_n = rst_level[0];
      en    = en_level[0];
      load  = load_level[0];
      code  = code_value[7:0];
    end
    if (!$feof(host))
      $fatal(1, "vdac_model_tb: unreadable line in %s", path);
    $fclose(host);
  end

  // OUT at a fixed step until the stop cycle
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
      $fdisplay(wave, "%0.3f %0.7f", $realtime, out);
      #(step_ps * 1ps);
    end
    $fclose(wave);
    $finish;
  end

endmodule
