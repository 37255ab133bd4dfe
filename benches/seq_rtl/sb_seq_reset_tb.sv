`timescale 1ps/1ps

// Reset test of sb_seq in four-state simulation: no output may be unknown once RST_N has fallen.
module sb_seq_reset_rig #(
    parameter int          SCENARIO = 0,     // 0 clock running, 1 clock stopped, 2 RST_N low from time 0
    parameter int unsigned SEED     = 1
);

  localparam longint PERIOD = 1_000_000;
  localparam longint NS     = 1000;
  localparam int      CYCLES = 2500;
  localparam int      SHOWN  = 8;

  logic       clk = 1'b0, rst_n, start = 1'b0;
  logic [5:0] code = '0;
  logic [3:0] trim = '0;
  logic [7:0] pw = 8'd4, gap = 8'd1, pdis = 8'd1, sdis = 8'd1;
  logic       below = 1'b0, handover_ok = 1'b0;

  wire        a_hi, a_lo, a_vl, a_dac, r_hi, r_lo, r_dac, dump, comp_en, dac_en;
  wire [5:0]  code_q;
  wire [3:0]  trim_q;
  wire        busy, handover, no_handover, cfg_err;
  wire [2:0]  state;

  sb_seq dut (
    .clk(clk), .rst_n(rst_n), .start(start), .code(code), .trim(trim), .pw(pw), .gap(gap),
    .pdis(pdis), .sdis(sdis), .below(below), .handover_ok(handover_ok),
    .a_hi(a_hi), .a_lo(a_lo), .a_vl(a_vl), .a_dac(a_dac), .r_hi(r_hi), .r_lo(r_lo),
    .r_dac(r_dac), .dump(dump), .comp_en(comp_en), .dac_en(dac_en), .code_q(code_q),
    .trim_q(trim_q), .busy(busy), .state(state), .handover(handover),
    .no_handover(no_handover), .cfg_err(cfg_err)
  );

  int unsigned rng = SEED;

  function int unsigned rand32();
    rng ^= rng << 13;
    rng ^= rng >> 17;
    rng ^= rng << 5;
    return rng;
  endfunction

  function bit chance(input int percent);
    return (rand32() % 100) < percent;
  endfunction

  // ---- SAMPLING -------------------------------------------------------------------------
  int    samples = 0, unknown = 0, shown = 0;
  int    unknown_before = 0;      // outputs unknown just before the first reset: the test's premise
  bit    judged = 1'b0, running = 1'b1;
  string names [17];

  initial begin
    names[0] = "a_hi";     names[1] = "a_lo";     names[2] = "a_vl";     names[3] = "a_dac";
    names[4] = "r_hi";     names[5] = "r_lo";     names[6] = "r_dac";    names[7] = "dump";
    names[8] = "comp_en";  names[9] = "dac_en";   names[10] = "code_q";  names[11] = "trim_q";
    names[12] = "busy";    names[13] = "state";   names[14] = "handover";
    names[15] = "no_handover"; names[16] = "cfg_err";
  end

  task judge(input int which, input logic [5:0] value);
    samples++;
    if (!$isunknown(value)) return;
    unknown++;
    if (shown < SHOWN) begin
      shown++;
      $display("UNKNOWN %0.3f ns, scenario %0d: %s is %b", $time / 1000.0, SCENARIO, names[which], value);
    end
  endtask

  wire [26:0] outs = {a_hi, a_lo, a_vl, a_dac, r_hi, r_lo, r_dac, dump, comp_en, dac_en,
                      code_q, trim_q, busy, state, handover, no_handover, cfg_err};

  task sample();
    if (!judged) return;
    if (!$isunknown(outs)) begin
      samples += 17;
      return;
    end
    judge(0, a_hi);
    judge(1, a_lo);
    judge(2, a_vl);
    judge(3, a_dac);
    judge(4, r_hi);
    judge(5, r_lo);
    judge(6, r_dac);
    judge(7, dump);
    judge(8, comp_en);
    judge(9, dac_en);
    judge(10, code_q);
    judge(11, trim_q);
    judge(12, busy);
    judge(13, state);
    judge(14, handover);
    judge(15, no_handover);
    judge(16, cfg_err);
  endtask

  // every 50 ns, clock or no clock
  initial begin
    #1;
    while (running) begin
      sample();
      #(50 * NS);
    end
  end

  // ---- CLOCK AND FIRST RESET ------------------------------------------------------------
  // Registers start unknown. Scenario 0 runs the clock with RST_N high, then resets mid-cycle;
  // scenario 1 resets with the clock stopped, then starts it; scenario 2 holds RST_N low from
  // time 0.
  longint clock_from;

  initial begin
    case (SCENARIO)
      0: begin
        rst_n = 1'b1;
        clock_from = 0;
        #(3250 * NS) unknown_before = $countbits(outs, 1'bx, 1'bz);
        rst_n = 1'b0;
        judged = 1'b1;
        #1 sample();
        #(2350 * NS - 1) rst_n = 1'b1;
      end
      1: begin
        rst_n = 1'b1;
        clock_from = 4000 * NS;
        #(1250 * NS) unknown_before = $countbits(outs, 1'bx, 1'bz);
        rst_n = 1'b0;
        judged = 1'b1;
        #1 sample();
        #(1350 * NS - 1) rst_n = 1'b1;
      end
      default: begin
        clock_from = 0;
        rst_n = 1'b0;
        judged = 1'b1;
        #1 sample();
        #(2300 * NS - 1) rst_n = 1'b1;
      end
    endcase
  end

  initial begin
    #1;
    #(clock_from + PERIOD - 1);
    repeat (CYCLES) begin
      clk = 1'b1;
      #1 sample();
      #(PERIOD / 2 - 1) clk = 1'b0;
      #1 sample();
      #(PERIOD / 2 - 1);
    end
    running = 1'b0;
  end

  // ---- STIMULUS -------------------------------------------------------------------------
  // Host requests at random, and a comparator that follows COMP_EN: BELOW some time into the
  // discharge, HANDOVER_OK 120 ns later, both cleared 20 ns after COMP_EN falls. Later resets
  // come at random.
  initial begin
    wait (judged);
    forever begin
      @(posedge clk);
      #(20 * NS);
      if (!comp_en) begin
        below = 1'b0;
        handover_ok = 1'b0;
      end else if (!below && chance(40)) begin
        below = 1'b1;
      end else if (below && !handover_ok && chance(60)) begin
        #1 sample();
        #(120 * NS - 1) handover_ok = 1'b1;
      end
      #1 sample();

      #(200 * NS - 1);
      start = !busy && chance(30);
      if (chance(20)) {code, trim} = rand32();
      if (!busy || chance(10)) begin
        pw = 1 + rand32() % 12;
        gap = rand32() % 4;
        pdis = rand32() % 4;
        sdis = rand32() % 4;
      end
      if (chance(3)) pw = 0;
      #1 sample();

      if (rst_n && chance(1)) begin
        #(rand32() % 500 * NS) rst_n = 1'b0;
        #1 sample();
        #((rand32() % 2500 + 10) * NS) rst_n = 1'b1;
        #1 sample();
      end
    end
  end

endmodule


module sb_seq_reset_tb;

  sb_seq_reset_rig #(.SCENARIO(0), .SEED(32'h1234_5678)) running ();
  sb_seq_reset_rig #(.SCENARIO(1), .SEED(32'h2345_6789)) stopped ();
  sb_seq_reset_rig #(.SCENARIO(2), .SEED(32'h3456_789a)) held ();

  initial begin
    wait (!running.running && !stopped.running && !held.running);
    $display("reset summary: samples %0d unknown %0d unknown_before_reset %0d",
             running.samples + stopped.samples + held.samples,
             running.unknown + stopped.unknown + held.unknown,
             running.unknown_before + stopped.unknown_before);
    $finish;
  end

endmodule
