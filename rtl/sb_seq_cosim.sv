// sb_seq_cosim: sb_seq in vectors for ngspice's d_cosim (Verilator, built by `make cosim`).
//
// Bit order. The d_cosim shim maps XSPICE port index 0 to a vector's most significant bit,
// and takes the vectors in the order of Verilator's model header, which sorts ports by
// width class, not by declaration. So the wrapper has one output vector and exactly two
// input vectors of different width classes (din_a 9..16 bits, din_b 17..32 bits): the shim
// sets input bits with a 32-bit int shift, which corrupts bits 31 and up of a 64-bit port,
// so one 48-bit vector cannot work. mk/cosim.mk checks that the generated port list is
// din_a, din_b, dout.
//
// XSPICE d_in, index 0 first (48 bits):
//    0 clk          din_a[15]
//    1 rst_n        din_a[14]   \ ANDed into sb_seq's asynchronous reset:
//    2 guard_n      din_a[13]   / sb_guard's GUARD_N low holds the sequencer in reset
//    3 start        din_a[12]
//    4 below        din_a[11]
//    5 handover_ok  din_a[10]
//    6..11  code[5:0] (code5 first)   din_a[9:4]
//   12..15  trim[3:0] (trim3 first)   din_a[3:0]
//   16..23  pw[7:0]   (pw7 first)     din_b[31:24]
//   24..31  gap[7:0]                  din_b[23:16]
//   32..39  pdis[7:0]                 din_b[15:8]
//   40..47  sdis[7:0]                 din_b[7:0]
// XSPICE d_out, index 0 first (27 bits):
//    0 a_hi  1 a_lo  2 a_vl  3 a_dac  4 r_hi  5 r_lo  6 r_dac  7 dump  8 comp_en  9 dac_en
//   10..15 code_q[5:0] (code_q5 first)   16..19 trim_q[3:0] (trim_q3 first)
//   20 busy  21..23 state[2:0] (state2 first)  24 handover  25 no_handover  26 cfg_err
// i.e. dout = {a_hi, ..., dac_en, code_q, trim_q, busy, state, handover, no_handover, cfg_err}.
//
// dout is all 0 until the first rising clk of each run. The shim reports only bits that
// differ from a table of previous outputs, and that table is static in the library: ngspice
// does not unload the library between runs of one process (reset, alterparam), so a new run
// would start from the last run's table and miss every output that is already 1 (A_LO,
// R_LO in reset). Outputs at 0 first bring the table back to XSPICE's own initial 0. The
// table is also shared by every instance in a deck: use one instance.
// Built with --x-initial 0: every flop starts at 0 (live too), and a RST_N that is low
// from time 0 takes effect at the first rising clk (no negedge is seen at time 0).

module sb_seq_cosim (
    input  logic [15:0] din_a,
    input  logic [31:0] din_b,
    output logic [26:0] dout
);

  logic clk, rst_n, guard_n, start, below, handover_ok;
  logic [5:0] code;
  logic [3:0] trim;
  logic [7:0] pw, gap, pdis, sdis;

  assign {clk, rst_n, guard_n, start, below, handover_ok, code, trim} = din_a;
  assign {pw, gap, pdis, sdis} = din_b;

  logic a_hi, a_lo, a_vl, a_dac, r_hi, r_lo, r_dac, dump, comp_en, dac_en;
  logic [5:0] code_q;
  logic [3:0] trim_q;
  logic busy, handover, no_handover, cfg_err;
  logic [2:0] state;

  sb_seq u_seq (
      .clk        (clk),
      .rst_n      (rst_n & guard_n),
      .start      (start),
      .code       (code),
      .trim       (trim),
      .pw         (pw),
      .gap        (gap),
      .pdis       (pdis),
      .sdis       (sdis),
      .below      (below),
      .handover_ok(handover_ok),
      .a_hi       (a_hi),
      .a_lo       (a_lo),
      .a_vl       (a_vl),
      .a_dac      (a_dac),
      .r_hi       (r_hi),
      .r_lo       (r_lo),
      .r_dac      (r_dac),
      .dump       (dump),
      .comp_en    (comp_en),
      .dac_en     (dac_en),
      .code_q     (code_q),
      .trim_q     (trim_q),
      .busy       (busy),
      .state      (state),
      .handover   (handover),
      .no_handover(no_handover),
      .cfg_err    (cfg_err)
  );

  logic live;  // simulation only: see the note on dout above
  always_ff @(posedge clk) live <= 1'b1;

  assign dout = live ? {a_hi, a_lo, a_vl, a_dac, r_hi, r_lo, r_dac, dump, comp_en, dac_en,
                        code_q, trim_q, busy, state, handover, no_handover, cfg_err} : '0;

endmodule
