`timescale 1ns/10ps

module agree_tb;

  // DUT
  logic        CLK = 1'b0;
  logic        RST_N = 1'b0;
  logic        PD = 1'b0;
  logic        UPD = 1'b0;
  logic [9:0]  D = '0;
  logic [16:0] row;
  logic [15:0] col;
  logic        topa, topb, bota, botb, outa, outb, trk, selb, step, arm, en, hclr, READY;
  logic [1:0]  msel;

  katri_seq dut (.*);

  // CLOCK
  // The deck's clock source crosses the bridge threshold half way up its 1 ns edges.
  real edge_ns = 31.75;
  real period_ns = 62.5;
  real stop_ns;

  initial begin
    #(edge_ns);
    forever begin
      CLK = 1'b1;
      #(period_ns / 2);
      CLK = 1'b0;
      #(period_ns / 2);
    end
  end

  // INPUT EVENTS
  // Each line of +events is "time_ns rst_n pd upd d", in rising time order.
  string events_path;
  int    events;
  real   at_ns;
  int    rst_n_level, pd_level, upd_level, d_level;

  initial begin
    if (!$value$plusargs("events=%s", events_path)) $fatal(1, "no +events file");
    if (!$value$plusargs("stop=%f", stop_ns)) $fatal(1, "no +stop time");
    events = $fopen(events_path, "r");
    if (events == 0) $fatal(1, "cannot open %s", events_path);
    while ($fscanf(events, "%f %d %d %d %d\n", at_ns, rst_n_level, pd_level, upd_level,
                   d_level) == 5) begin
      if (at_ns > $realtime) #(at_ns - $realtime);
      RST_N = rst_n_level[0];
      PD    = pd_level[0];
      UPD   = upd_level[0];
      D     = d_level[9:0];
    end
    $fclose(events);
    if (stop_ns > $realtime) #(stop_ns - $realtime);
    $display("end %0.0f", $realtime * 1000);
    $finish(0);
  end

  // OUTPUT CHANGES
  // Time in ps, then the outputs from row16 down to hclr. $strobe prints after the time step
  // has settled, and the reader keeps the last line of each step.
  longint now_ps;

  always @(row, col, topa, topb, bota, botb, outa, outb, trk, selb, step, arm, msel, en, hclr) begin
    now_ps = longint'($realtime * 1000);
    $strobe("%0d %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b", now_ps, row, col,
            topa, topb, bota, botb, outa, outb, trk, selb, step, arm, msel, en, hclr);
  end

endmodule
