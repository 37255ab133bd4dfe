// sb_seq: the seven-state stimulus sequencer of sprig-bridge (architecture, "Sequence").
//
// One biphasic pulse, cathodic first, on a 1 MHz clock:
//   IDLE -> (IDLE, armed: 1 cycle) -> CATH (pw) -> GAP (gap, 0 = skipped)
//        -> DISCH (DISCH-1, DISCH-2) + BRIDGE (pw cycles together) -> PASSIVE (1 open + pdis)
//        -> SHORT (sdis) -> IDLE
// Every command is a flip-flop output (one row per state, registered from the next state),
// except A_HI, A_LO, A_VL and HANDOVER, which also take an asynchronous term on BELOW during
// DISCH. Why asynchronous: the comparator's decision must move ELA within gate delays; a
// clocked path would add up to 3 us of latency, and on a deep load every microsecond of it
// is charge that the anodic phase does not return. Why two flops: BELOW is asynchronous to
// CLK, so the registered state only ever sees it through a two-stage synchroniser
// (bs1 -> bs2), which gives a metastable first stage a whole cycle to settle.
//
// Glitch-free hand-offs: an asynchronous term is masked (or holds the output) by a flag that
// stays constant across the clock edge at which the registered term changes; no command is
// a decode of a multi-bit state that changes at the same edge.
//   a_hi = ahi_q  | (below & rearm_q)                 rearm_q holds to the end of BRIDGE
//   a_vl = (avl_q & ~(below & rearm_q)) | (below & d1en_q)
//   a_lo = alo_q  & ~(below & d1m_q)                  d1m_q holds to the end of BRIDGE
// d1en_q (DISCH-1) and rearm_q (DISCH-2, re-armed) are never 1 together, so the logic's own
// outputs never hold A_HI with A_LO or A_VL, A_LO with A_VL, or R_HI with R_LO.
//
// Start: START high at a rising CLK while not busy (level, not edge: a START held high
// restarts at IDLE). pw = 0 sets cfg_err and starts nothing. Inputs registered at the
// accepted start hold until IDLE; a change while busy is ignored and sets cfg_err (R6).
// code_q and trim_q keep the last accepted values in IDLE (reset clears them).
// Reset: rst_n asserts asynchronously; its release is synchronised (two flops) so that a
// release near a CLK edge (sb_guard's GUARD_N is ANDed in by the wrapper) cannot leave the
// flops half out of reset. START is accepted from the third rising CLK after the release.
// Latency: DISCH-1's BELOW reaches the sub-phase register at the 3rd rising CLK after it
// (2 to 3 us), COMP_EN is low for the next cycle, and the handover is re-armed 3 to 4 us after
// DISCH-1's BELOW; the asynchronous terms move ELA at once in both sub-phases.
// Fault rule: a BELOW that has not reached the synchroniser's second stage by the last anodic
// cycle's edge counts as no handover (forced handover, no_handover = 1), even though its
// asynchronous term has already switched A_HI on.

