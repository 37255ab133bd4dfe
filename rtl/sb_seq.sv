// sb_seq: the seven-state stimulus sequencer of sprig-bridge, cathodic phase first.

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
    input  logic       below,        // comparator's first decision, asynchronous
    input  logic       handover_ok,  // comparator: D below V_LO after BELOW, asynchronous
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
  logic       pfirst_q, pfirst_n;    // PASSIVE's first, all-open cycle
  logic       d1en_q, d1en_n;        // DISCH: BELOW moves ELA from VSS to V_LO
  logic       d1m_q, d1m_n;          // keeps A_LO masked to the end of BRIDGE
  logic       hen_q, hen_n;          // enables HANDOVER_OK -> A_HI, to the end of BRIDGE
  logic       ho_q, ho_n;            // registered handover (to the end of BRIDGE)
  logic       nho_q, nho_n;          // sticky no_handover
  logic       frc_q, frc_n;          // last anodic cycle forced to the bridge
  logic       hseen_q, hseen_n;      // HANDOVER_OK sampled in this discharge
  logic       cfg_q, cfg_n;          // sticky cfg_err
  row_t       row_q, row_n;
  logic       hs1, hs2;              // HANDOVER_OK synchroniser
  logic       hflush;                // clears it on entering DISCH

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
    pfirst_n = 1'b0;
    d1en_n   = d1en_q;
    d1m_n    = d1m_q;
    hen_n    = hen_q;
    ho_n     = ho_q;
    nho_n    = accept ? 1'b0 : nho_q;
    frc_n    = frc_q;
    hseen_n  = hseen_q | hs1;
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
          // a one-cycle anodic phase is its own last cycle: forced handover at once
          st_n  = BRIDGE;
          cnt_n = 8'd0;
          ho_n  = 1'b1;
          nho_n = 1'b1;
        end else begin
          st_n   = DISCH;
          cnt_n  = pw_r - 8'd1;
          d1en_n = 1'b1;
          d1m_n  = 1'b1;
          hen_n  = 1'b1;
        end
      end

      DISCH: begin
        cnt_n = cnt_q - 8'd1;
        if (hs2) begin
          // registered handover: ho_async holds through this edge (hen_q stays 1, COMP_EN
          // falls only now)
          st_n   = BRIDGE;
          ho_n   = 1'b1;
          d1en_n = 1'b0;
        end else if (cnt_q == 8'd1) begin
          // last anodic cycle still in DISCH: forced handover, so the pads' charge returns
          // through the electrode
          st_n   = BRIDGE;
          ho_n   = 1'b1;
          frc_n  = 1'b1;
          d1en_n = 1'b0;
        end
      end

      BRIDGE: begin
        if (cnt_q != 8'd0) begin
          cnt_n = cnt_q - 8'd1;
        end else begin
          // A HANDOVER_OK in the two cycles before the forced edge reaches the state only after
          // it, so no_handover is decided here, once every sample up to that edge has been seen
          if (frc_q && !(hseen_q || hs1)) nho_n = 1'b1;
          st_n     = PASSIVE;
          pfirst_n = 1'b1;
          frc_n    = 1'b0;
          d1en_n   = 1'b0;
          d1m_n    = 1'b0;
          hen_n    = 1'b0;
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

  assign hflush = (st_n == DISCH && st_q != DISCH);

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
                 row_n.alo  = 1'b1;            // ELA on VSS until BELOW
                 row_n.rdac = 1'b1;
                 row_n.cen  = 1'b1;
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
      pfirst_q <= 1'b0;
      d1en_q   <= 1'b0;
      d1m_q    <= 1'b0;
      hen_q    <= 1'b0;
      ho_q     <= 1'b0;
      nho_q    <= 1'b0;
      frc_q    <= 1'b0;
      hseen_q  <= 1'b0;
      cfg_q    <= 1'b0;
      row_q    <= ROW_IDLE;
      hs1      <= 1'b0;
      hs2      <= 1'b0;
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
      pfirst_q <= pfirst_n;
      d1en_q   <= d1en_n;
      d1m_q    <= d1m_n;
      hen_q    <= hen_n;
      ho_q     <= ho_n;
      nho_q    <= nho_n;
      frc_q    <= frc_n;
      hseen_q  <= hseen_n & !hflush;
      cfg_q    <= cfg_n;
      row_q    <= row_n;
      hs1      <= handover_ok & below & !hflush;
      hs2      <= hs1 & !hflush;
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
  // DISCH starts with ELA on VSS. The comparator's first decision (BELOW) moves ELA to V_LO at
  // once; its second output (HANDOVER_OK: D below V_LO, armed only after BELOW and a settling
  // delay) hands over to the bridge at once, so a load that cannot carry the current in the
  // discharge loses only a few hundred nanoseconds. The state register follows HANDOVER_OK
  // through two flops; d1m_q and hen_q hold to the end of BRIDGE and COMP_EN falls only as
  // BRIDGE is entered, so each asynchronous term holds until its registered term has taken
  // over and no command glitches.
  logic ho_async, d1_async;
  assign ho_async = handover_ok & below & hen_q;
  assign d1_async = below & d1en_q;

  assign a_hi    = row_q.ahi | ho_async;
  assign a_vl    = (row_q.avl | d1_async) & ~ho_async;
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
