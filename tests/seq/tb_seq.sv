// Self-checking bench of the Jerit sequencer (rtl/jerit_seq.sv, or its gate netlist build/seq/seq.v).
// Prints "N passed, M failed" and ends with $fatal when a check fails.
//   RTL:  iverilog -g2012 -o tb.vvp tests/seq/tb_seq.sv rtl/jerit_seq_cells.sv rtl/jerit_seq.sv
//   gate: add -DGATE_LEVEL -DFUNCTIONAL -DUNIT_DELAY=#1 with build/seq/seq.v and the kit's Verilog models.
// The RTL's delay element carries the kit cell's typical delay, so the RTL run checks DIS's window. The kit's
// functional models give every flop and latch 1 ns and every gate and delay cell none: the gate run uses a
// 20 ns clock and checks order only (delay windows open down to 0).
// DONE comes from a model of ctl_drv's DONE tree: it rises TD_R after SAE rises (unless the bench withholds it,
// as for a latch that never decides) and falls TD_F after SAE falls. The macro's VALID is that DONE itself (the
// tree takes SAE as an input): the sequencer has no VALID output, and the bench checks DONE's effect on MLPRE.
`timescale 1ns / 1ps

module tb_seq;
`ifdef GATE_LEVEL
  localparam real T = 20.0;     // clock period
  localparam real DQ = 1.0;     // flop and latch delay of the functional models
  localparam real DD_MIN = 0.0;