module sb_seq (
    input  logic       clk,
    input  logic       rst_n,     // asynchronous, active low
    input  logic       start,
    input  logic [5:0] code,
    input  logic [3:0] trim,
    input  logic [7:0] pw,
    input  logic [7:0] gap,
    input  logic [7:0] pdis,
    input  logic [7:0] sdis,
    input  logic       below,     // comparator, asynchronous to clk
    output logic       a_hi,
    output logic       a_lo,
    output logic       a_vl,
    output logic       a_dac,
    output logic       r_hi,
    output logic       r_lo,
    output logic       r_dac,
    output logic       dump,
    output logic       comp_en,
    output logic       dac_en,
    output logic [5:0] code_q,
    output logic [3:0] trim_q,
    output logic       busy,
    output logic [2:0] state,
    output logic       handover,
    output logic       no_handover,
    output logic       cfg_err
);

  typedef enum logic [2:0] {
    IDLE    = 3'd0,
    CATH    = 3'd1,
    GAP     = 3'd2,
    DISCH   = 3'd3,
    BRIDGE  = 3'd4,
    PASSIVE = 3'd5,
    SHORT   = 3'd6
  } st_t;

  // Registered command row, in the order of the architecture's table.
  typedef struct packed {
    logic ahi, alo, avl, adac, rhi, rlo, rdac, dump, cen, daen;
  } row_t;

  localparam row_t ROW_IDLE = '{alo: 1'b1, rlo: 1'b1, default: 1'b0};

  // ---- reset release synchroniser ----------------------------------------------------
  logic rs1, rst_ns;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_ns, rs1} <= 2'b00;
    else        {rst_ns, rs1} <= {rs1, 1'b1};

  // ---- state -------------------------------------------------------------------------
  st_t        st_q, st_n;
  logic [7:0] cnt_q, cnt_n;          // cycles left in the state (anodic: in DISCH+BRIDGE)
  logic       busy_q, busy_n;
  logic       arm_q, arm_n;          // the armed IDLE cycle
  logic       d2_q, d2_n;            // DISCH sub-phase: 0 = DISCH-1, 1 = DISCH-2
  logic       cpoff_q, cpoff_n;      // DISCH-2's one COMP_EN-low cycle (clears BELOW)
  logic       pfirst_q, pfirst_n;    // PASSIVE's first, all-open cycle
  logic       d1en_q, d1en_n;        // enables BELOW -> A_VL, A_LO off (DISCH-1)
  logic       d1m_q, d1m_n;          // keeps A_LO masked across DISCH-1's exit edge
  logic       rearm_q, rearm_n;      // enables BELOW -> A_HI, A_VL off (DISCH-2, re-armed)
  logic       ho_q, ho_n;            // registered handover (to the end of BRIDGE)
  logic       nho_q, nho_n;          // sticky no_handover
  logic       cfg_q, cfg_n;          // sticky cfg_err
  row_t       row_q, row_n;
  logic       bs1, bs2;              // BELOW synchroniser
  logic       bflush;                // clears the synchroniser (next cycle starts afresh)

  logic [5:0] code_r;
  logic [3:0] trim_r;
  logic [7:0] pw_r, gap_r, pdis_r, sdis_r;

  // ---- start and configuration checks ------------------------------------------------
  logic accept, pw_zero, cfg_change;
  assign accept     = start && !busy_q && (pw != 8'd0);
  assign pw_zero    = start && !busy_q && (pw == 8'd0);
  assign cfg_change = busy_q && ({code, trim, pw, gap, pdis, sdis} !=
                                 {code_r, trim_r, pw_r, gap_r, pdis_r, sdis_r});

  // ---- next state --------------------------------------------------------------------
  always_comb begin
    st_n     = st_q;
    cnt_n    = cnt_q;
    busy_n   = busy_q;
    arm_n    = 1'b0;
    d2_n     = d2_q;
    cpoff_n  = 1'b0;
    pfirst_n = 1'b0;
    d1en_n   = d1en_q;
    d1m_n    = d1m_q;
    rearm_n  = rearm_q;
    ho_n     = ho_q;
    nho_n    = accept ? 1'b0 : nho_q;
    cfg_n    = accept ? 1'b0 : (cfg_q || pw_zero || cfg_change);

    unique case (st_q)
      IDLE: begin
        if (arm_q) begin
          st_n  = CATH;
          cnt_n = pw_r - 8'd1;
        end else if (accept) begin
          arm_n  = 1'b1;
          busy_n = 1'b1;
        end
      end

      CATH, GAP: begin
        if (cnt_q != 8'd0) begin
          cnt_n = cnt_q - 8'd1;
        end else if (st_q == CATH && gap_r != 8'd0) begin
          st_n  = GAP;
          cnt_n = gap_r - 8'd1;
        end else if (pw_r == 8'd1) begin
          // A one-cycle anodic phase is its own last cycle: forced handover at once.
          st_n  = BRIDGE;
          cnt_n = 8'd0;
          ho_n  = 1'b1;
          nho_n = 1'b1;
        end else begin
          st_n   = DISCH;
          cnt_n  = pw_r - 8'd1;
          d2_n   = 1'b0;
          d1en_n = 1'b1;
          d1m_n  = 1'b1;
          rearm_n = 1'b0;
        end
      end

      DISCH: begin
        cnt_n = cnt_q - 8'd1;
        if (d2_q && rearm_q && bs2) begin
          // Registered handover: takes over from the asynchronous term, which holds
          // through this edge (rearm_q stays 1, COMP_EN falls only now).
          st_n   = BRIDGE;
          ho_n   = 1'b1;
          d1en_n = 1'b0;
        end else if (cnt_q == 8'd1) begin
          // Last anodic cycle still in DISCH: forced handover, pads' charge returns
          // through the electrode.
          st_n   = BRIDGE;
          ho_n   = 1'b1;
          nho_n  = 1'b1;
          d1en_n = 1'b0;
        end else if (!d2_q && bs2) begin
          // DISCH-1 -> DISCH-2 on the synchronised BELOW; COMP_EN low for one cycle.
          // d1en_q stays 1 through this edge so that A_VL and A_LO hold without glitch.
          d2_n    = 1'b1;
          cpoff_n = 1'b1;
        end else if (cpoff_q) begin
          // End of the COMP_EN-low cycle. BELOW has been held low by it (no strobe can
          // set the latch), so it is stable here; re-arm only if it has indeed cleared, so
          // that the old BELOW of DISCH-1 can never cause the handover.
          d1en_n  = 1'b0;
          rearm_n = !below;
        end
      end

      BRIDGE: begin
        if (cnt_q != 8'd0) begin
          cnt_n = cnt_q - 8'd1;
        end else begin
          st_n     = PASSIVE;
          pfirst_n = 1'b1;
          d2_n     = 1'b0;
          d1en_n   = 1'b0;
          d1m_n    = 1'b0;
          rearm_n  = 1'b0;
          ho_n     = 1'b0;
        end
      end

      PASSIVE, SHORT: begin
        if (st_q == PASSIVE && pfirst_q && pdis_r != 8'd0) begin
          cnt_n = pdis_r - 8'd1;
        end else if (st_q == PASSIVE && !pfirst_q && cnt_q != 8'd0) begin
          cnt_n = cnt_q - 8'd1;
        end else if (st_q == SHORT && cnt_q != 8'd0) begin
          cnt_n = cnt_q - 8'd1;
        end else if (st_q == PASSIVE && sdis_r != 8'd0) begin
          st_n  = SHORT;
          cnt_n = sdis_r - 8'd1;
        end else begin
          st_n   = IDLE;
          busy_n = 1'b0;
        end
      end

      default: begin  // unused encoding 7: back to IDLE
        st_n   = IDLE;
        busy_n = 1'b0;
      end
    endcase
  end

  assign bflush = cpoff_n || (st_n == DISCH && st_q != DISCH);

  // ---- command row of the next state ---------------------------------------------------
  always_comb begin
    row_n = '0;
    unique case (st_n)
      IDLE:    if (arm_n) begin row_n.ahi = 1'b1; row_n.rhi = 1'b1; row_n.dump = 1'b1;
                                row_n.daen = 1'b1; end
               else row_n = ROW_IDLE;
      CATH:    begin row_n.adac = 1'b1; row_n.rhi = 1'b1; row_n.daen = 1'b1; end
      GAP:     begin row_n.dump = 1'b1; row_n.daen = 1'b1; end
      DISCH:   begin
                 row_n.alo  = !d2_n;           // DISCH-1: ELA on VSS
                 row_n.avl  = d2_n;            // DISCH-2: ELA on V_LO
                 row_n.rdac = 1'b1;
                 row_n.cen  = !cpoff_n;
                 row_n.daen = 1'b1;
               end
      BRIDGE:  begin row_n.ahi = 1'b1; row_n.rdac = 1'b1; row_n.daen = 1'b1; end
      PASSIVE: row_n.rlo = !pfirst_n;          // first cycle all open
      SHORT:   begin row_n.alo = 1'b1; row_n.rlo = 1'b1; end
      default: row_n = ROW_IDLE;
    endcase
  end

  // ---- registers -----------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_ns) begin
    if (!rst_ns) begin
      st_q     <= IDLE;
      cnt_q    <= '0;
      busy_q   <= 1'b0;
      arm_q    <= 1'b0;
      d2_q     <= 1'b0;
      cpoff_q  <= 1'b0;
      pfirst_q <= 1'b0;
      d1en_q   <= 1'b0;
      d1m_q    <= 1'b0;
      rearm_q  <= 1'b0;
      ho_q     <= 1'b0;
      nho_q    <= 1'b0;
      cfg_q    <= 1'b0;
      row_q    <= ROW_IDLE;
      bs1      <= 1'b0;
      bs2      <= 1'b0;
      code_r   <= '0;
      trim_r   <= '0;
      pw_r     <= '0;
      gap_r    <= '0;
      pdis_r   <= '0;
      sdis_r   <= '0;
    end else begin
      st_q     <= st_n;
      cnt_q    <= cnt_n;
      busy_q   <= busy_n;
      arm_q    <= arm_n;
      d2_q     <= d2_n;
      cpoff_q  <= cpoff_n;
      pfirst_q <= pfirst_n;
      d1en_q   <= d1en_n;
      d1m_q    <= d1m_n;
      rearm_q  <= rearm_n;
      ho_q     <= ho_n;
      nho_q    <= nho_n;
      cfg_q    <= cfg_n;
      row_q    <= row_n;
      // The synchroniser is flushed on entering DISCH and on entering the COMP_EN-low
      // cycle, so that a BELOW already acted on is never seen again by the registered
      // handover (it would otherwise stay in bs1/bs2 for two more edges).
      bs1      <= below & !bflush;
      bs2      <= bs1 & !bflush;
      if (accept) begin
        code_r <= code;
        trim_r <= trim;
        pw_r   <= pw;
        gap_r  <= gap;
        pdis_r <= pdis;
        sdis_r <= sdis;
      end
    end
  end

  // ---- outputs -------------------------------------------------------------------------
  logic ho_async, d1_async;
  assign ho_async = below & rearm_q;   // DISCH-2 handover, ahead of the synchroniser
  assign d1_async = below & d1en_q;    // DISCH-1: ELA from VSS to V_LO

  assign a_hi    = row_q.ahi | ho_async;
  assign a_vl    = (row_q.avl & ~ho_async) | d1_async;
  assign a_lo    = row_q.alo & ~(below & d1m_q);
  assign a_dac   = row_q.adac;
  assign r_hi    = row_q.rhi;
  assign r_lo    = row_q.rlo;
  assign r_dac   = row_q.rdac;
  assign dump    = row_q.dump;
  assign comp_en = row_q.cen;
  assign dac_en  = row_q.daen;

  assign code_q      = code_r;
  assign trim_q      = trim_r;
  assign busy        = busy_q;
  assign state       = st_q;
  assign handover    = ho_q | ho_async;
  assign no_handover = nho_q;
  assign cfg_err     = cfg_q;

endmodule
