`timescale 1ps/1ps

// Self-checking testbench of sb_seq around its own model of the sequence table.
module sb_seq_tb;

  localparam longint PERIOD = 1_000_000;  // 1 MHz, in ps
  localparam longint HALF   = PERIOD / 2;
  localparam longint NS     = 1000;
  localparam int     SEEDS  = 3;
  localparam int     PULSES = 200;        // random pulses per seed

  // ---- DUT ------------------------------------------------------------------------------
  logic       clk = 1'b0, rst_n = 1'b1, start = 1'b0;
  logic [5:0] code = '0;
  logic [3:0] trim = '0;
  logic [7:0] pw = 8'd1, gap = '0, pdis = '0, sdis = '0;
  logic       below = 1'b0, handover_ok = 1'b0;

  wire        a_hi, a_lo, a_vl, a_dac, r_hi, r_lo, r_dac, dump, comp_en, dac_en;
  wire [5:0]  code_q;
  wire [3:0]  trim_q;
  wire        busy, handover, no_handover, cfg_err;
  wire [2:0]  state;

  wire [26:0] outs = {a_hi, a_lo, a_vl, a_dac, r_hi, r_lo, r_dac, dump, comp_en, dac_en,
                      code_q, trim_q, busy, state, handover, no_handover, cfg_err};

  sb_seq dut (
    .clk(clk), .rst_n(rst_n), .start(start), .code(code), .trim(trim), .pw(pw), .gap(gap),
    .pdis(pdis), .sdis(sdis), .below(below), .handover_ok(handover_ok),
    .a_hi(a_hi), .a_lo(a_lo), .a_vl(a_vl), .a_dac(a_dac), .r_hi(r_hi), .r_lo(r_lo),
    .r_dac(r_dac), .dump(dump), .comp_en(comp_en), .dac_en(dac_en), .code_q(code_q),
    .trim_q(trim_q), .busy(busy), .state(state), .handover(handover),
    .no_handover(no_handover), .cfg_err(cfg_err)
  );

  localparam int SIGNALS = 19;
  localparam int PAIR = 17, GLITCH = 18;   // tallies beside the output names

  // An output that differs from the model is one failure until a check finds it right again.
  bit         wrong [SIGNALS];

  // ---- RANDOM NUMBERS -------------------------------------------------------------------
  int unsigned rng = 32'd1;

  function int unsigned rand32();
    rng ^= rng << 13;
    rng ^= rng >> 17;
    rng ^= rng << 5;
    return rng;
  endfunction

  function longint pick(input longint low, input longint high);
    return low + longint'(rand32() % (high - low + 1));
  endfunction

  function bit chance(input int percent);
    return (rand32() % 100) < percent;
  endfunction

  // ---- REFERENCE MODEL ------------------------------------------------------------------
  // The sequence table with the discharge in two steps: DISCH holds ELA on VSS, BELOW moves it
  // to V_LO, and HANDOVER_OK with BELOW hands over to the bridge at once. The state follows
  // HANDOVER_OK (with BELOW) sampled at an edge of the discharge two edges later. If it has not
  // been sampled by the edge that starts the anodic phase's last cycle, that cycle is forced to
  // the bridge, and no_handover is set as the phase ends.
  typedef enum int {
    M_IDLE, M_ARMED, M_CATH, M_GAP, M_DISCH, M_BRIDGE, M_OPEN, M_PASSIVE, M_SHORT
  } phase_t;

  phase_t     phase = M_IDLE;
  int         left;        // cycles left in the phase, this one included
  int         anodic;      // cycle of the anodic phase, from 1
  int         hok_first;   // anodic cycle whose closing edge first saw HANDOVER_OK, 0 if none
  bit         nho_due;     // forced with no HANDOVER_OK seen: no_handover as the phase ends
  int         held;        // edges still held in reset after RST_N rose
  logic       m_nho, m_cfg;
  logic [5:0] m_code;
  logic [3:0] m_trim;
  logic [7:0] m_pw, m_gap, m_pdis, m_sdis;

  task automatic model_reset();
    phase = M_IDLE;
    left = 0;
    anodic = 0;
    hok_first = 0;
    nho_due = 0;
    held = 2;
    m_nho = 1'b0;
    m_cfg = 1'b0;
    m_code = '0;
    m_trim = '0;
    {m_pw, m_gap, m_pdis, m_sdis} = '0;
  endtask

  task automatic enter_anodic();
    anodic = 1;
    hok_first = 0;
    nho_due = 0;
    if (m_pw == 8'd1) begin
      phase = M_BRIDGE;
      m_nho = 1'b1;
    end else begin
      phase = M_DISCH;
    end
  endtask

  task automatic enter_after_passive();
    if (m_sdis != 0) begin
      phase = M_SHORT;
      left = m_sdis;
    end else begin
      phase = M_IDLE;
    end
  endtask

  task model_edge();
    bit idle, take;
    if (!rst_n) return;
    if (held > 0) begin
      held--;
      return;
    end

    idle = (phase == M_IDLE);
    take = start && idle && pw != 0;
    if (take) begin
      m_nho = 1'b0;
      m_cfg = 1'b0;
    end else if ((start && idle && pw == 0) ||
                 (!idle && {code, trim, pw, gap, pdis, sdis} !=
                           {m_code, m_trim, m_pw, m_gap, m_pdis, m_sdis})) begin
      m_cfg = 1'b1;
    end

    case (phase)
      M_IDLE:
        if (take) begin
          {m_code, m_trim, m_pw, m_gap, m_pdis, m_sdis} = {code, trim, pw, gap, pdis, sdis};
          phase = M_ARMED;
        end
      M_ARMED: begin
        phase = M_CATH;
        left = m_pw;
      end
      M_CATH:
        if (left > 1) left--;
        else if (m_gap != 0) begin
          phase = M_GAP;
          left = m_gap;
        end else enter_anodic();
      M_GAP:
        if (left > 1) left--;
        else enter_anodic();
      M_DISCH: begin
        if (handover_ok && below && hok_first == 0) hok_first = anodic;
        anodic++;
        if (hok_first != 0 && anodic >= hok_first + 3) begin
          phase = M_BRIDGE;
        end else if (anodic == m_pw) begin
          phase = M_BRIDGE;
          nho_due = (hok_first == 0);
        end
      end
      M_BRIDGE:
        if (anodic < m_pw) anodic++;
        else begin
          phase = M_OPEN;
          if (nho_due) m_nho = 1'b1;
        end
      M_OPEN:
        if (m_pdis != 0) begin
          phase = M_PASSIVE;
          left = m_pdis;
        end else enter_after_passive();
      M_PASSIVE:
        if (left > 1) left--;
        else enter_after_passive();
      M_SHORT:
        if (left > 1) left--;
        else phase = M_IDLE;
      default: phase = M_IDLE;
    endcase
  endtask

  // expected outputs
  logic       e_ahi, e_alo, e_avl, e_adac, e_rhi, e_rlo, e_rdac, e_dump, e_cen, e_daen;
  logic       e_handover;
  logic [2:0] e_state;

  task model_outputs();
    {e_ahi, e_alo, e_avl, e_adac, e_rhi, e_rlo, e_rdac, e_dump, e_cen, e_daen} = '0;
    e_handover = 1'b0;
    case (phase)
      M_IDLE:    {e_alo, e_rlo} = 2'b11;
      M_ARMED:   {e_ahi, e_rhi, e_dump, e_daen} = 4'b1111;
      M_CATH:    {e_adac, e_rhi, e_daen} = 3'b111;
      M_GAP:     {e_dump, e_daen} = 2'b11;
      M_DISCH: begin
        {e_alo, e_rdac, e_cen, e_daen} = 4'b1111;
        if (below) {e_alo, e_avl} = 2'b01;
        if (below && handover_ok) {e_ahi, e_avl, e_handover} = 3'b101;
      end
      M_BRIDGE:  {e_ahi, e_rdac, e_daen, e_handover} = 4'b1111;
      M_OPEN:    ;
      M_PASSIVE: e_rlo = 1'b1;
      M_SHORT:   {e_alo, e_rlo} = 2'b11;
      default:   ;
    endcase
    case (phase)
      M_IDLE, M_ARMED:    e_state = 3'd0;
      M_CATH:             e_state = 3'd1;
      M_GAP:              e_state = 3'd2;
      M_DISCH:            e_state = 3'd3;
      M_BRIDGE:           e_state = 3'd4;
      M_OPEN, M_PASSIVE:  e_state = 3'd5;
      default:            e_state = 3'd6;
    endcase
  endtask

  function automatic string phase_name(input phase_t p);
    case (p)
      M_IDLE:    return "IDLE";
      M_ARMED:   return "armed";
      M_CATH:    return "CATH";
      M_GAP:     return "GAP";
      M_DISCH:   return "DISCH";
      M_BRIDGE:  return "BRIDGE";
      M_OPEN:    return "PASSIVE open";
      M_PASSIVE: return "PASSIVE";
      M_SHORT:   return "SHORT";
      default:   return "?";
    endcase
  endfunction

  // ---- CHECKS ---------------------------------------------------------------------------
  string      names [SIGNALS];
  int         failed [SIGNALS];
  int         checks = 0, failures = 0;
  string      test_name = "";

  initial begin
    names[0] = "a_hi";     names[1] = "a_lo";     names[2] = "a_vl";     names[3] = "a_dac";
    names[4] = "r_hi";     names[5] = "r_lo";     names[6] = "r_dac";    names[7] = "dump";
    names[8] = "comp_en";  names[9] = "dac_en";   names[10] = "code_q";  names[11] = "trim_q";
    names[12] = "busy";    names[13] = "state";   names[14] = "handover";
    names[15] = "no_handover"; names[16] = "cfg_err";
    names[PAIR] = "pair";  names[GLITCH] = "glitch";
    for (int i = 0; i < SIGNALS; i++) begin
      failed[i] = 0;
      wrong[i] = 1'b0;
    end
  end


  task automatic fail(input int which, input string what);
    failures++;
    failed[which]++;
    $display("FAIL %0.3f ns, %s: %s (model: %s, anodic cycle %0d of %0d, BELOW %b, HANDOVER_OK %b)",
               $time / 1000.0, test_name, what, phase_name(phase), anodic, m_pw, below, handover_ok);
  endtask

  task automatic compare(input int which, input logic [7:0] got, input logic [7:0] want,
                         input string where);
    if (got === want) begin
      wrong[which] = 1'b0;
    end else if (!wrong[which]) begin
      wrong[which] = 1'b1;
      fail(which, $sformatf("%s %s is %0d, the model has %0d", where, names[which], got, want));
    end
  endtask

  task check(input string where);
    model_outputs();
    checks += 17;
    if (outs === {e_ahi, e_alo, e_avl, e_adac, e_rhi, e_rlo, e_rdac, e_dump, e_cen, e_daen, m_code,
                  m_trim, phase != M_IDLE, e_state, e_handover, m_nho, m_cfg}) begin
      for (int i = 0; i < 17; i++) wrong[i] = 1'b0;
      return;
    end
    compare(0, a_hi, e_ahi, where);
    compare(1, a_lo, e_alo, where);
    compare(2, a_vl, e_avl, where);
    compare(3, a_dac, e_adac, where);
    compare(4, r_hi, e_rhi, where);
    compare(5, r_lo, e_rlo, where);
    compare(6, r_dac, e_rdac, where);
    compare(7, dump, e_dump, where);
    compare(8, comp_en, e_cen, where);
    compare(9, dac_en, e_daen, where);
    compare(10, code_q, m_code, where);
    compare(11, trim_q, m_trim, where);
    compare(12, busy, phase != M_IDLE, where);
    compare(13, state, e_state, where);
    compare(14, handover, e_handover, where);
    compare(15, no_handover, m_nho, where);
    compare(16, cfg_err, m_cfg, where);
  endtask

  // Each output changes at most once in a time step: a second change is a glitch, such as an
  // asynchronous term that lets go before its registered term has taken over. A time step in
  // which BELOW moves while HANDOVER_OK is high is not judged: the comparator never does that,
  // and A_VL = BELOW & ~(HANDOVER_OK & BELOW) then races by design.
  longint last_change [27];
  bit     watching = 1'b0;

  function automatic string bit_name(input int position);   // position in outs, from its MSB
    if (position < 10) return names[position];
    if (position < 16) return $sformatf("code_q[%0d]", 15 - position);
    if (position < 20) return $sformatf("trim_q[%0d]", 19 - position);
    if (position == 20) return "busy";
    if (position < 24) return $sformatf("state[%0d]", 23 - position);
    return names[position - 10];
  endfunction
  longint unjudged = -1;

  for (genvar g = 0; g < 27; g++) begin : watch
    always @(outs[g]) if (watching && $time != unjudged) begin
      checks++;
      if ($time == last_change[g])
        fail(GLITCH, $sformatf("%s changed twice in one time step", bit_name(26 - g)));
      last_change[g] = $time;
    end
  end

  // Both phases of every pair: as many CATH cycles as anodic cycles (R_DAC), the registered pw,
  // and one code and trim through both, whatever the host writes while busy.
  int         pair_cath, pair_anodic, pairs = 0;
  logic [9:0] pair_setting;
  bit         pair_mixed;

  task automatic pair_clear();
    pair_cath = 0;
    pair_anodic = 0;
    pair_mixed = 1'b0;
  endtask

  task pair_sample();
    if (state == 3'd1 || r_dac) begin
      if (pair_cath + pair_anodic == 0) pair_setting = {code_q, trim_q};
      else if ({code_q, trim_q} !== pair_setting) pair_mixed = 1'b1;
      if (state == 3'd1) pair_cath++;
      else pair_anodic++;
    end else if (pair_anodic > 0) begin
      checks++;
      pairs++;
      if (pair_cath != pair_anodic || pair_cath != m_pw || pair_mixed)
        fail(PAIR, $sformatf("pair of %0d cathodic and %0d anodic cycles against pw %0d, setting %s",
                             pair_cath, pair_anodic, m_pw, pair_mixed ? "changed" : "held"));
      pair_clear();
    end
  endtask

  // ---- EVENTS WITHIN A CYCLE ------------------------------------------------------------
  localparam int EVENTS = 48;
  localparam int K_FALL = 0, K_SYNC = 1, K_BELOW = 2, K_HOK = 3, K_RST = 4;
  longint ev_time  [EVENTS];
  int     ev_kind  [EVENTS];
  int     ev_value [EVENTS];
  bit     ev_comp  [EVENTS];   // the comparator's plan for this discharge
  bit     ev_used  [EVENTS];

  task post(input longint at, input int kind, input int value, input bit comp);
    for (int i = 0; i < EVENTS; i++)
      if (!ev_used[i]) begin
        ev_time[i] = at;
        ev_kind[i] = kind;
        ev_value[i] = value;
        ev_comp[i] = comp;
        ev_used[i] = 1'b1;
        return;
      end
    $display("FAIL the testbench's event list is full");
    failures++;
  endtask

  task automatic purge_comparator();
    for (int i = 0; i < EVENTS; i++)
      if (ev_comp[i]) ev_used[i] = 1'b0;
  endtask

  function int earliest();
    int found;
    found = -1;
    for (int i = 0; i < EVENTS; i++)
      if (ev_used[i] && (found < 0 || ev_time[i] < ev_time[found])) found = i;
    return found;
  endfunction

  // Keeps an event at least 1 ns from a rising edge, where the model and the DUT would race.
  function automatic longint off_edge(input longint at);
    longint offset = at % PERIOD;
    if (offset < NS) return at - offset + NS;
    if (offset > PERIOD - NS) return at - offset + PERIOD - NS;
    return at;
  endfunction

  // ---- STIMULUS -------------------------------------------------------------------------
  // One pulse request: its settings, what the comparator does in the discharge, and what the
  // host does while busy.
  localparam int NEVER = -10000;
  int     p_code, p_trim, p_pw, p_gap, p_pdis, p_sdis;
  bit     p_random;            // comparator drawn at random at each discharge
  int     p_below_cycle;       // anodic cycle of BELOW, counted back from pw when <= 0; NEVER
  longint p_below_at;          // ps into that cycle
  longint p_hok_after;         // ps from BELOW to HANDOVER_OK; NEVER for none
  int     p_hok_cycle;         // or an anodic cycle and time of its own (p_hok_after unused)
  longint p_hok_at;
  int     p_glitches;
  int     g_signal [4];
  int     g_cycle  [4];
  longint g_at     [4];
  longint g_width  [4];
  bit     p_noise;             // levels outside the discharge, against the comparator's contract
  int     p_hold;              // cycles START stays high
  int     p_idle;              // idle cycles before START
  int     p_changes;
  int     c_cycle  [4];        // cycle after START
  int     c_field  [4];
  int     c_value  [4];
  int     p_starts;
  int     s_cycle  [4];
  int     p_reset_phase;       // a phase_t, or -1 for none
  int     p_reset_step;        // in DISCH: 0 any, 1 after BELOW, 2 after HANDOVER_OK
  int     p_reset_cycles;      // edges while RST_N is low
  bit     p_reset_again;       // a second reset while the first is still held

  // driver
  int     since_start;         // cycles since START rose; -1 before it
  bit     pulse_done;
  bit     reset_armed;
  int     resets = 0, pulses = 0, cycles = 0;
  phase_t phase_before = M_IDLE;
  bit     was_disch = 1'b0;

  task automatic defaults();
    p_code = 63; p_trim = 8; p_pw = 5; p_gap = 2; p_pdis = 3; p_sdis = 2;
    p_random = 1'b0;
    p_below_cycle = 2; p_below_at = 300 * NS;
    p_hok_after = 120 * NS; p_hok_cycle = NEVER; p_hok_at = 0;
    p_glitches = 0;
    p_noise = 1'b0;
    p_hold = 1;
    p_idle = 1;
    p_changes = 0;
    p_starts = 0;
    p_reset_phase = -1; p_reset_step = 0; p_reset_cycles = 1; p_reset_again = 1'b0;
  endtask

  function automatic int draw_count(input int zero, input int few, input int more);
    int roll = pick(0, 99);
    if (roll < zero) return 0;
    if (roll < zero + few) return pick(1, 5);
    if (roll < zero + few + more) return pick(6, 30);
    return pick(31, 255);
  endfunction

  task automatic random_pulse();
    int roll;
    defaults();
    p_code = pick(0, 63);
    p_trim = pick(0, 15);
    roll = pick(0, 99);
    if (roll < 5) p_pw = 0;
    else if (roll < 15) p_pw = 1;
    else if (roll < 30) p_pw = pick(2, 3);
    else if (roll < 70) p_pw = pick(4, 10);
    else if (roll < 96) p_pw = pick(11, 60);
    else p_pw = pick(61, 255);
    p_gap = draw_count(30, 45, 24);
    p_pdis = draw_count(30, 50, 19);
    p_sdis = draw_count(30, 50, 19);
    p_random = 1'b1;
    p_noise = chance(15);
    p_idle = pick(0, 3);
    roll = pick(0, 99);
    p_hold = roll < 85 ? 1 : roll < 95 ? pick(2, 4) : pick(5, 400);
    if (chance(25)) begin
      p_changes = pick(1, 4);
      for (int i = 0; i < p_changes; i++) begin
        c_cycle[i] = pick(1, 40);
        c_field[i] = pick(0, 5);
        c_value[i] = pick(0, 255);
      end
    end
    if (chance(25)) begin
      p_starts = pick(1, 4);
      for (int i = 0; i < p_starts; i++) s_cycle[i] = pick(1, 40);
    end
    if (chance(6)) begin
      p_reset_phase = pick(M_IDLE, M_SHORT);
      p_reset_step = pick(0, 2);
      p_reset_cycles = pick(0, 3);
      p_reset_again = chance(20);
    end
  endtask

  // The comparator's plan for one discharge, from its first edge: BELOW, HANDOVER_OK and glitches.
  task automatic plan_discharge(input longint entry);
    int     below_cycle, hok_cycle, glitches, roll;
    longint below_at, hok_time, width, at;
    bit     hok_own;
    below_cycle = p_below_cycle;
    below_at = p_below_at;
    hok_own = p_hok_cycle != NEVER;
    hok_cycle = p_hok_cycle;
    hok_time = p_hok_at;
    glitches = p_glitches;
    if (p_random) begin
      roll = pick(0, 99);
      if (roll < 10) below_cycle = NEVER;
      else if (roll < 40) begin below_cycle = 1; below_at = pick(1, 60) * NS; end
      else if (roll < 75) begin below_cycle = pick(1, m_pw); below_at = pick(1, 999) * NS; end
      else begin below_cycle = -pick(0, 3); below_at = pick(1, 999) * NS; end
      roll = pick(0, 99);
      hok_own = 1'b0;
      if (roll < 15) p_hok_after = NEVER;
      else if (roll < 70) p_hok_after = pick(50, 300) * NS;
      else if (roll < 85) p_hok_after = pick(300, 3000) * NS;
      else if (roll < 90) p_hok_after = pick(0, 3) * NS;
      else begin
        hok_own = 1'b1;
        hok_cycle = pick(1, m_pw);
        hok_time = roll < 95 ? PERIOD - NS : pick(1, 999) * NS;
      end
      glitches = 0;
      if (chance(20)) begin
        glitches = pick(1, 4);
        for (int i = 0; i < glitches; i++) begin
          g_signal[i] = pick(K_BELOW, K_HOK);
          g_cycle[i] = pick(1, m_pw);
          g_at[i] = pick(1, 999) * NS;
          g_width[i] = pick(1, 3) == 1 ? pick(1, 5) * NS : pick(1, 1500) * NS;
        end
      end
    end

    if (below_cycle != NEVER) begin
      if (below_cycle <= 0) below_cycle += m_pw;
      if (below_cycle < 1) below_cycle = 1;
      at = off_edge(entry + (below_cycle - 1) * PERIOD + below_at);
      post(at, K_BELOW, 1, 1'b1);
      if (!hok_own && p_hok_after != NEVER) post(off_edge(at + p_hok_after), K_HOK, 1, 1'b1);
    end
    if (hok_own) post(off_edge(entry + (hok_cycle - 1) * PERIOD + hok_time), K_HOK, 1, 1'b1);
    for (int i = 0; i < glitches; i++) begin
      at = off_edge(entry + (g_cycle[i] - 1) * PERIOD + g_at[i]);
      width = g_width[i];
      post(at, g_signal[i], 1, 1'b1);
      post(off_edge(at + width), g_signal[i], 0, 1'b1);
    end
  endtask

  // Host inputs at one time in each cycle: START, and the settings, which a host may rewrite
  // at any time (R6).
  task automatic drive_host();
    if (since_start < 0) begin
      if (p_idle > 0) begin
        p_idle--;
        if (chance(50)) {code, trim, pw, gap, pdis, sdis} = {rand32(), rand32()};
        start = 1'b0;
      end else begin
        code = p_code;
        trim = p_trim;
        pw = p_pw;
        gap = p_gap;
        pdis = p_pdis;
        sdis = p_sdis;
        start = 1'b1;
        since_start = 0;
      end
      return;
    end
    since_start++;
    start = since_start < p_hold;
    for (int i = 0; i < p_starts; i++)
      if (s_cycle[i] == since_start) start = 1'b1;
    for (int i = 0; i < p_changes; i++)
      if (c_cycle[i] == since_start)
        case (c_field[i])
          0: code = c_value[i];
          1: trim = c_value[i];
          2: pw = c_value[i];
          3: gap = c_value[i];
          4: pdis = c_value[i];
          default: sdis = c_value[i];
        endcase
    if (since_start > p_hold + 1 && phase == M_IDLE && !start && held == 0 && rst_n && !reset_pending())
      pulse_done = 1'b1;
  endtask

  function automatic bit reset_due();
    if (!reset_armed || phase != phase_t'(p_reset_phase)) return 1'b0;
    if (phase == M_DISCH && p_reset_step == 1) return below;
    if (phase == M_DISCH && p_reset_step == 2) return below && handover_ok;
    return 1'b1;
  endfunction

  function automatic bit disch_next();
    if (!rst_n || held > 0) return 1'b0;
    if (phase == M_CATH) return left == 1 && m_gap == 0 && m_pw > 1;
    if (phase == M_GAP) return left == 1 && m_pw > 1;
    return 1'b0;
  endfunction

  // The comparator clears BELOW and HANDOVER_OK some nanoseconds after COMP_EN falls.
  task automatic clear_comparator(input longint from);
    purge_comparator();
    if (below) post(off_edge(from + pick(1, 60) * NS), K_BELOW, 0, 1'b0);
    if (handover_ok) post(off_edge(from + pick(1, 60) * NS), K_HOK, 0, 1'b0);
  endtask

  task plan_cycle(input longint tick);
    longint at;
    post(tick + HALF, K_FALL, 0, 1'b0);
    post(tick + pick(50, 950) * NS, K_SYNC, 0, 1'b0);

    if (phase == M_DISCH && phase_before != M_DISCH) plan_discharge(tick);
    if (was_disch && phase != M_DISCH) clear_comparator(tick);
    was_disch = (phase == M_DISCH);
    phase_before = phase;

    if (p_noise && phase != M_DISCH && !disch_next()) begin
      if (chance(20)) post(tick + pick(70, 980) * NS, K_BELOW, pick(0, 1), 1'b0);
      if (chance(20)) post(tick + pick(70, 980) * NS, K_HOK, pick(0, 1), 1'b0);
    end
    // BELOW and HANDOVER_OK are low at the edge that enters DISCH: COMP_EN low clears them.
    if (disch_next()) begin
      if (below) post(tick + 990 * NS, K_BELOW, 0, 1'b0);
      if (handover_ok) post(tick + 990 * NS, K_HOK, 0, 1'b0);
    end

    if (reset_due()) begin
      reset_armed = 1'b0;
      at = tick + pick(20, 980) * NS;
      post(at, K_RST, 0, 1'b0);
      at = off_edge(at + p_reset_cycles * PERIOD + pick(10, 990) * NS);
      post(at, K_RST, 1, 1'b0);
      if (p_reset_again) begin
        at = off_edge(at + pick(300, 1500) * NS);
        post(at, K_RST, 0, 1'b0);
        post(off_edge(at + pick(10, 2000) * NS), K_RST, 1, 1'b0);
      end
    end
  endtask

  task apply(input int k, output string what);
    ev_used[k] = 1'b0;
    case (ev_kind[k])
      K_FALL: begin
        clk = 1'b0;
        what = "after the falling edge";
      end
      K_SYNC: begin
        drive_host();
        what = "after the host's inputs";
      end
      K_BELOW: begin
        if (handover_ok) unjudged = $time;
        below = ev_value[k];
        what = ev_value[k] ? "after BELOW rose" : "after BELOW fell";
      end
      K_HOK: begin
        handover_ok = ev_value[k];
        what = ev_value[k] ? "after HANDOVER_OK rose" : "after HANDOVER_OK fell";
      end
      default: begin
        rst_n = ev_value[k];
        if (!rst_n) begin
          resets++;
          if (was_disch) clear_comparator($time);
          was_disch = 1'b0;
          phase_before = M_IDLE;
          model_reset();
          pair_clear();
          what = "after RST_N fell";
        end else begin
          what = "after RST_N rose";
        end
      end
    endcase
  endtask

  // One clock cycle from its rising edge: the model's step, then every event of the cycle,
  // each followed by a check, and a last check just before the next edge.
  task automatic run_cycle();
    longint tick = $time;
    int     k;
    string  what;
    pair_sample();
    clk = 1'b1;
    model_edge();
    cycles++;
    #1 check("after the rising edge");
    plan_cycle(tick);
    forever begin
      k = earliest();
      if (k < 0 || ev_time[k] >= tick + PERIOD - 1) break;
      if (ev_time[k] > $time) #(ev_time[k] - $time);
      apply(k, what);
      #1 check(what);
    end
    #(tick + PERIOD - 1 - $time);
    check("before the rising edge");
    #1;
  endtask

  task automatic run_pulse();
    since_start = -1;
    pulse_done = 1'b0;
    reset_armed = p_reset_phase >= 0;
    pulses++;
    while (!pulse_done) run_cycle();
  endtask

  function automatic bit reset_pending();
    for (int i = 0; i < EVENTS; i++)
      if (ev_used[i] && ev_kind[i] == K_RST) return 1'b1;
    return 1'b0;
  endfunction

  // ---- DIRECTED CASES -------------------------------------------------------------------
  localparam int DIRECTED = 40;

  task automatic directed(input int n);
    defaults();
    case (n)
      0: test_name = "a plain pulse pair";
      1: begin test_name = "pw 1: the anodic cycle forced to the bridge"; p_pw = 1; p_gap = 0; end
      2: begin test_name = "pw 2, BELOW and HANDOVER_OK early"; p_pw = 2; p_below_cycle = 1; p_below_at = 30 * NS; end
      3: begin test_name = "pw 3, BELOW and HANDOVER_OK early"; p_pw = 3; p_below_cycle = 1; p_below_at = 30 * NS; end
      4: begin test_name = "pw 4, BELOW and HANDOVER_OK early"; p_pw = 4; p_below_cycle = 1; p_below_at = 30 * NS; end
      5: begin test_name = "gap 0, pdis 0, sdis 0"; p_gap = 0; p_pdis = 0; p_sdis = 0; end
      6: begin test_name = "pdis 0, sdis 4"; p_pdis = 0; p_sdis = 4; end
      7: begin test_name = "pdis 4, sdis 0"; p_pdis = 4; p_sdis = 0; end
      8: begin test_name = "BELOW never: forced from VSS"; p_pw = 6; p_below_cycle = NEVER; end
      9: begin test_name = "BELOW without HANDOVER_OK: forced from V_LO"; p_pw = 6; p_hok_after = NEVER; end
      10: begin test_name = "pw 50, handover 44 cycles into the anodic phase"; p_pw = 50; p_gap = 10;
                p_below_cycle = 44; p_below_at = 500 * NS; end
      11: begin test_name = "HANDOVER_OK in anodic cycle pw-3"; p_pw = 12; p_below_cycle = -3; p_below_at = 200 * NS; end
      12: begin test_name = "HANDOVER_OK in anodic cycle pw-2"; p_pw = 12; p_below_cycle = -2; p_below_at = 200 * NS; end
      13: begin test_name = "HANDOVER_OK in anodic cycle pw-1"; p_pw = 12; p_below_cycle = -1; p_below_at = 200 * NS; end
      14: begin test_name = "BELOW due only in the last anodic cycle"; p_pw = 12; p_below_cycle = 0; p_below_at = 200 * NS; end
      15: begin test_name = "HANDOVER_OK 1 ns before an edge"; p_pw = 8; p_below_cycle = 2; p_below_at = 500 * NS;
                p_hok_after = 499 * NS; end
      16: begin test_name = "HANDOVER_OK 1 ns after an edge"; p_pw = 8; p_below_cycle = 2; p_below_at = 500 * NS;
                p_hok_after = 501 * NS; end
      17: begin test_name = "a 5 ns BELOW glitch, then BELOW and HANDOVER_OK"; p_pw = 8; p_below_cycle = 4;
                p_glitches = 1; g_signal[0] = K_BELOW; g_cycle[0] = 2; g_at[0] = 400 * NS; g_width[0] = 5 * NS; end
      18: begin test_name = "a HANDOVER_OK glitch between edges"; p_pw = 8; p_below_cycle = 2; p_hok_after = NEVER;
                p_glitches = 1; g_signal[0] = K_HOK; g_cycle[0] = 3; g_at[0] = 300 * NS; g_width[0] = 200 * NS; end
      19: begin test_name = "a HANDOVER_OK glitch across an edge"; p_pw = 8; p_below_cycle = 2; p_hok_after = NEVER;
                p_glitches = 1; g_signal[0] = K_HOK; g_cycle[0] = 3; g_at[0] = 900 * NS; g_width[0] = 200 * NS; end
      20: begin test_name = "HANDOVER_OK falls before the synchroniser takes over"; p_pw = 10; p_below_cycle = 2;
                p_glitches = 1; g_signal[0] = K_HOK; g_cycle[0] = 3; g_at[0] = 100 * NS; g_width[0] = 1400 * NS;
                p_hok_after = NEVER; end
      21: begin test_name = "HANDOVER_OK before BELOW"; p_pw = 10; p_below_cycle = 5; p_hok_cycle = 2;
                p_hok_at = 600 * NS; end
      22: begin test_name = "START while busy, every phase"; p_pw = 4; p_starts = 4;
                s_cycle[0] = 1; s_cycle[1] = 3; s_cycle[2] = 8; s_cycle[3] = 13; end
      23: begin test_name = "START held high: back to back"; p_pw = 3; p_hold = 30; end
      24: begin test_name = "code changed in GAP (R6)"; p_changes = 1; c_cycle[0] = 7; c_field[0] = 0; c_value[0] = 62; end
      25: begin test_name = "pw changed in CATH and back (R6)"; p_changes = 2; c_cycle[0] = 3; c_field[0] = 2; c_value[0] = 9;
                c_cycle[1] = 5; c_field[1] = 2; c_value[1] = 5; end
      26: begin test_name = "trim, gap, pdis and sdis changed while busy (R6)"; p_changes = 4;
                c_cycle[0] = 1; c_field[0] = 1; c_value[0] = 3; c_cycle[1] = 6; c_field[1] = 3; c_value[1] = 0;
                c_cycle[2] = 9; c_field[2] = 4; c_value[2] = 0; c_cycle[3] = 14; c_field[3] = 5; c_value[3] = 9; end
      27: begin test_name = "pw 0: cfg_err and no pulse"; p_pw = 0; end
      28: begin test_name = "counts of 255"; p_pw = 255; p_gap = 255; p_pdis = 255; p_sdis = 255; p_below_cycle = 200; end
      29: begin test_name = "reset in IDLE"; p_reset_phase = M_IDLE; p_idle = 3; end
      30: begin test_name = "reset in the armed cycle"; p_reset_phase = M_ARMED; end
      31: begin test_name = "reset in CATH"; p_reset_phase = M_CATH; p_reset_cycles = 2; end
      32: begin test_name = "reset in GAP"; p_reset_phase = M_GAP; p_reset_cycles = 0; end
      33: begin test_name = "reset in DISCH before BELOW"; p_pw = 8; p_below_cycle = 4; p_reset_phase = M_DISCH; end
      34: begin test_name = "reset in DISCH after BELOW"; p_pw = 8; p_reset_phase = M_DISCH; p_reset_step = 1;
                p_hok_after = NEVER; end
      35: begin test_name = "reset in DISCH after HANDOVER_OK"; p_pw = 8; p_reset_phase = M_DISCH; p_reset_step = 2; end
      36: begin test_name = "reset in BRIDGE"; p_reset_phase = M_BRIDGE; p_reset_cycles = 3; end
      37: begin test_name = "reset in the open PASSIVE cycle"; p_reset_phase = M_OPEN; end
      38: begin test_name = "reset in PASSIVE, again while held"; p_reset_phase = M_PASSIVE; p_reset_again = 1'b1; end
      39: begin test_name = "reset in SHORT"; p_reset_phase = M_SHORT; end
      default: ;
    endcase
  endtask

  // ---- RUN ------------------------------------------------------------------------------
  int checks_before, failures_before;

  task automatic section_report(input string name);
    $display("%s: %0d checks, %0d failures", name, checks - checks_before, failures - failures_before);
    checks_before = checks;
    failures_before = failures;
  endtask

  initial begin
    for (int i = 0; i < EVENTS; i++) ev_used[i] = 1'b0;
    for (int i = 0; i < 27; i++) last_change[i] = -1;
    model_reset();
    pair_clear();
    checks_before = 0;
    failures_before = 0;

    // power-up: RST_N falls before the first edge and rises in the second cycle
    #(PERIOD / 4) rst_n = 1'b0;
    model_reset();
    #1 check("after RST_N fell");
    watching = 1'b1;
    post(2 * PERIOD + 300 * NS, K_RST, 1, 1'b0);
    #(PERIOD - PERIOD / 4 - 1);
    test_name = "power-up";
    while (!rst_n || held > 0) run_cycle();

    for (int n = 0; n < DIRECTED; n++) begin
      directed(n);
      run_pulse();
    end
    section_report("directed cases");

    for (int seed = 1; seed <= SEEDS; seed++) begin
      rng = 32'h9e3779b9 * seed;
      for (int n = 0; n < PULSES; n++) begin
        random_pulse();
        test_name = $sformatf("seed %0d, random pulse %0d (pw %0d)", seed, n, p_pw);
        run_pulse();
      end
      section_report($sformatf("seed %0d", seed));
    end

    for (int i = 0; i < SIGNALS; i++)
      if (failed[i] > 0) $display("failures of %s: %0d", names[i], failed[i]);
    $display("summary: pulses %0d pairs %0d cycles %0d resets %0d checks %0d failures %0d",
             pulses, pairs, cycles, resets, checks, failures);
    $finish;
  end

endmodule