`else
  localparam real T = 2.0;
  localparam real DQ = 0.0;
  localparam real DD_MIN = 0.5;
`endif
  localparam real DD_MAX = 1.0;  // headers off to DIS rise
  localparam real TD_R = 0.35 * T;   // SAE rise to DONE rise: the latches' decision and the tree (0.7 ns at 2 ns)
  localparam real TD_F = 0.15 * T;   // SAE fall to DONE fall: the tree's last gate takes SAE, so it is shorter in the
                                     // macro; a later fall is the harder case for MLPRE at a back-to-back edge
  localparam real TIN = 0.2;     // inputs change 200 ps after the rising edge
  localparam real TOL = 0.05;    // a gate's delay in the RTL (zero) and in the functional models (zero)
  localparam int SOFT = 4, WAKE = 14;

  logic CLK = 1'b0, RST_N = 1'b1, PD = 1'b1, WE = 1'b0, SEARCH = 1'b0, DONE = 1'b0;
  wire HDR_WK_N, HDR_N, DIS, ISO, CKW, CKK, WLEN, WREN, MLPRE, SAE, READY, ERR;

  jerit_seq dut (.*);

  wire [11:0] outs = {HDR_WK_N, HDR_N, DIS, ISO, CKW, CKK, WLEN, WREN, MLPRE, SAE, READY, ERR};
  // outputs that a refused request must not change (the gated clocks and WLEN are counted apart)
  wire [7:0] state = {HDR_WK_N, HDR_N, DIS, ISO, WREN, MLPRE, SAE, READY};

  // ---- the DONE tree's model: answers each rise of SAE unless done_en is 0 ----
  bit done_en = 1'b1;
  always @(posedge SAE) if (done_en) DONE <= #(TD_R) 1'b1;
  always @(negedge SAE) DONE <= #(TD_F) 1'b0;

  int passed = 0, failed = 0;
  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  // ---- clock: runs while clk_run; a stop holds CLK low from the next falling edge ----
  bit clk_run = 1'b1;
  int ne = 0;                      // rising edges so far
  realtime te [0:4095];            // time of each rising edge
  initial forever begin
    #(T / 2);
    if (CLK) CLK = 1'b0;
    else if (clk_run) begin
      CLK = 1'b1;
      ne = ne + 1;
      te[ne] = $realtime;
    end
  end

  // ---- time of the last rise and fall of each output, and pulse counts ----
  `define TIMES(s) realtime s``_r = -1.0, s``_f = -1.0; \
    always @(posedge s) s``_r = $realtime; \
    always @(negedge s) s``_f = $realtime;
  `TIMES(HDR_WK_N) `TIMES(HDR_N) `TIMES(DIS) `TIMES(ISO) `TIMES(CKW) `TIMES(CKK) `TIMES(WLEN)
  `TIMES(WREN) `TIMES(MLPRE) `TIMES(SAE) `TIMES(READY) `TIMES(ERR) `TIMES(DONE)
  int n_ckw = 0, n_ckk = 0, n_pre = 0, n_wlen = 0;
  always @(posedge CKW) n_ckw++;
  always @(posedge CKK) n_ckk++;
  always @(negedge MLPRE) n_pre++;
  always @(posedge WLEN) n_wlen++;

  // ---- properties watched the whole run ----
  int v_wlen_clk = 0, v_wlen_wren = 0, v_gclk = 0, v_dis = 0, v_pre = 0, v_unknown = 0;
  bit watch = 1'b0;                // set once reset has been applied
  always @(posedge WLEN) begin
    if (CLK) v_wlen_clk++;          // WLEN may rise only while CLK is low
    if (!WREN) v_wlen_wren++;       // and only inside WREN
  end
  always @(negedge WREN) #0 if (WLEN) v_wlen_wren++;
  always @(posedge CKW or posedge CKK) if (!CLK) v_gclk++;
  always @(posedge DIS) if (watch && (!HDR_WK_N || !HDR_N)) v_dis++;   // DIS never meets a header on
  always @(posedge MLPRE) if (watch && done_en && SAE && DONE !== 1'b1) v_pre++;  // nor MLPRE in a race
  always @(posedge CLK) if (watch) #(T / 4) if ($isunknown(outs)) v_unknown++;

  // ---- stimulus helpers ----
  // drive(we, se, pd): after the next rising edge (+TIN), set the inputs; they are sampled at the
  // edge after that, whose number is ne + 1 when the task returns.
  task automatic drive(input logic we, input logic se, input logic pd);
    @(posedge CLK);
    #(TIN);
    WE = we;
    SEARCH = se;
    PD = pd;
  endtask
  task automatic idle(input int n);
    repeat (n) drive(1'b0, 1'b0, PD);
  endtask
  // wait until frac periods after rising edge e
  task automatic at(input int e, input real frac);
    while (ne < e) @(posedge CLK);
    if (te[e] + frac * T > $realtime) #(te[e] + frac * T - $realtime);
  endtask
  function automatic bit in_win(input real t, input real t0, input real lo, input real hi);
    return (t >= t0 + lo - 1e-6) && (t <= t0 + hi + 1e-6);
  endfunction

  // OFF: headers open, clamp on, isolated, idle lines
  task automatic check_off(input string when);
    check(outs === {1'b1, 1'b1, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0},
          $sformatf("%s: OFF state (HDR_WK_N HDR_N DIS ISO CKW CKK WLEN WREN MLPRE SAE READY ERR = %b)",
                    when, outs));
  endtask

  // wake from OFF with PD low at the next sampled edge; checks the counts; returns w0
  task automatic wake(output int w0, input string when);
    drive(1'b0, 1'b0, 1'b0);
    w0 = ne + 1;
    at(w0 + WAKE, 0.75);
    check(in_win(HDR_WK_N_f, te[w0], 0, DQ + TOL), $sformatf("%s: HDR_WK_N falls at w0", when));
    check(in_win(DIS_f, te[w0], 0, DQ + TOL), $sformatf("%s: DIS falls at w0", when));
    check(in_win(HDR_N_f, te[w0 + SOFT], 0, DQ + TOL), $sformatf("%s: HDR_N falls at w0+SOFT", when));
    check(in_win(ISO_f, te[w0 + WAKE], 0, DQ + TOL), $sformatf("%s: ISO falls at w0+WAKE", when));
    check(in_win(READY_r, te[w0 + WAKE], 0, DQ + TOL), $sformatf("%s: READY rises at w0+WAKE", when));
    check({HDR_WK_N, HDR_N, DIS, ISO, READY, ERR} === 6'b000010, $sformatf("%s: awake", when));
  endtask

  // a request refused at edge j: ERR for one cycle, nothing else changes (of the outputs in keep;
  // a search in its second cycle goes on, so its lines are left out there)
  localparam logic [7:0] ALL = '1, NOT_SEARCH = 8'b11111_001;
  task automatic refused(input logic we, input logic se, input string what, input logic [7:0] keep = ALL);
    logic [7:0] prev;
    int j, c_w, c_k, c_l;
    drive(we, se, PD);
    j = ne + 1;
    at(j - 1, 0.75);
    prev = state;
    c_w = n_ckw; c_k = n_ckk; c_l = n_wlen;
    drive(1'b0, 1'b0, PD);
    at(j, 0.75);
    check(ERR === 1'b1 && in_win(ERR_r, te[j], 0, DQ + TOL), $sformatf("%s: ERR after the edge", what));
    check((state & keep) === (prev & keep), $sformatf("%s: nothing else changes (%b -> %b)", what, prev, state));
    check(n_ckw == c_w && n_ckk == c_k && n_wlen == c_l, $sformatf("%s: no CKW, CKK or WLEN pulse", what));
    at(j + 1, 0.75);
    check(ERR === 1'b0, $sformatf("%s: ERR for one cycle only", what));
  endtask

  // from READY: power down, wake at w0 and power down again at edge w0+c (PD for that one edge), then wake at
  // once at w0' = w0+c+1 with CLK running: the headers, ISO and READY follow w0', not the first wake's count
  task automatic power_cycle_at(input int c, input string what);
    int n0, w1, w2;
    drive(1'b0, 1'b0, 1'b1);
    n0 = ne + 1;
    drive(1'b0, 1'b0, 1'b0);
    w1 = ne + 1;
    idle(c - 1);
    drive(1'b0, 1'b0, 1'b1);
    n0 = ne + 1;
    drive(1'b0, 1'b0, 1'b0);
    w2 = ne + 1;
    if (n0 != w1 + c || w2 != n0 + 1)
      $fatal(1, "tb_seq: %s: the bench's sequence is wrong (w0 %0d, PD %0d, w0' %0d)", what, w1, n0, w2);
    at(w2, 0.75);
    check(HDR_WK_N === 1'b0 && HDR_N === 1'b1 && READY === 1'b0 && ISO === 1'b1,
          $sformatf("%s: at w0' only the weak header is on", what));
    at(w2 + WAKE, 0.75);
    check(in_win(HDR_N_f, te[w2 + SOFT], 0, DQ + TOL), $sformatf("%s: HDR_N falls at w0'+SOFT", what));
    check(in_win(READY_r, te[w2 + WAKE], 0, DQ + TOL) && in_win(ISO_f, te[w2 + WAKE], 0, DQ + TOL),
          $sformatf("%s: READY and ISO at w0'+WAKE", what));
  endtask

  int w0, k, j, n, c0, c1, m0;
  initial begin
    // ---------------- reset ----------------
    #(0.1);
    RST_N = 1'b0;
    #(0.2);
    watch = 1'b1;
    idle(3);                              // clocked in reset with PD high
    at(ne, 0.75);
    check(!$isunknown(outs), "reset: no output X or Z");
    check_off("reset");
    RST_N = 1'b1;
    idle(3);
    at(ne, 0.75);
    check_off("PD held after reset");

    // ---------------- requests before READY ----------------
    refused(1'b1, 1'b0, "WE in OFF");

    // ---------------- wake ----------------
    wake(w0, "first wake");
    // a request while waking: start a second power cycle and ask during the ramp
    drive(1'b0, 1'b0, 1'b1);
    n = ne + 1;
    at(n, 0.1);
    clk_run = 1'b0;                       // host stops CLK after the power-down edge
    #(4 * T);
    check_off("power-down from idle");
    clk_run = 1'b1;
    drive(1'b0, 1'b0, 1'b0);
    w0 = ne + 1;
    idle(2);
    refused(1'b0, 1'b1, "SEARCH while waking");
    refused(1'b1, 1'b0, "WE while waking");
    at(w0 + WAKE, 0.75);
    check(in_win(READY_r, te[w0 + WAKE], 0, DQ + TOL), "wake with refused requests: READY at w0+WAKE");
    check(in_win(HDR_N_f, te[w0 + SOFT], 0, DQ + TOL), "wake with refused requests: HDR_N at w0+SOFT");

    // ---------------- write ----------------
    c0 = n_ckw; c1 = n_ckk;
    drive(1'b1, 1'b0, 1'b0);
    k = ne + 1;
    idle(2);
    at(k + 2, 0.75);
    check(in_win(WREN_r, te[k], 0, DQ + TOL), "write: WREN rises after edge k");
    check(in_win(WLEN_r, te[k], T / 2, T / 2 + TOL), "write: WLEN rises at the falling edge of cycle k");
    check(in_win(WLEN_f, te[k + 1], 0, TOL), "write: WLEN falls with edge k+1");
    check(in_win(WREN_f, te[k + 1], 0, DQ + TOL) && WREN_f >= WLEN_f, "write: WREN falls after WLEN, at k+1");
    check(WREN_r <= WLEN_r, "write: WREN rises before WLEN");
    check(n_ckw - c0 == 1 && n_ckk == c1, "write: one CKW pulse, no CKK");
    check(in_win(CKW_r, te[k], 0, TOL) && in_win(CKW_f, te[k], T / 2, T / 2 + TOL), "write: CKW is the high phase of edge k");
    check(SAE === 1'b0 && MLPRE === 1'b1 && ERR === 1'b0, "write: search lines idle, no ERR");
    // two writes back to back: WREN stays high, two WLEN and CKW pulses
    c0 = n_ckw; m0 = n_wlen;
    drive(1'b1, 1'b0, 1'b0);
    k = ne + 1;
    drive(1'b1, 1'b0, 1'b0);
    idle(2);
    at(k + 3, 0.5);
    check(in_win(WREN_r, te[k], 0, DQ + TOL) && in_win(WREN_f, te[k + 2], 0, DQ + TOL),
          "two writes: WREN high from k to k+2");
    check(n_ckw - c0 == 2 && n_wlen - m0 == 2, "two writes: two CKW and two WLEN pulses");

    // ---------------- search ----------------
    c0 = n_ckw; c1 = n_ckk; m0 = n_pre;
    drive(1'b0, 1'b1, 1'b0);
    k = ne + 1;
    idle(3);
    at(k + 3, 0.75);
    check(in_win(MLPRE_f, te[k], 0, DQ + TOL), "search: MLPRE falls after edge k");
    check(in_win(SAE_r, te[k + 1], 0, DQ + TOL), "search: SAE rises after edge k+1");
    check(in_win(DONE_r, SAE_r, TD_R - TOL, TD_R + TOL), "search: the DONE model answers SAE");
    check(MLPRE_r >= DONE_r && in_win(MLPRE_r, DONE_r, 0, TOL),
          $sformatf("search: MLPRE rises after DONE (%0.3f ns)", MLPRE_r - DONE_r));
    check(SAE === 1'b1 && MLPRE === 1'b1, "search: SAE holds, MLPRE up");
    check(n_ckk - c1 == 1 && n_ckw == c0, "search: one CKK pulse, no CKW");
    check(in_win(CKK_r, te[k], 0, TOL) && in_win(CKK_f, te[k], T / 2, T / 2 + TOL), "search: CKK is the high phase of edge k");
    check(n_pre - m0 == 1, "search: one race (MLPRE low once)");

    // ---------------- a search whose DONE never comes (no VALID): the race ends at k+2 ----------------
    done_en = 1'b0;
    drive(1'b0, 1'b1, 1'b0);
    k = ne + 1;
    drive(1'b0, 1'b0, 1'b0);
    at(k + 1, 0.9);
    check(SAE === 1'b1 && MLPRE === 1'b0, "no DONE: SAE up, MLPRE still low at the end of cycle k+1");
    at(k + 3, 0.75);
    check(in_win(MLPRE_r, te[k + 2], 0, DQ + TOL), "no DONE: MLPRE rises at edge k+2");
    check(SAE === 1'b1, "no DONE: SAE holds");
    done_en = 1'b1;
    // the next search runs as usual
    drive(1'b0, 1'b1, 1'b0);
    k = ne + 1;
    idle(2);
    at(k + 2, 0.75);
    check(in_win(SAE_f, te[k], 0, DQ + TOL) && in_win(SAE_r, te[k + 1], 0, DQ + TOL) && MLPRE === 1'b1
          && in_win(MLPRE_r, DONE_r, 0, TOL), "after a missing DONE: the next search's race ends with DONE");

    // ---------------- refusals while READY, with a search's SAE held ----------------
    refused(1'b1, 1'b1, "WE with SEARCH");
    // a request in a search's second cycle
    c0 = n_ckw; c1 = n_ckk;
    drive(1'b0, 1'b1, 1'b0);
    k = ne + 1;
    refused(1'b1, 1'b0, "WE in a search's second cycle", NOT_SEARCH);   // sampled at k+1
    check(in_win(SAE_r, te[k + 1], 0, DQ + TOL), "the search goes on: SAE at k+1");
    drive(1'b0, 1'b1, 1'b0);
    k = ne + 1;
    drive(1'b0, 1'b1, 1'b0);                                 // SEARCH at k+1: refused
    j = ne + 1;
    drive(1'b0, 1'b0, 1'b0);
    at(j, 0.75);
    check(ERR === 1'b1, "SEARCH in a search's second cycle: ERR");
    check(n_ckk - c1 == 2 && n_ckw == c0, "requests in a search's second cycle: no CKW or CKK pulse");

    // ---------------- write after a search: SAE falls, MLPRE stays up ----------------
    idle(1);
    m0 = n_pre;
    drive(1'b1, 1'b0, 1'b0);
    k = ne + 1;
    idle(1);
    at(k, 0.75);
    check(in_win(SAE_f, te[k], 0, DQ + TOL) && SAE === 1'b0, "write after search: SAE falls at the accepting edge");
    check(n_pre == m0 && MLPRE === 1'b1, "write after search: no race");

    // ---------------- two searches two cycles apart: DONE still high at the second accepting edge ----------------
    m0 = n_pre;
    drive(1'b0, 1'b1, 1'b0);
    k = ne + 1;
    drive(1'b0, 1'b0, 1'b0);
    drive(1'b0, 1'b1, 1'b0);
    at(k + 2, (DQ + TD_F / 2) / T);           // after MLPRE's fall, before DONE's
    SEARCH = 1'b0;
    check(DONE === 1'b1 && MLPRE === 1'b0, "back-to-back: MLPRE low at edge k+2 while the first DONE is still high");
    check(in_win(MLPRE_f, te[k + 2], 0, DQ + TOL), "back-to-back: MLPRE falls after edge k+2");
    check(in_win(SAE_f, te[k + 2], 0, DQ + TOL), "back-to-back: SAE falls after edge k+2");
    at(k + 3, 0.75);
    check(in_win(SAE_r, te[k + 3], 0, DQ + TOL), "back-to-back: SAE rises after edge k+3");
    check(in_win(MLPRE_r, DONE_r, 0, TOL) && DONE_r > te[k + 3], "back-to-back: MLPRE rises with the second DONE");
    check(n_pre - m0 == 2, "back-to-back: one race for each search (MLPRE low twice)");


    // ---------------- power-down after a write, CLK stopped after edge n ----------------
    drive(1'b1, 1'b0, 1'b0);
    drive(1'b0, 1'b0, 1'b1);
    n = ne + 1;
    at(n, 0.1);
    clk_run = 1'b0;
    #(3 * T);
    check(ne == n, "power-down: no edge after n");
    check(in_win(ISO_r, te[n], 0, DQ + TOL) && in_win(READY_f, te[n], 0, DQ + TOL), "power-down: ISO up, READY down at n");
    check(in_win(HDR_WK_N_r, te[n], 0, DQ + TOL) && in_win(HDR_N_r, te[n], 0, DQ + TOL), "power-down: headers off at n");
    check(in_win(WREN_f, te[n], 0, DQ + TOL), "power-down: WREN falls at n");
    check(in_win(DIS_r, (HDR_N_r > HDR_WK_N_r) ? HDR_N_r : HDR_WK_N_r, DD_MIN, DD_MAX),
          $sformatf("power-down: DIS %0.3f ns after the headers", DIS_r - HDR_N_r));
    check_off("power-down after a write");

    // ---------------- PD in a search's second cycle: taken at the next edge ----------------
    clk_run = 1'b1;
    wake(w0, "second wake");
    drive(1'b0, 1'b1, 1'b0);
    k = ne + 1;
    drive(1'b0, 1'b0, 1'b1);             // PD at k+1 (busy)
    drive(1'b0, 1'b0, 1'b0);             // and low again at k+2
    at(k + 1, 0.75);
    check(READY === 1'b1 && HDR_N === 1'b0 && SAE === 1'b1, "PD at a search's second edge: deferred");
    at(k + 2, 0.1);
    clk_run = 1'b0;
    #(3 * T);
    check(in_win(HDR_WK_N_r, te[k + 2], 0, DQ + TOL) && in_win(SAE_f, te[k + 2], 0, DQ + TOL),
          "PD at a search's second edge: taken at k+2");
    check_off("power-down after a search");

    // ---------------- aborted wakes (weak header on; both on), then a full one ----------------
    clk_run = 1'b1;
    drive(1'b0, 1'b0, 1'b0);
    w0 = ne + 1;
    idle(1);
    drive(1'b0, 1'b0, 1'b1);              // PD at w0+2: only the weak section is on
    n = ne + 1;
    at(n, 0.1);
    clk_run = 1'b0;
    #(3 * T);
    check(in_win(HDR_WK_N_r, te[n], 0, DQ + TOL), "wake aborted in soft-start: HDR_WK_N off at n");
    check(in_win(DIS_r, HDR_WK_N_r, DD_MIN, DD_MAX),
          $sformatf("wake aborted in soft-start: DIS %0.3f ns after HDR_WK_N", DIS_r - HDR_WK_N_r));
    check_off("wake aborted in soft-start");
    clk_run = 1'b1;
    drive(1'b0, 1'b0, 1'b0);
    w0 = ne + 1;
    idle(SOFT + 1);                       // main header on
    drive(1'b0, 1'b0, 1'b1);
    n = ne + 1;
    at(n, 0.1);
    clk_run = 1'b0;
    #(3 * T);
    check(in_win(DIS_r, HDR_N_r, DD_MIN, DD_MAX), "aborted wake: DIS after the headers");
    check_off("aborted wake");
    clk_run = 1'b1;
    wake(w0, "wake after an aborted wake");

    // ---------------- PD at the edge before w0+SOFT or w0+WAKE, and a new wake at the next edge ----------------
    // the count's decodes for that next edge are already registered: the new wake must start from zero
    power_cycle_at(SOFT - 1, "PD at w0+SOFT-1");
    power_cycle_at(WAKE - 1, "PD at w0+WAKE-1");

    // ---------------- asynchronous reset with CLK stopped ----------------
    drive(1'b0, 1'b1, 1'b0);
    idle(2);
    at(ne, 0.6);
    clk_run = 1'b0;
    check(SAE === 1'b1, "before reset: SAE held");
    #(T);
    RST_N = 1'b0;
    #(3.0);
    check_off("asynchronous reset");
    PD = 1'b1;
    #(T);
    RST_N = 1'b1;

    // ---------------- summary ----------------
    check(v_wlen_clk == 0, $sformatf("WLEN never rises while CLK is high (%0d)", v_wlen_clk));
    check(v_wlen_wren == 0, $sformatf("WLEN only inside WREN (%0d)", v_wlen_wren));
    check(v_gclk == 0, $sformatf("CKW and CKK only in a high phase (%0d)", v_gclk));
    check(v_dis == 0, $sformatf("DIS never rises with a header on (%0d)", v_dis));
    check(v_pre == 0, $sformatf("MLPRE never rises in a race before DONE (%0d)", v_pre));
    check(v_unknown == 0, $sformatf("no output X or Z after reset (%0d edges)", v_unknown));
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tb_seq: %0d checks failed", failed);
    $finish;
  end

  initial begin
    #(20000 * T);
    $fatal(1, "tb_seq: timeout");
  end
endmodule
