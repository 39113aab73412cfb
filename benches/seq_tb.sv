`timescale 1ns/1ps

module seq_tb;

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

  always #31.25 CLK = !CLK;

  // The synchroniser releases the internal reset two edges after RST_N rises, and the
  // release edge of the wake-up order is the edge after that.
  localparam int RESET_SYNC = 2;

  // How a conversion hands H over: a refresh keeps the old S_out to the swap, an update or a
  // restart holds it to cycle 8 and then tracks, and a conversion before the first swap after a
  // release, restarts included, keeps the clamp to cycle 8 and then tracks.
  typedef enum {REFRESH, UPDATE, RESTART, WAKE} kind_t;

  int  failures = 0;
  bit  expect_not_ready = 1'b1;
  int  unknown_outputs = 0;
  bit  converting_b = 1'b0;  // capacitor the sequencer should convert on next
  logic [9:0] held = '0;     // code the bench expects to be converted

  // REPORTING
  task automatic fail(string what);
    failures++;
    if (failures <= 40) $display("FAIL at %0t: %s", $realtime, what);
  endtask

  task automatic expect_bit(string name, logic got, logic want, string where);
    if (got !== want) fail($sformatf("%s: %s = %b, expected %b", where, name, got, want));
  endtask

  // Inputs change at the falling edge, so the next rising edge takes them.
  task automatic tick();
    @(negedge CLK);
  endtask

  task automatic write_code(logic [9:0] code);
    UPD = 1'b1;
    D   = code;
    tick();
    UPD = 1'b0;
  endtask

  // EXPECTED TAPS
  function automatic logic [16:0] row_of(int tap);
    return 17'd1 << (tap / 16);
  endfunction

  function automatic logic [15:0] col_of(int tap);
    return 16'd1 << (tap % 16);
  endfunction

  // ONE CONVERSION CYCLE
  // k counts from the edge that starts the conversion; 32 to 127 is the hold that follows.
  task automatic check_cycle(int k, bit x_is_b, kind_t kind, logic [9:0] code, string tag);
    int    n = code[9:2];
    int    m = code[1:0];
    int    tap;
    logic  top_x, bot_x, out_x, out_y, trk_want, hclr_want, pulse_want, selb_want;
    string where = $sformatf("%s cycle %0d", tag, k);

    top_x      = k <= 29;
    bot_x      = k <= 23 || k >= 31;
    out_x      = k >= 32;
    // TRK opens at cycle 23 and H keeps V_REF(n) until S_out of X closes
    out_y      = (kind == REFRESH && k <= 31) || ((kind == UPDATE || kind == RESTART) && k <= 7);
    trk_want   = kind != REFRESH && k >= 8 && k <= 22;
    hclr_want  = kind == WAKE && k <= 7;
    pulse_want = m != 0 && k >= 26 && k <= 29;
    selb_want  = (k >= 31) ? !x_is_b : x_is_b;
    tap        = (k >= 24 && m != 0) ? n + 1 : n;

    expect_bit("topa", topa, x_is_b ? 1'b0 : top_x, where);
    expect_bit("topb", topb, x_is_b ? top_x : 1'b0, where);
    expect_bit("bota", bota, x_is_b ? 1'b1 : bot_x, where);
    expect_bit("botb", botb, x_is_b ? bot_x : 1'b1, where);
    expect_bit("outa", outa, x_is_b ? out_y : out_x, where);
    expect_bit("outb", outb, x_is_b ? out_x : out_y, where);
    expect_bit("trk", trk, trk_want, where);
    expect_bit("hclr", hclr, hclr_want, where);
    if (!(kind != REFRESH && k >= 23 && k <= 31) && !(outa || outb || trk || hclr))
      fail($sformatf("%s: H undriven", where));
    expect_bit("arm", arm, pulse_want, where);
    expect_bit("step", step, pulse_want, where);
    expect_bit("selb", selb, selb_want, where);
    expect_bit("en", en, 1'b1, where);
    if (expect_not_ready && k <= 31) expect_bit("READY", READY, 1'b0, where);
    if (msel !== code[1:0]) fail($sformatf("%s: msel = %b, expected %b", where, msel, code[1:0]));
    if (k <= 31 && (row !== row_of(tap) || col !== col_of(tap)))
      fail($sformatf("%s: row %h col %h, expected tap %0d", where, row, col, tap));
  endtask

  // Runs cycles first..last of a conversion on the capacitor in converting_b.
  task automatic run_conversion(logic [9:0] code, kind_t kind, int first, int last, string tag);
    for (int k = first; k <= last; k++) begin
      check_cycle(k, converting_b, kind, code, tag);
      if (k == 31) converting_b = !converting_b;
      if (k < last) tick();
    end
  endtask

  // Checks that nothing is closed but the taps while the wake-up wait runs.
  task automatic check_waiting(string where);
    expect_bit("en", en, 1'b1, where);
    expect_bit("READY", READY, 1'b0, where);
    expect_bit("hclr", hclr, 1'b1, where);
    if ({topa, topb, bota, botb, outa, outb, trk, arm, step} !== '0)
      fail($sformatf("%s: a switch is closed during the wake-up wait", where));
  endtask

  task automatic check_all_open(string where);
    expect_bit("hclr", hclr, 1'b1, where);
    if ({topa, topb, bota, botb, outa, outb, trk, arm, step, en, READY} !== '0 || row !== '0 || col !== '0)
      fail($sformatf("%s: outputs not all low (top %b%b bot %b%b out %b%b trk %b arm %b step %b en %b ready %b row %h col %h)",
                     where, topa, topb, bota, botb, outa, outb, trk, arm, step, en, READY, row, col));
  endtask

  // MONITORS
  logic last_outa = 1'b0, last_outb = 1'b0, last_trk = 1'b0, last_ready = 1'b0, last_hclr = 1'b1;
  bit   forced = 1'b1;     // PD or RST_N asserted since the last check

  always @(posedge PD or negedge RST_N) forced = 1'b1;

  always @(negedge CLK) begin
    // Reduction XOR, because $isunknown misreads concatenations wider than 32 bits in Icarus
    if (^{row, col, topa, topb, bota, botb, outa, outb, trk, selb, step, arm, msel, en, hclr, READY} === 1'bx)
      unknown_outputs++;
    if (last_ready && !READY && !PD && RST_N) fail("READY fell without PD or reset");
    if (outa && outb) fail("outa and outb both closed");
    if (trk && (outa || outb)) fail("trk closed with an output switch");
    if (hclr && (outa || outb)) fail("hclr high with an output switch closed");
    // The clamp never takes H from a capacitor: it closes only where TRK opens or H floated
    if (hclr && !last_hclr && !forced && !(last_trk && !trk) && (last_outa || last_outb))
      fail("hclr rose while an output switch held H, without PD or reset");
    if (!hclr && last_hclr && !(trk && !last_trk)) fail("hclr fell on an edge where TRK did not close");
    if ((topa && outa) || (topb && outb)) fail("top and out switch of one capacitor both closed");
    if (topa && topb) fail("topa and topb both closed");
    if (arm !== step) fail("arm and step differ");
    if (arm && !(topa || topb)) fail("arm high with no top switch closed");
    // H changes driver on one edge: the old driver opens on the edge that closes the new one.
    // The break before the make is made by the core's driver interlock (xschem/katri_core.sch),
    // which this logic bench does not simulate; here it fails when the old driver is still closed
    // in the cycle after the new one closes.
    if ((outa && !last_outa && (last_trk && trk || last_outb && outb)) ||
        (outb && !last_outb && (last_trk && trk || last_outa && outa)))
      fail("an output switch closed while trk or the other output switch stayed closed");
    if ((row === '0) !== (col === '0)) fail("row and column select disagree");
    if (row !== '0 && ($countones(row) != 1 || $countones(col) != 1)) fail("tap select not one-hot");
    last_outa = outa;
    last_outb = outb;
    last_trk  = trk;
    last_ready = READY;
    last_hclr = hclr;
    forced = PD || !RST_N;
  end

  // POWER-DOWN AND WAKE-UP
  // Raises PD at a falling edge, writes `code` while down, releases, and writes late_codes[i]
  // at the edge late_at[i] cycles after the release edge (-1 for none). Returns at cycle 0.
  int         late_at[3];
  logic [9:0] late_codes[3];

  task automatic plan_late(int at0, logic [9:0] code0, int at1, logic [9:0] code1, int at2, logic [9:0] code2);
    late_at[0]    = at0;
    late_codes[0] = code0;
    late_at[1]    = at1;
    late_codes[1] = code1;
    late_at[2]    = at2;
    late_codes[2] = code2;
  endtask

  task automatic power_cycle(logic [9:0] code, string tag);
    PD = 1'b1;
    #1 check_all_open({tag, " at PD"});
    for (int i = 0; i < 4; i++) begin
      tick();
      check_all_open({tag, " during PD"});
    end
    write_code(code);
    held = code;
    check_all_open({tag, " after a write during PD"});
    PD = 1'b0;
    #1 expect_bit("en", en, 1'b1, {tag, " at release"});

    // r counts edges from the release edge, which is the next rising edge
    expect_not_ready = 1'b1;
    for (int r = 0; r <= 8; r++) begin
      for (int i = 0; i < 3; i++)
        if (late_at[i] == r) begin
          UPD  = 1'b1;
          D    = late_codes[i];
          held = late_codes[i];
        end
      tick();
      UPD = 1'b0;
      if (r < 8) check_waiting($sformatf("%s wait %0d", tag, r));
    end
  endtask

  task automatic check_ready(int cycles_after_swap, string tag);
    logic want = cycles_after_swap >= 12;
    expect_bit("READY", READY, want, $sformatf("%s, %0d cycles after the swap", tag, cycles_after_swap));
  endtask

  // Checks the hold after a swap from cycle `first`, with READY expected from swap + 12.
  task automatic run_hold(logic [9:0] code, int first, int last, bit check_ready_flag, string tag);
    bit x_is_b = !converting_b;
    for (int k = first; k <= last; k++) begin
      tick();
      check_cycle(k, x_is_b, UPDATE, code, tag);
      if (check_ready_flag) check_ready(k - 31, tag);
      if (k - 31 >= 12) expect_not_ready = 1'b0;
      if (row === '0) fail($sformatf("%s cycle %0d: no tap selected in hold", tag, k));
    end
  endtask

  // TESTS
  initial begin
    $timeformat(-9, 1, " ns", 0);

    // Reset with every input low and the code register cleared
    repeat (3) tick();
    check_all_open("reset");
    RST_N = 1'b1;
    for (int i = 1; i <= RESET_SYNC + 8; i++) begin
      tick();
      expect_bit("en", en, i >= RESET_SYNC, $sformatf("reset release %0d", i));
      if ({topa, topb, bota, botb, outa, outb, trk, arm, step, READY} !== '0 || hclr !== 1'b1)
        fail($sformatf("reset release %0d: switch closed or H unclamped before the first conversion", i));
    end

    // First conversion after reset, code 0 on C_A, then refresh on C_B and C_A
    tick();
    run_conversion(10'd0, WAKE, 0, 31, "reset conversion");
    run_hold(10'd0, 32, 127, 1'b1, "reset hold");
    tick();
    run_conversion(10'd0, REFRESH, 0, 31, "refresh 1");
    run_hold(10'd0, 32, 60, 1'b0, "refresh 1 hold");

    // Update at a row boundary (n = 15, m = 1): taps move to row 1, column 0
    write_code({8'd15, 2'd1});
    run_conversion({8'd15, 2'd1}, UPDATE, 0, 31, "update n15 m1");
    run_hold({8'd15, 2'd1}, 32, 127, 1'b0, "update n15 m1 hold");

    // Refresh every 128 cycles on alternating capacitors
    for (int i = 0; i < 2; i++) begin
      tick();
      run_conversion({8'd15, 2'd1}, REFRESH, 0, 31, $sformatf("refresh n15 m1 #%0d", i));
      run_hold({8'd15, 2'd1}, 32, 127, 1'b0, $sformatf("refresh n15 m1 hold #%0d", i));
    end

    // Update preempting a refresh in its pulse (cycle 27)
    tick();
    run_conversion({8'd15, 2'd1}, REFRESH, 0, 26, "refresh before preemption");
    write_code({8'd255, 2'd3});
    run_conversion({8'd255, 2'd3}, UPDATE, 0, 29, "update n255 m3 after preemption");

    // Second update late in a conversion restarts it on the same capacitor
    write_code({8'd255, 2'd0});
    run_conversion({8'd255, 2'd0}, RESTART, 0, 29, "late update n255 m0");
    write_code({8'd100, 2'd2});
    run_conversion({8'd100, 2'd2}, RESTART, 0, 31, "restart n100 m2");
    run_hold({8'd100, 2'd2}, 32, 40, 1'b0, "restart n100 m2 hold");

    // n = 255 with m != 0 selects t256 (row 16, column 0)
    write_code({8'd255, 2'd2});
    run_conversion({8'd255, 2'd2}, UPDATE, 0, 31, "update n255 m2");
    run_hold({8'd255, 2'd2}, 32, 50, 1'b0, "update n255 m2 hold");

    // Writing the held code starts nothing, in the hold and inside a conversion
    write_code({8'd255, 2'd2});
    check_cycle(51, !converting_b, UPDATE, {8'd255, 2'd2}, "held code write in hold");
    run_hold({8'd255, 2'd2}, 52, 127, 1'b0, "held code write in hold");
    tick();
    run_conversion({8'd255, 2'd2}, REFRESH, 0, 9, "refresh before held code write");
    write_code({8'd255, 2'd2});
    run_conversion({8'd255, 2'd2}, REFRESH, 10, 31, "refresh after held code write");
    run_hold({8'd255, 2'd2}, 32, 70, 1'b0, "refresh after held code write hold");

    // A restart keeps the old S_out on H to cycle 8; past cycle 8 it hands H back from TRK
    write_code(10'd40);
    run_conversion(10'd40, UPDATE, 0, 7, "update before a restart in cycle 7");
    write_code(10'd41);
    run_conversion(10'd41, UPDATE, 0, 8, "restart in cycle 7");
    write_code(10'd42);
    run_conversion(10'd42, RESTART, 0, 3, "restart in cycle 8");
    write_code(10'd45);
    run_conversion(10'd45, RESTART, 0, 31, "restart in cycle 3 of a restart");

    // Restart in cycle 31, after convert_b has turned, stays on the same capacitor
    write_code(10'd43);
    converting_b = !converting_b;
    run_conversion(10'd43, RESTART, 0, 31, "restart in cycle 31 of an update");
    run_hold(10'd43, 32, 127, 1'b0, "restart in cycle 31 of an update hold");
    tick();
    run_conversion(10'd43, REFRESH, 0, 31, "refresh before a restart in cycle 31");
    write_code(10'd44);
    converting_b = !converting_b;
    run_conversion(10'd44, UPDATE, 0, 31, "restart in cycle 31 of a refresh");
    run_hold(10'd44, 32, 40, 1'b0, "restart in cycle 31 of a refresh hold");

    // Writes every 6 cycles keep the old S_out on H until the last one reaches cycle 8
    write_code(10'd900);
    run_conversion(10'd900, UPDATE, 0, 4, "stream every 6 cycles, first");
    write_code(10'd100);
    run_conversion(10'd100, UPDATE, 0, 4, "stream every 6 cycles, second");
    write_code(10'd901);
    run_conversion(10'd901, UPDATE, 0, 31, "stream every 6 cycles, last");
    run_hold(10'd901, 32, 40, 1'b0, "stream every 6 cycles hold");

    // Power-down in the middle of a pulse, wake-up with no further update
    write_code(10'd513);
    run_conversion(10'd513, UPDATE, 0, 27, "update before PD");
    plan_late(-1, 0, -1, 0, -1, 0);
    power_cycle(10'd1022, "PD 1");
    run_conversion(held, WAKE, 0, 31, "wake-up 1");
    run_hold(held, 32, 127, 1'b1, "wake-up 1 hold");

    // Wake-up with an update 1, 4 and 8 cycles after the release, then all three
    tick();
    run_conversion(held, REFRESH, 0, 5, "refresh before PD 2");
    plan_late(1, 9, -1, 0, -1, 0);
    power_cycle(10'd7, "PD 2");
    run_conversion(held, WAKE, 0, 31, "wake-up 2");
    run_hold(held, 32, 50, 1'b1, "wake-up 2 hold");
    plan_late(4, 301, -1, 0, -1, 0);
    power_cycle(10'd300, "PD 3");
    run_conversion(held, WAKE, 0, 31, "wake-up 3");
    run_hold(held, 32, 50, 1'b1, "wake-up 3 hold");
    plan_late(8, 601, -1, 0, -1, 0);
    power_cycle(10'd600, "PD 4");
    run_conversion(held, WAKE, 0, 31, "wake-up 4");
    run_hold(held, 32, 50, 1'b1, "wake-up 4 hold");

    // Restarts of the first conversion after a release: the clamp stays until TRK takes H
    plan_late(-1, 0, -1, 0, -1, 0);
    power_cycle(10'd650, "PD 6");
    run_conversion(held, WAKE, 0, 3, "wake-up 6");
    write_code(10'd651);
    held = 10'd651;
    run_conversion(held, WAKE, 0, 8, "restart in cycle 3 of a wake-up");
    write_code(10'd652);
    held = 10'd652;
    run_conversion(held, WAKE, 0, 31, "restart in cycle 8 of a wake-up");
    run_hold(held, 32, 50, 1'b1, "restart in cycle 8 of a wake-up hold");

    // Restarts of the first conversion after TRK has opened: the clamp takes H back to cycle 8
    plan_late(-1, 0, -1, 0, -1, 0);
    power_cycle(10'd660, "PD 7");
    run_conversion(held, WAKE, 0, 27, "wake-up 7");
    write_code(10'd661);
    held = 10'd661;
    run_conversion(held, WAKE, 0, 31, "restart in cycle 27 of a wake-up");
    write_code(10'd662);
    held = 10'd662;
    converting_b = !converting_b;
    run_conversion(held, WAKE, 0, 31, "restart in cycle 31 of a wake-up");
    run_hold(held, 32, 50, 1'b1, "restart in cycle 31 of a wake-up hold");

    // Power-down while TRK holds H, and again in the clamp of the first conversion
    write_code(10'd333);
    run_conversion(10'd333, UPDATE, 0, 12, "update before PD 8");
    power_cycle(10'd334, "PD 8");
    run_conversion(held, WAKE, 0, 4, "wake-up 8");
    power_cycle(10'd335, "PD 9");
    run_conversion(held, WAKE, 0, 31, "wake-up 9");
    run_hold(held, 32, 50, 1'b1, "wake-up 9 hold");

    plan_late(1, 702, 4, 703, 8, 1023);
    power_cycle(10'd700, "PD 5");
    run_conversion(held, WAKE, 0, 31, "wake-up 5");

    // An update between the first swap and READY leaves READY at swap + 12
    run_hold(held, 32, 36, 1'b1, "wake-up 5 hold");
    write_code(10'd2);
    expect_not_ready = 1'b0;
    for (int k = 0; k <= 20; k++) begin
      check_cycle(k, converting_b, UPDATE, 10'd2, "update before READY");
      check_ready(k + 6, "update before READY");
      if (k < 20) tick();
    end

    // Reset in the middle of a conversion clears the code and restarts from code 0
    #5 RST_N = 1'b0;
    #1 check_all_open("reset during a conversion");
    tick();
    RST_N = 1'b1;
    converting_b = 1'b0;
    expect_not_ready = 1'b1;
    repeat (RESET_SYNC + 8) tick();
    tick();
    run_conversion(10'd0, WAKE, 0, 31, "second reset conversion");
    run_hold(10'd0, 32, 45, 1'b1, "second reset hold");

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
