// Katri sequencer: tap decode, conversion phases, ping-pong refresh and wake-up order.
module katri_seq (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        PD,
  input  logic        UPD,
  input  logic [9:0]  D,
  output logic [16:0] row,
  output logic [15:0] col,
  output logic        topa,
  output logic        topb,
  output logic        bota,
  output logic        botb,
  output logic        outa,
  output logic        outb,
  output logic        trk,
  output logic        selb,
  output logic        step,
  output logic        arm,
  output logic [1:0]  msel,
  output logic        en,
  output logic        hclr,
  output logic        READY
);

  // CONVERSION CYCLES
  localparam logic [6:0] RELEASE  = 7'd8;   // old S_out opens and TRK takes H on an update
  localparam logic [6:0] TRK_OPEN = 7'd23;  // TRK opens a cycle before the freeze
  localparam logic [6:0] FREEZE   = 7'd24;
  localparam logic [6:0] PULSE    = 7'd26;
  localparam logic [6:0] TOP_OPEN = 7'd30;
  localparam logic [6:0] SWAP     = 7'd31;
  localparam logic [6:0] CONNECT  = 7'd32;  // S_out one cycle after S_bot
  localparam logic [6:0] WAKE     = 7'd7;   // last wait cycle after a release
  localparam logic [3:0] SETTLED  = 4'd11;  // READY delay after the first S_out closes

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       rst_n;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign rst_n = reset_sync[1];

  // STATE
  logic [9:0] code;          // latest accepted code, also the one converted
  logic [6:0] cycle;         // conversion cycle, or wait cycle before running
  logic       awake;         // released from reset or power-down
  logic       running;       // past the wake-up wait
  logic       refresh;       // current conversion is a refresh
  logic       convert_b;     // C_B converts next or now
  logic       holder;        // a capacitor has held H since the release
  logic [3:0] ready_count;

  logic [9:0] code_next;
  logic [6:0] cycle_next;
  logic       awake_next, running_next, refresh_next, convert_b_next, holder_next;
  logic [3:0] ready_count_next;
  logic [1:0] m_next;
  logic       write;

  assign write     = UPD && (D != code);
  assign code_next = UPD ? D : code;
  assign m_next    = code_next[1:0];

  always_comb begin
    awake_next       = 1'b1;
    running_next     = running;
    cycle_next       = cycle + 7'd1;
    refresh_next     = refresh;
    convert_b_next   = convert_b;
    holder_next      = holder;
    ready_count_next = ready_count;

    if (PD) begin
      awake_next       = 1'b0;
      running_next     = 1'b0;
      cycle_next       = '0;
      refresh_next     = 1'b0;
      holder_next      = 1'b0;
      ready_count_next = '0;
    end else if (!awake) begin
      cycle_next = '0;
    end else if (!running) begin
      if (cycle == WAKE) begin
        running_next = 1'b1;
        cycle_next   = '0;
        holder_next  = 1'b0;
      end
    end else if (write) begin
      // Restart on the same capacitor. convert_b turns at cycle 31, so a restart in that cycle
      // turns it back.
      cycle_next   = '0;
      refresh_next = 1'b0;
      if (cycle == SWAP) convert_b_next = !convert_b;
    end else begin
      if (cycle_next == SWAP) convert_b_next = !convert_b;
      if (cycle_next == '0)     refresh_next = 1'b1;
      if (cycle_next == CONNECT) holder_next  = 1'b1;
    end

    // The count starts when S_out first closes, because a restart in cycle 31 of the first
    // conversion leaves H on the clamp.
    if (!PD) begin
      if (running_next && cycle_next == CONNECT && ready_count == '0)
        ready_count_next = 4'd1;
      else if (ready_count != '0 && ready_count != SETTLED)
        ready_count_next = ready_count + 4'd1;
    end
  end

  // SWITCH PHASES OF THE NEXT CYCLE
  logic converting, top, bottom, hold_out, hold_late, track, pulse, fine, clamp;
  logic clamp_q;

  always_comb begin
    converting = running_next && cycle_next <= TOP_OPEN;
    top        = running_next && cycle_next < TOP_OPEN;
    bottom     = running_next && !(cycle_next >= FREEZE && converting);
    // The new S_out waits a cycle after S_bot closes, so H never sees the top plate while its
    // bottom plate is still coming down from the float level of cycles 30 and 31.
    // On a refresh the old S_out stays closed until that same edge, and the core's drivers
    // open it before S_outX closes, so H is held by a capacitor throughout.
    // On an update, restarts included, the old S_out holds H until cycle 8, while the precharge
    // current of C_X and the string buffer's answer to the new taps move vb. A restart past
    // cycle 8 hands H back to it from TRK on the restart edge, because that answer is a dip of
    // over 100 mV below both codes (doc/failures/katri_seq-restart-track-dip.md). Before the
    // first swap after a release no capacitor holds H, and the clamp keeps it at VSSA instead.
    hold_out   = running_next && (cycle_next >= CONNECT || (refresh_next && cycle_next < SWAP)
                 || (!refresh_next && holder_next && cycle_next < RELEASE));
    hold_late  = running_next && refresh_next && cycle_next == SWAP;
    // TRK joins H to vb from cycle 8 and opens at cycle 23, when nothing else switches, and H
    // keeps the precharged V_REF(n) until S_outX closes. Were H to follow X to V_REF(n+1), the
    // obuf input capacitance on H would share charge from a level up to 3 mV away at the swap,
    // which no refresh swap does, and the first refresh after an update would step VOUT.
    track      = running_next && !refresh_next && cycle_next >= RELEASE && cycle_next < TRK_OPEN;
    clamp      = PD || !running_next || (!holder_next && cycle_next < RELEASE);
    pulse      = running_next && cycle_next >= PULSE && cycle_next < TOP_OPEN && m_next != 2'd0;
    fine       = running_next && cycle_next >= FREEZE && m_next != 2'd0;
  end

  // REGISTERS
  logic top_a_q, top_b_q, bot_a_q, bot_b_q, out_a_q, out_b_q, trk_q, pulse_q, fine_q, ready_q;

  always_ff @(posedge CLK or negedge rst_n)
    if (!rst_n) begin
      code        <= '0;
      cycle       <= '0;
      awake       <= 1'b0;
      running     <= 1'b0;
      refresh     <= 1'b0;
      convert_b   <= 1'b0;
      holder      <= 1'b0;
      ready_count <= '0;
      top_a_q     <= 1'b0;
      top_b_q     <= 1'b0;
      bot_a_q     <= 1'b0;
      bot_b_q     <= 1'b0;
      out_a_q     <= 1'b0;
      out_b_q     <= 1'b0;
      trk_q       <= 1'b0;
      pulse_q     <= 1'b0;
      fine_q      <= 1'b0;
      ready_q     <= 1'b0;
      clamp_q     <= 1'b1;
    end else begin
      code        <= code_next;
      cycle       <= cycle_next;
      awake       <= awake_next;
      running     <= running_next;
      refresh     <= refresh_next;
      convert_b   <= convert_b_next;
      holder      <= holder_next;
      ready_count <= ready_count_next;
      top_a_q     <= top && !convert_b_next;
      top_b_q     <= top && convert_b_next;
      bot_a_q     <= convert_b_next ? running_next : bottom;
      bot_b_q     <= convert_b_next ? bottom : running_next;
      // at the swap cycle convert_b has already turned, so the old holder is the next converter
      out_a_q     <= (hold_out && convert_b_next) || (hold_late && !convert_b_next);
      out_b_q     <= (hold_out && !convert_b_next) || (hold_late && convert_b_next);
      trk_q       <= track;
      pulse_q     <= pulse;
      fine_q      <= fine;
      ready_q     <= awake_next && ready_count == SETTLED;
      clamp_q     <= clamp;
    end

  // TAP DECODE
  // Tap n + 1 of n = 255 is t256, which sits on row 16 at column 0.
  logic [8:0] tap;
  logic [4:0] tap_row;
  logic [3:0] tap_column;
  logic       taps_on;

  assign tap        = {1'b0, code[9:2]} + {8'd0, fine_q};
  assign tap_row    = tap[8:4];
  assign tap_column = tap[3:0];
  assign taps_on    = awake && !PD;

  always_comb begin
    row = '0;
    col = '0;
    if (taps_on) begin
      row[tap_row]    = 1'b1;
      col[tap_column] = 1'b1;
    end
  end

  // OUTPUTS
  // PD opens every switch before the next edge, and the registers follow at that edge.
  assign topa  = top_a_q && !PD;
  assign topb  = top_b_q && !PD;
  assign bota  = bot_a_q && !PD;
  assign botb  = bot_b_q && !PD;
  assign outa  = out_a_q && !PD;
  assign outb  = out_b_q && !PD;
  assign trk   = trk_q && !PD;
  assign arm   = pulse_q && !PD;
  assign step  = pulse_q && !PD;
  assign selb  = convert_b;
  assign msel  = code[1:0];
  assign en    = rst_n && !PD;
  assign hclr  = clamp_q || PD;
  assign READY = ready_q && !PD;

endmodule
